* operating point of one cell under the bias, for the Newton study
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_tail.spice
.include cells/lutra_buf_x1.spice
.include cells/lutra_buf_x2.spice
.include cells/lutra_ef1.spice
.include cells/lutra_ef2.spice
.include bias_before.spice
.options itl1=300

VCC vcc 0 {vcc}
ITRIM 0 iref {itrim}
.include dut.inc

.control
set num_threads=1
op
print v(vb)
.endc
.end
