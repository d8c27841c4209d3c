* lutra_bias loop response to a step of IREF trim, with 10 pF on VB
.include point.inc
.include cells/lutra_bias.spice
.include cells/lutra_tail.spice

VCC vcc 0 {vcc}
* step the trim from 0 to +20 % at 2 us and back at 4 us
ITRIM 0 iref pulse(0 0.1m 2u 10n 10n 2u 4u)
CVB vb 0 10p
.include load.inc

.control
set num_threads=1
tran 1n 6u
meas tran vb_low find v(vb) at=1.95u
meas tran vb_high find v(vb) at=3.95u
meas tran vb_peak max v(vb) from=2u to=4u
meas tran vb_dip min v(vb) from=4u to=6u
meas tran vb_back find v(vb) at=5.95u
.endc
.end
