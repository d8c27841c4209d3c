* lutra_bias start-up from a supply ramp
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_buf_x1.spice

VCC vcc 0 pwl(0 0 1u {vcc})
ITRIM 0 iref {itrim}
X1 iref vb vcc 0 lutra_bias

* load VB with one buffer
VA vcc a 0
VAN vcc a_n 0.3
X2 a a_n y y_n vb vcc 0 lutra_buf_x1

.control
set num_threads=1
tran 1n 6u
meas tran vb_end find v(vb) at=6u
meas tran vb_max max v(vb) from=1u to=6u
meas tran vb_min min v(vb) from=2u to=6u
meas tran vb_pp_late pp v(vb) from=3u to=6u
meas tran ed_end find v(x1.ed) at=6u
meas tran t_settle when v(vb)=0.99*vb_end rise=1
.endc
.end
