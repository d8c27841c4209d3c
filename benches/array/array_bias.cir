* lutra_bias_array beside a lone lutra_bias
VCC vcc 0 {vdd}

* feed the array and the lone slice through their own ammeters
* The left and middle slices share an IREF that is no port of the array, so it is trimmed at its
* array-level net xdut.iref with the current of two slices.
VSUP vcc vcc_array 0
ITRIM1 0 iref1 0
ITRIM 0 xdut.iref 0
XDUT iref1 vb vcc_array 0 lutra_bias_array
VSUP1 vcc vcc_lone 0
ITRIML 0 irefl 0
XLONE irefl vbl vcc_lone 0 lutra_bias

* load VB with one tail for each bias slice, each fed through an ammeter and one diode
VT1 vcc top1 0
XQON1 top1 top1 t1 0 npn13G2 Nx=1
XTAIL1 t1 vb vcc 0 lutra_tail
VT2 vcc top2 0
XQON2 top2 top2 t2 0 npn13G2 Nx=1
XTAIL2 t2 vb vcc 0 lutra_tail
VT3 vcc top3 0
XQON3 top3 top3 t3 0 npn13G2 Nx=1
XTAIL3 t3 vb vcc 0 lutra_tail
VTL vcc topl 0
XQONL topl topl tl 0 npn13G2 Nx=1
XTAILL tl vbl vcc 0 lutra_tail

.control
set num_threads=1

* solve untrimmed, then with every IREF at +20 % and -20 % of the 0.5 mA reference
op
echo "state 0"
print v(vb) v(vbl) i(vsup) i(vsup1) i(vt1) i(vt2) i(vt3) i(vtl)
alter itrim1 100u
alter itrim 200u
alter itriml 100u
op
echo "state up"
print v(vb) v(vbl) i(vsup) i(vsup1) i(vt1) i(vt2) i(vt3) i(vtl)
alter itrim1 -100u
alter itrim -200u
alter itriml -100u
op
echo "state down"
print v(vb) v(vbl) i(vsup) i(vsup1) i(vt1) i(vt2) i(vt3) i(vtl)
.endc
.end
