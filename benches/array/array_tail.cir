* lutra_tail_array beside a lone lutra_tail
VCC vcc 0 {vdd}

* one lutra_bias for the array and one for the lone slice
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias
ITRIM1 0 iref1 0
XBIAS1 iref1 vb1 vcc 0 lutra_bias

* feed T0 through an ammeter and one diode, as under a pair
VT0 vcc top0 0
XQON0 top0 top0 t0 0 npn13G2 Nx=1
XDUT t0 vb vcc 0 lutra_tail_array

* The middle and right slices share a T that is no port of the array, so it is fed at its
* array-level net xdut.t, through one diode of twice the size for the two tails.
VT vcc top 0
XQON top top xdut.t 0 npn13G2 Nx=2

* feed the lone slice the same way
VTL vcc topl 0
XQONL topl topl tl 0 npn13G2 Nx=1
XLONE tl vb1 vcc 0 lutra_tail

.control
set num_threads=1

* Shunt every node to ground by 1 Gohm, because at 85 C the operating point does not converge
* without it. The shunt moves each tail current by less than 0.01 %.
option rshunt=1e9
op
echo "state op"
print i(vt0) i(vt) i(vtl) v(t0) v(xdut.t) v(tl)
.endc
.end
