* lutra_bias start-up from a supply ramp
* Ramp VCC from 0 V in 1 us. The operating point takes the DC value and the transient the ramp.
VCC vcc 0 dc {vdd} pwl(0 0 1u {vdd})
ITRIM 0 iref 0
XDUT iref vb vcc 0 lutra_bias

* load VB with thirty tails, the demonstrator's load and more, each fed through one diode as
* under a pair; the first one's current is read through an ammeter
VT vcc top 0
XQON top top t 0 npn13G2 Nx=1
XTAIL t vb vcc 0 lutra_tail
XQON2 vcc vcc t2 0 npn13G2 Nx=1
XTAIL2 t2 vb vcc 0 lutra_tail
XQON3 vcc vcc t3 0 npn13G2 Nx=1
XTAIL3 t3 vb vcc 0 lutra_tail
XQON4 vcc vcc t4 0 npn13G2 Nx=1
XTAIL4 t4 vb vcc 0 lutra_tail
XQON5 vcc vcc t5 0 npn13G2 Nx=1
XTAIL5 t5 vb vcc 0 lutra_tail
XQON6 vcc vcc t6 0 npn13G2 Nx=1
XTAIL6 t6 vb vcc 0 lutra_tail
XQON7 vcc vcc t7 0 npn13G2 Nx=1
XTAIL7 t7 vb vcc 0 lutra_tail
XQON8 vcc vcc t8 0 npn13G2 Nx=1
XTAIL8 t8 vb vcc 0 lutra_tail
XQON9 vcc vcc t9 0 npn13G2 Nx=1
XTAIL9 t9 vb vcc 0 lutra_tail
XQON10 vcc vcc t10 0 npn13G2 Nx=1
XTAIL10 t10 vb vcc 0 lutra_tail
XQON11 vcc vcc t11 0 npn13G2 Nx=1
XTAIL11 t11 vb vcc 0 lutra_tail
XQON12 vcc vcc t12 0 npn13G2 Nx=1
XTAIL12 t12 vb vcc 0 lutra_tail
XQON13 vcc vcc t13 0 npn13G2 Nx=1
XTAIL13 t13 vb vcc 0 lutra_tail
XQON14 vcc vcc t14 0 npn13G2 Nx=1
XTAIL14 t14 vb vcc 0 lutra_tail
XQON15 vcc vcc t15 0 npn13G2 Nx=1
XTAIL15 t15 vb vcc 0 lutra_tail
XQON16 vcc vcc t16 0 npn13G2 Nx=1
XTAIL16 t16 vb vcc 0 lutra_tail
XQON17 vcc vcc t17 0 npn13G2 Nx=1
XTAIL17 t17 vb vcc 0 lutra_tail
XQON18 vcc vcc t18 0 npn13G2 Nx=1
XTAIL18 t18 vb vcc 0 lutra_tail
XQON19 vcc vcc t19 0 npn13G2 Nx=1
XTAIL19 t19 vb vcc 0 lutra_tail
XQON20 vcc vcc t20 0 npn13G2 Nx=1
XTAIL20 t20 vb vcc 0 lutra_tail
XQON21 vcc vcc t21 0 npn13G2 Nx=1
XTAIL21 t21 vb vcc 0 lutra_tail
XQON22 vcc vcc t22 0 npn13G2 Nx=1
XTAIL22 t22 vb vcc 0 lutra_tail
XQON23 vcc vcc t23 0 npn13G2 Nx=1
XTAIL23 t23 vb vcc 0 lutra_tail
XQON24 vcc vcc t24 0 npn13G2 Nx=1
XTAIL24 t24 vb vcc 0 lutra_tail
XQON25 vcc vcc t25 0 npn13G2 Nx=1
XTAIL25 t25 vb vcc 0 lutra_tail
XQON26 vcc vcc t26 0 npn13G2 Nx=1
XTAIL26 t26 vb vcc 0 lutra_tail
XQON27 vcc vcc t27 0 npn13G2 Nx=1
XTAIL27 t27 vb vcc 0 lutra_tail
XQON28 vcc vcc t28 0 npn13G2 Nx=1
XTAIL28 t28 vb vcc 0 lutra_tail
XQON29 vcc vcc t29 0 npn13G2 Nx=1
XTAIL29 t29 vb vcc 0 lutra_tail
XQON30 vcc vcc t30 0 npn13G2 Nx=1
XTAIL30 t30 vb vcc 0 lutra_tail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "state op"
print v(vb) i(vt)

* keep the run length equal to STOP in bias.py
tran 2n 6u
wrdata bias.txt v(vb) i(vt)
.endc
.end
