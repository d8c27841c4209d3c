* lutra_ef2_div2_e2cl_array beside a lone lutra_ef2 clocking a lone lutra_div2_e2cl
VCC vcc 0 {vdd}

* one lutra_bias for the array and one for the lone pair
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias
ITRIM1 0 iref1 0
XBIAS1 iref1 vb1 vcc 0 lutra_bias

* feed the array through its own ammeter, A at L0
VSUP vcc vcc_array 0
VA vcc a 0
VAN vcc a_n 0.3
XDUT a a_n q q_n vb vcc_array 0 lutra_ef2_div2_e2cl_array

* feed the lone pair the same way
VSUP1 vcc vcc_lone 0
VAL vcc al 0
VALN vcc al_n 0.3
XEF al al_n clkl clkl_n vb1 vcc_lone 0 lutra_ef2
XDIV clkl clkl_n ql ql_n vb1 vcc_lone 0 lutra_div2_e2cl

* Pull one output of each divider down by 1 mA to set its state, then let go: Q or Q_N of the
* slave, which holds while CLK is high, or MQ or MQ_N of the master, which holds while CLK is
* low. A DC sweep starts each point from the last, so the dividers keep the state set.
VQ0 q0 0 0
VQ1 q1 0 0
VM0 m0 0 0
VM1 m1 0 0
GQ q 0 q0 0 1m
GQL ql 0 q0 0 1m
GQN q_n 0 q1 0 1m
GQLN ql_n 0 q1 0 1m
GM xdut.xdiv_mq 0 m0 0 1m
GML xdiv.mq 0 m0 0 1m
GMN xdut.xdiv_mq_n 0 m1 0 1m
GMLN xdiv.mq_n 0 m1 0 1m

.control
set num_threads=1

* Shunt every node to ground by 1 Gohm, as in the other array decks, so that the operating points
* converge at 85 C. The shunt moves the outputs by less than 0.1 mV.
option rshunt=1e9

* With CLK high set Q low and high, then with CLK low set MQ low and high. A state is named by the
* clock level and the value of Q, and each sweep is a plot of its own, printed at its last point.
dc vq0 1 0 -0.25
let last = length(v(q)) - 1
echo "state h0"
print v(q)[last] v(q_n)[last] v(ql)[last] v(ql_n)[last] v(xdut.clk)[last] v(xdut.clk_n)[last] v(clkl)[last] v(clkl_n)[last] i(vsup)[last] i(vsup1)[last]
dc vq1 1 0 -0.25
let last = length(v(q)) - 1
echo "state h1"
print v(q)[last] v(q_n)[last] v(ql)[last] v(ql_n)[last] v(xdut.clk)[last] v(xdut.clk_n)[last] v(clkl)[last] v(clkl_n)[last] i(vsup)[last] i(vsup1)[last]
alter va 0.3
alter van 0
alter val 0.3
alter valn 0
dc vm0 1 0 -0.25
let last = length(v(q)) - 1
echo "state l0"
print v(q)[last] v(q_n)[last] v(ql)[last] v(ql_n)[last] v(xdut.clk)[last] v(xdut.clk_n)[last] v(clkl)[last] v(clkl_n)[last] i(vsup)[last] i(vsup1)[last]
dc vm1 1 0 -0.25
let last = length(v(q)) - 1
echo "state l1"
print v(q)[last] v(q_n)[last] v(ql)[last] v(ql_n)[last] v(xdut.clk)[last] v(xdut.clk_n)[last] v(clkl)[last] v(clkl_n)[last] i(vsup)[last] i(vsup1)[last]
.endc
.end
