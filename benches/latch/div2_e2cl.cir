* Divide-by-2 of two lutra_latch_e2cl with inverted feedback, lutra_bias on VB
.include point.inc
.include netlist/lutra_bias.spice
.include netlist/latch.spice

VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* clock from the runner's stimulus, the slave clocked on CLK_N
.include stimulus.inc
XMASTER q_n q clk clk_n m m_n vb vcc 0 lutra_latch_e2cl
XSLAVE m m_n clk_n clk q q_n vb vcc 0 lutra_latch_e2cl

* 10 fF of load and 6 fF of wiring on each output, 6 fF of wiring on each clock net
CM m 0 16f
CMN m_n 0 16f
CQ q 0 16f
CQN q_n 0 16f
CCLK clk 0 6f
CCLKN clk_n 0 6f

* start from the master at full swing, because the balanced point is an equilibrium
.ic v(m)={vdd} v(m_n)={vdd-0.3}

.tran {tstep} {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk) v(clk_n) v(m) v(m_n) v(q) v(q_n)
.endc
.end
