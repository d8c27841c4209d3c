* lutra_latch_ecl static output swing in its two stored states, clock at L1
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* feed the latch through its own ammeter
VSUP vcc vcc_dut 0
XDUT d d_n clk clk_n y y_n vb vcc_dut 0 lutra_latch_ecl

* Sweep VSTEP so that each operating point starts from the one before: D is written high while CLK
* is high, CLK closes and D goes low (state 0 at 40), then CLK opens, closes on D low and D goes
* high (state 1 at 100). An op at a hold level could settle on either value or between them.
VSTEP step 0 0
BCLK clk 0 V = {vdd - vbe_ef} - 0.3 * (min(max(v(step) / 20, 0), 1) - min(max((v(step) - 40) / 20, 0), 1) + min(max((v(step) - 60) / 20, 0), 1))
BCLKN clk_n 0 V = {vdd - vbe_ef - 0.3} + 0.3 * (min(max(v(step) / 20, 0), 1) - min(max((v(step) - 40) / 20, 0), 1) + min(max((v(step) - 60) / 20, 0), 1))
BD d 0 V = {vdd} - 0.3 * (min(max((v(step) - 20) / 20, 0), 1) - min(max((v(step) - 80) / 20, 0), 1))
BDN d_n 0 V = {vdd - 0.3} + 0.3 * (min(max((v(step) - 20) / 20, 0), 1) - min(max((v(step) - 80) / 20, 0), 1))

.control
set num_threads=1
dc vstep 0 100 1
let y_0 = v(y)[40]
let y_n_0 = v(y_n)[40]
let supply_0 = i(vsup)[40]
let y_1 = v(y)[100]
let y_n_1 = v(y_n)[100]
let supply_1 = i(vsup)[100]

* print each state under the names that the swing script reads
setplot new
let y = dc1.y_0
let y_n = dc1.y_n_0
let vsup#branch = dc1.supply_0
echo "state 0"
print v(y) v(y_n) i(vsup)
setplot new
let y = dc1.y_1
let y_n = dc1.y_n_1
let vsup#branch = dc1.supply_1
echo "state 1"
print v(y) v(y_n) i(vsup)
.endc
.end
