* lutra_buf_x1 load resistance
.include point.inc
.include netlist/lutra_bias.spice
.include netlist/lutra_buf_x1.spice

VCC vcc 0 {vcc}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* hold A high, so the transistor on Y is off and only the probe current flows in its load
VA vcc a 0
VAN vcc a_n 0.3
IPROBE y 0 1m
X1 a a_n y y_n vb vcc 0 lutra_buf_x1

.control
set num_threads=1
op
let r_load_ohm = (v(vcc) - v(y)) / 1m
print r_load_ohm
.endc
.end
