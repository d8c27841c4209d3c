* lutra_buf_x1 ring of five with lutra_bias on VB
.include point.inc
.include netlist/lutra_bias.spice
.include netlist/lutra_buf_x1.spice

VCC vcc 0 {vcc}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* every stage crossed, so the ring holds five inversions
X1 y5_n y5 y1 y1_n vb vcc 0 lutra_buf_x1
X2 y1_n y1 y2 y2_n vb vcc 0 lutra_buf_x1
X3 y2_n y2 y3 y3_n vb vcc 0 lutra_buf_x1
X4 y3_n y3 y4 y4_n vb vcc 0 lutra_buf_x1
X5 y4_n y4 y5 y5_n vb vcc 0 lutra_buf_x1

* start from stage 1 held at full swing, because the balanced point is an equilibrium
.ic v(y1)={vcc} v(y1_n)={vcc-0.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 4n 0 0.2p
wrdata ring.txt v(y1)-v(y1_n)
.endc
.end
