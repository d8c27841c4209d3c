* lutra_tail mirror ratio
VCC vcc 0 {vdd}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias

* tie T to VCC through an ammeter
VT vcc t 0
XDUT t vb vcc 0 lutra_tail

.control
set num_threads=1
op
echo "state op"
print i(vt) @q.xbias.xqd.qnpn13g2[ic]
.endc
.end
