* lutra_bias start-up from a supply ramp under a VB load of lutra_tail
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_tail.spice

* ramp VCC from 0 V in 1 us; the operating point takes the DC value
VCC vcc 0 dc {vcc} pwl(0 0 1u {vcc})
ITRIM 0 iref {itrim}
.include load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo STATE
print v(vb) i(vt)
tran 2n 6u
wrdata wave.txt v(vb) i(vt) v(vcc) v(iref) v(x1.vr) v(x1.vr2) v(x1.vr1) v(x1.n1) v(x1.g) v(x1.hc) v(x1.ed)
.endc
.end
