* lutra_bias operating point under a VB load of lutra_tail
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_tail.spice
.include bias_before.spice
.include bias_alt.spice
* more Newton steps than the default, which one point of the buf_x2 study needs to converge
.options savecurrents itl1=300

VCC vcc 0 {vcc}
ITRIM 0 iref {itrim}
.include load.inc

.control
set num_threads=1
op
echo STATE
print all
.endc
.end
