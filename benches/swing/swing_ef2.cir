* lutra_ef2 static output swing
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* feed the follower through its own ammeter
VSUP vcc vcc_dut 0
VA vcc a 0
VAN vcc a_n 0.3
XDUT a a_n y y_n vb vcc_dut 0 lutra_ef2

.control
set num_threads=1

* solve with A high, then with A low
op
echo "state 0"
print v(y) v(y_n) i(vsup)
alter va 0.3
alter van 0
op
echo "state 1"
print v(y) v(y_n) i(vsup)
.endc
.end
