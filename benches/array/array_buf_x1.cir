* lutra_buf_x1_array beside a lone lutra_buf_x1
VCC vcc 0 {vdd}

* one lutra_bias for the array and one for the lone slice
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias
ITRIM1 0 iref1 0
XBIAS1 iref1 vb1 vcc 0 lutra_bias

* feed the array through its own ammeter
* The left and middle slices share an input pair that is no port of the array, so it is driven at
* its array-level nets xdut.a and xdut.a_n.
VSUP vcc vcc_array 0
VA1 vcc a1 0
VA1N vcc a1_n 0.3
VA vcc xdut.a 0
VAN vcc xdut.a_n 0.3
XDUT a1 a1_n y0 y0_n vb vcc_array 0 lutra_buf_x1_array

* feed the lone slice the same way, driven as the left slice
VSUP1 vcc vcc_lone 0
VL vcc al 0
VLN vcc al_n 0.3
XLONE al al_n y y_n vb1 vcc_lone 0 lutra_buf_x1

.control
set num_threads=1

* solve with every input high, then with A1 low, both low, and A low
op
echo "state hh"
print v(y0) v(y0_n) v(xdut.y1) v(xdut.y1_n) v(y) v(y_n) i(vsup) i(vsup1)
alter va1 0.3
alter va1n 0
op
echo "state hl"
print v(y0) v(y0_n) v(xdut.y1) v(xdut.y1_n) v(y) v(y_n) i(vsup) i(vsup1)
alter va 0.3
alter van 0
alter vl 0.3
alter vln 0
op
echo "state ll"
print v(y0) v(y0_n) v(xdut.y1) v(xdut.y1_n) v(y) v(y_n) i(vsup) i(vsup1)
alter va1 0
alter va1n 0.3
op
echo "state lh"
print v(y0) v(y0_n) v(xdut.y1) v(xdut.y1_n) v(y) v(y_n) i(vsup) i(vsup1)
.endc
.end
