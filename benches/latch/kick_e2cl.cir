* lutra_latch_e2cl clock kick with lutra_bias on VB
.include point.inc
.include netlist/lutra_bias.spice
.include netlist/latch.spice

VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* clock at L2 and data at L0, from the runner's stimulus
.include stimulus.inc
XDUT d d_n clk clk_n q q_n vb vcc 0 lutra_latch_e2cl
CQ q 0 {cload}
CQN q_n 0 {cload}

.tran 0.05p {tstop} 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk) v(clk_n) v(d) v(d_n) v(q) v(q_n)

* measure the low output's peak again, as a check of the runner's own reading
meas tran low_peak max v(q) from=90p to=150p
echo "low_peak = $&low_peak"
.endc
.end
