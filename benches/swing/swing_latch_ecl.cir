* lutra_latch_ecl static output swing, transparent
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* clock high at L1, data at L0
VCLK clk 0 {vdd - vbe_ef}
VCLKN clk_n 0 {vdd - vbe_ef - 0.3}
VD vcc d 0
VDN vcc d_n 0.3

* feed the latch through its own ammeter
VSUP vcc vcc_dut 0
XDUT d d_n clk clk_n y y_n vb vcc_dut 0 lutra_latch_ecl

.control
set num_threads=1

* Shunt every node to ground by 1 Gohm, because at 85 C the operating point after the data
* changes does not converge without it. The shunt moves the outputs by less than 0.1 mV.
option rshunt=1e9

* solve with D high, then with D low
op
echo "state 0"
print v(y) v(y_n) i(vsup)
alter vd 0.3
alter vdn 0
op
echo "state 1"
print v(y) v(y_n) i(vsup)
.endc
.end
