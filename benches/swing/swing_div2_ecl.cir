* lutra_div2_ecl static output swing in its two states, clock at L1
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* feed the divider through its own ammeter
VSUP vcc vcc_dut 0
XDUT clk clk_n y y_n vb vcc_dut 0 lutra_div2_ecl

* Sweep VSTEP so that each operating point starts from the one before. With CLK high, Q is held
* high and Q_N low through 1 ohm, whose conductance then falls by a decade a point to zero at 30,
* so that the slave holds Q high (state 0 at 40). The hold comes back by 50 and keeps Q high while
* CLK falls, then moves Q low and Q_N high, and lets go again by 100, so that the slave passes on
* the master's value (state 1 at 110). While CLK passes through the middle both latches are half
* open and, left alone, the outputs would settle between their levels.
VSTEP step 0 0
BCLK clk 0 V = {vdd - vbe_ef} - 0.3 * min(max((v(step) - 50) / 20, 0), 1)
BCLKN clk_n 0 V = {vdd - vbe_ef - 0.3} + 0.3 * min(max((v(step) - 50) / 20, 0), 1)
BHOLD 0 y I = ({vdd} - 0.3 * min(max((v(step) - 70) / 20, 0), 1) - v(y)) * pwl(v(step), 0, 1, 20, 1, 21, 1e-1, 22, 1e-2, 23, 1e-3, 24, 1e-4, 25, 1e-5, 26, 1e-6, 27, 1e-7, 28, 1e-8, 29, 1e-9, 30, 0, 40, 0, 41, 1e-9, 42, 1e-8, 43, 1e-7, 44, 1e-6, 45, 1e-5, 46, 1e-4, 47, 1e-3, 48, 1e-2, 49, 1e-1, 50, 1, 90, 1, 91, 1e-1, 92, 1e-2, 93, 1e-3, 94, 1e-4, 95, 1e-5, 96, 1e-6, 97, 1e-7, 98, 1e-8, 99, 1e-9, 100, 0, 110, 0)
BHOLDN 0 y_n I = ({vdd - 0.3} + 0.3 * min(max((v(step) - 70) / 20, 0), 1) - v(y_n)) * pwl(v(step), 0, 1, 20, 1, 21, 1e-1, 22, 1e-2, 23, 1e-3, 24, 1e-4, 25, 1e-5, 26, 1e-6, 27, 1e-7, 28, 1e-8, 29, 1e-9, 30, 0, 40, 0, 41, 1e-9, 42, 1e-8, 43, 1e-7, 44, 1e-6, 45, 1e-5, 46, 1e-4, 47, 1e-3, 48, 1e-2, 49, 1e-1, 50, 1, 90, 1, 91, 1e-1, 92, 1e-2, 93, 1e-3, 94, 1e-4, 95, 1e-5, 96, 1e-6, 97, 1e-7, 98, 1e-8, 99, 1e-9, 100, 0, 110, 0)

.control
set num_threads=1
dc vstep 0 110 1
let y_0 = v(y)[40]
let y_n_0 = v(y_n)[40]
let supply_0 = i(vsup)[40]
let y_1 = v(y)[110]
let y_n_1 = v(y_n)[110]
let supply_1 = i(vsup)[110]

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
