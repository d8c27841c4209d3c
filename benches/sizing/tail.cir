* lutra_tail operating point
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_tail.spice
* more Newton steps than the default, which one point of the buf_x2 study needs to converge
.options savecurrents itl1=300

VCC vcc 0 {vcc}
ITRIM 0 iref {itrim}
X1 iref vb vcc 0 lutra_bias

* stand in for the on transistor of a pair at L0
XQON vcc vcc t 0 npn13G2 Nx=1
X2 t vb vcc 0 lutra_tail

.control
set num_threads=1
op
echo STATE
print all
.endc
.end
