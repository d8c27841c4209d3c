* lutra_buf_x1 operating point
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_buf_x1.spice
* more Newton steps than the default, which one point of the buf_x2 study needs to converge
.options savecurrents itl1=300

VCC vcc 0 {vcc}
ITRIM 0 iref {itrim}
X1 iref vb vcc 0 lutra_bias

* drive the inputs at L0, state 0 has A high
VA vcc a {0.3*state}
VAN vcc a_n {0.3*(1-state)}
X2 a a_n y y_n vb vcc 0 lutra_buf_x1

.control
set num_threads=1
op
echo STATE
print all
.endc
.end
