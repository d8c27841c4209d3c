* lutra_bias operating point
.include point.inc
.include cells/lutra_bias.spice
* more Newton steps than the default, which one point of the buf_x2 study needs to converge
.options savecurrents itl1=300

VCC vcc 0 {vcc}
ITRIM 0 iref {itrim}
X1 iref vb vcc 0 lutra_bias

.control
set num_threads=1
op
echo STATE
print all
.endc
.end
