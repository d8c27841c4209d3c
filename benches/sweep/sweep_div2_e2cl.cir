* lutra_div2_e2cl input sweep, sine clock at L2, lutra_bias on VB
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* feed the divider through its own ammeter, 10 fF on each output
VSUP vcc vcc_dut 0
XDUT clk clk_n q q_n vb vcc_dut 0 lutra_div2_e2cl
CQ q 0 10f
CQN q_n 0 10f

* centre the clock pair 150 mV below the L2 high level, the middle of a 300 mV logic swing
.csparam middle = {vdd - 2 * vbe_ef - 0.15}
VCLK clk 0 sin({vdd - 2 * vbe_ef - 0.15} 0.1 20g 0 0 0)
VCLKN clk_n 0 sin({vdd - 2 * vbe_ef - 0.15} 0.1 20g 0 0 180)

* start with Q high, because the balanced point is an equilibrium
.ic v(q)={vdd} v(q_n)={vdd - 0.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(q_n) v(clk) v(clk_n) i(vsup)

* Each point runs 8 settling and 16 counted input periods and half a period more, at 100 steps a
* period. sweep.py holds the printed point lines to its own plan.
let index = 0
foreach rate 2 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 90 100 110 120
  let hz = $rate * 1e9
  let volts = 400 / 4000
  let step = 1 / hz / 100
  let stop = 24.5 / hz
  alter @vclk[sin] = [ $&middle $&volts $&hz 0 0 0 ]
  alter @vclkn[sin] = [ $&middle $&volts $&hz 0 0 180 ]
  echo "point $&index $rate 400"
  tran $&step $&stop 0 $&step
  wrdata point{$&index}.txt v(q) v(q_n) v(clk) v(clk_n) i(vsup)
  destroy all
  let index = index + 1
end

* search the least amplitude at 20 GHz; the sweep above holds 400 mVppd
foreach amplitude 10 20 30 40 50 60 70 80 90 100 125 150 200 300
  let hz = 20e9
  let volts = $amplitude / 4000
  let step = 1 / hz / 100
  let stop = 24.5 / hz
  alter @vclk[sin] = [ $&middle $&volts $&hz 0 0 0 ]
  alter @vclkn[sin] = [ $&middle $&volts $&hz 0 0 180 ]
  echo "point $&index 20 $amplitude"
  tran $&step $&stop 0 $&step
  wrdata point{$&index}.txt v(q) v(q_n) v(clk) v(clk_n) i(vsup)
  destroy all
  let index = index + 1
end

* let it oscillate with both clock inputs at the middle level
alter @vclk[sin] = [ $&middle 0 20e9 0 0 0 ]
alter @vclkn[sin] = [ $&middle 0 20e9 0 0 180 ]
echo "self"
tran 0.5p 2n 0 0.5p
wrdata self.txt v(q) v(q_n) v(clk) v(clk_n) i(vsup)
rusage time
.endc
.end
