* lutra_gap leakage between VCC, VB and VEE
VCC vcc 0 {vdd}
VB vb 0 1.0
XDUT vb vcc 0 lutra_gap

.control
set num_threads=1
op
let leak_na = 1e9 * max(abs(i(vcc)), abs(i(vb)))
echo "leak_na = $&leak_na"
.endc
.end
