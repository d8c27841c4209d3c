* lutra_bias start-up from a supply ramp
* Ramp VCC from 0 V in 1 us. The operating point takes the DC value and the transient the ramp.
VCC vcc 0 dc {vdd} pwl(0 0 1u {vdd})
ITRIM 0 iref 0
XDUT iref vb vcc 0 lutra_bias

* load VB with one tail, fed through an ammeter and one diode as under a pair
VT vcc top 0
XQON top top t 0 npn13G2 Nx=1
XTAIL t vb vcc 0 lutra_tail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "state op"
print v(vb) i(vt)

* keep the run length equal to STOP in bias.py
tran 2n 6u
wrdata bias.txt v(vb) i(vt)
.endc
.end
