* lutra_latch_ecl_array beside a lone lutra_latch_ecl, transparent
VCC vcc 0 {vdd}

* one lutra_bias for the array and one for the lone slice
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias
ITRIM1 0 iref1 0
XBIAS1 iref1 vb1 vcc 0 lutra_bias

* feed the array through its own ammeter, clock high at L1, data at L0
* The left and middle slices share D and CLK pairs that are no ports of the array, so they are
* driven at their array-level nets xdut.d and xdut.clk.
VSUP vcc vcc_array 0
VCLK1 clk1 0 {vdd - vbe_ef}
VCLK1N clk1_n 0 {vdd - vbe_ef - 0.3}
VCLK xdut.clk 0 {vdd - vbe_ef}
VCLKN xdut.clk_n 0 {vdd - vbe_ef - 0.3}
VD1 vcc d1 0
VD1N vcc d1_n 0.3
VD vcc xdut.d 0
VDN vcc xdut.d_n 0.3
XDUT d1 d1_n clk1 clk1_n q0 q0_n vb vcc_array 0 lutra_latch_ecl_array

* feed the lone slice the same way, driven as the left slice
VSUP1 vcc vcc_lone 0
VCLKL clkl 0 {vdd - vbe_ef}
VCLKLN clkl_n 0 {vdd - vbe_ef - 0.3}
VL vcc dl 0
VLN vcc dl_n 0.3
XLONE dl dl_n clkl clkl_n q q_n vb1 vcc_lone 0 lutra_latch_ecl

.control
set num_threads=1

* Shunt every node to ground by 1 Gohm, because at 85 C the operating point after the data
* changes does not converge without it. The shunt moves the outputs by less than 0.1 mV.
option rshunt=1e9

* solve with every D high, then with D1 low, both low, and D low
op
echo "state hh"
print v(q0) v(q0_n) v(xdut.q1) v(xdut.q1_n) v(q) v(q_n) i(vsup) i(vsup1)
alter vd1 0.3
alter vd1n 0
op
echo "state hl"
print v(q0) v(q0_n) v(xdut.q1) v(xdut.q1_n) v(q) v(q_n) i(vsup) i(vsup1)
alter vd 0.3
alter vdn 0
alter vl 0.3
alter vln 0
op
echo "state ll"
print v(q0) v(q0_n) v(xdut.q1) v(xdut.q1_n) v(q) v(q_n) i(vsup) i(vsup1)
alter vd1 0
alter vd1n 0.3
op
echo "state lh"
print v(q0) v(q0_n) v(xdut.q1) v(xdut.q1_n) v(q) v(q_n) i(vsup) i(vsup1)
.endc
.end
