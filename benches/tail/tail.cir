* lutra_tail mirror ratio
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* feed T through an ammeter and one diode, one Vbe below VCC as under a pair
VT vcc top 0
XQON top top t 0 npn13G2 Nx=1
XDUT t vb vcc 0 lutra_tail

.control
set num_threads=1
op
echo "state op"
print i(vt) @q.xbias.xqd.qnpn13g2[ic]
.endc
.end
