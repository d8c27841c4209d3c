Sizing of the ECL and E2CL latches
==================================

lutra_latch_ecl and lutra_latch_e2cl are D-latches that are transparent while
CLK is high and hold while it is low. Both carry a 1.5 mA core from a tail that
mirrors QD of lutra_bias, and both have rsil loads for 300 mV single-ended at
L0. The ECL latch takes D at L0 and CLK at L1, with one diode-connected
npn13G2 between the clock pair and the tail. The E2CL latch takes D at L0 too,
shifts data and feedback to L1 in four internal emitter followers of 1.0 mA,
cascodes its top pairs with common-base npn13G2 whose bases sit at VCC, and
takes CLK at L2. Its stack is three Vbe deep and has no headroom element, and
an rppd bridge between the emitters of its two top pairs keeps the clock edge
from kicking the outputs (section "Clock kick"). The
schematics are ``cells/lutra_latch_ecl.spice`` and
``cells/lutra_latch_e2cl.spice``.

Every simulated figure below comes from ``benches/latch/run.py`` with the real
lutra_bias on VB, run from a clean folder with PDK_ROOT set::

    .venv/bin/python benches/latch/run.py nominal dcop follower --out build/latch --jobs 6
    .venv/bin/python benches/latch/run.py tran --out build/latch --jobs 4
    .venv/bin/python benches/latch/run.py divider --out build/latch --jobs 3
    .venv/bin/python benches/latch/run.py variants --out build/latch

The first command ran on commit f50d258 (about 50 minutes on 6 workers), the
second and third on commit 7d3c94b (about 12 and 3 minutes). After RK was
added, the E2CL rows of the second and third were made again on commit
95fd2b0 with ``--latch e2cl`` (about 8 minutes on 3 workers), and the dcop
tables below are still those of the E2CL latch without RK. The variants run
was made with the same runner before commit f50d258 on the working tree that
became it, and takes about 1.5 minutes. Each writes ``summary_STUDIES.txt``
and ``results_STUDIES.json`` in the output folder, and exits non-zero when a
run fails or a stored value is not held.

Corners follow the sizing study of the buffers: ``tt`` and ``slow`` are the
signoff corners, with vbe_ef from the limits file (0.845 V and 0.808 V). Each
corner runs its four range points (0 C and 85 C at 3.42 V and 3.78 V) and the
two mixed pairings (hbt wcs with res bcs at 0 C, 3.42 V and hbt bcs with res
wcs at 85 C, 3.78 V), so each mixed pairing is run with both values of
vbe_ef. The IREF trim runs from -20 % to +20 % in steps of 5 %.

Circuits
--------

lutra_latch_ecl. DC currents are the largest collector current over every
static state at tt, 27 C, 3.6 V, zero trim (study ``nominal``).

=========  ====================================  =================  ==========  =================================================
device     value                                 nets (C B E)       Ic (mA)     reason
=========  ====================================  =================  ==========  =================================================
RL1, RL2   rsil 4 x (1.05 x 6.37 um)             VCC to Q_N, Q      1.49        201 ohm, 300 mV at 1.49 mA; 6.59 um wide folded
QD1, QD2   npn13G2 Nx=1                          Q_N/Q, D/D_N, SD   1.489       data pair, 1.5 mA per Nx as in lutra_buf_x1
QS1, QS2   npn13G2 Nx=1                          Q_N/Q, Q/Q_N, SS   1.489       storage pair, cross-coupled
QC1, QC2   npn13G2 Nx=2                          SD/SS, CLK, SC     1.492       clock pair at 0.75 mA per Nx, see Headroom
QH         npn13G2 Nx=8, diode                   SC, SC, TC         1.492       Vbe-referenced headroom, 0.809 V at tt
QT         npn13G2 Nx=3                          TC, VB, TE         1.494       0.5 mA per Nx, the density of QD
RE         rppd 3.0 x 1.28 um                    TE to VEE          1.494       RD of lutra_bias at three times the width
=========  ====================================  =================  ==========  =================================================

lutra_latch_e2cl

=============  ====================================  ===================  ==========  =================================================
device         value                                 nets (C B E)         Ic (mA)     reason
=============  ====================================  ===================  ==========  =================================================
RL1, RL2       rsil 4 x (1.05 x 6.37 um)             VCC to Q_N, Q        1.49        as in lutra_latch_ecl
QK1, QK2       npn13G2 Nx=1, base at VCC             Q_N/Q, VCC, X_N/X    1.486       cascodes shared by data and storage pair
QD1, QD2       npn13G2 Nx=1                          X_N/X, DF/DF_N, SD   1.489       data pair at L1
QS1, QS2       npn13G2 Nx=1                          X_N/X, QF/QF_N, SS   1.489       storage pair at L1
QC1, QC2       npn13G2 Nx=2                          SD/SS, CLK, SC       1.491       clock pair at L2, 0.75 mA per Nx
QT             npn13G2 Nx=2                          SC, VB, TE           1.494       0.75 mA per Nx
RE             rppd 3.3 x 1.28 um                    TE to VEE            1.494       3.3 um in place of 3.0 um makes up QT's denser Vbe
QFD1, QFD2     npn13G2 Nx=2, collector at VCC        VCC, D/D_N, DF/DF_N  1.060       data followers, 0.5 mA per Nx as lutra_ef1
QFQ1, QFQ2     npn13G2 Nx=2, collector at VCC        VCC, Q/Q_N, QF/QF_N  1.060       feedback followers
RFD*, RFQ*     rppd 1.0 x 9.845 um                   DF, DF_N, QF, QF_N   1.060       the pull-down of lutra_ef1 (1.0 mA at mid L1)
RK             rppd 3 x (0.5 x 3.0 um), serpentine   SD to SS             0.041       emitter bridge, see Clock kick
=============  ====================================  ===================  ==========  =================================================

QD1 and QS1 share the collector net (Q_N in the ECL latch, X_N in the E2CL
latch), and the clock transistor QC1 feeds the data pair. With D high, QD1
pulls Q_N low, and with Q high, QS1 does the same, so the storage pair holds
what the data pair last set. The rsil load strips are 1.05 um wide, which is
0.6 um per mA of the 1.68 mA that a load carries at tt, 0 C, 3.78 V, and the
four folded strips (6.59 um) fit over an Nx = 1 column (6.70 um). The swing at
tt, 27 C, 3.6 V is 299 mV in the ECL latch and 298 mV in the E2CL latch.

Stacks by hand
--------------

The hand figures use the Vbe of the architecture (0.898 V, 0.877 V and
0.831 V at 1 mA per Nx at 0 C, 27 C and 85 C, 16 mV higher at hbt wcs and
lower at hbt bcs, kT/q per e-fold of current density), a degeneration of
0.20 V that scales to 0.26 V at 0 C, res bcs and 0.14 V at 85 C, res wcs, and
the reference current of the sizing study of the buffers moved by 0.1 mA of
trim. The two points below are the ends of every tail window.

ECL latch, from VCC down (clock high, D high):

====================  ========================  ======================  =========================  ==========================
node                  expression                tt, 27 C, 3.6 V         wcs/bcs 0 C 3.42 V +20 %   bcs/wcs 85 C 3.78 V -20 %
====================  ========================  ======================  =========================  ==========================
Q, Q_N                VCC, VCC - I R            3.60, 3.30              3.42, 3.07                 3.78, 3.58
SD                    VCC - Vbe(QD)             2.71                    2.50                       2.97
SC                    L1 high - Vbe(QC)         1.89 (1.92)             1.66 (1.70)                2.15 (2.19)
TC                    SC - Vbe(QH)              1.05 (1.09)             0.78 (0.81)                1.41 (1.44)
QT Vbc                VB - TC                   +0.01 (-0.03)           +0.43 (+0.40)              -0.53 (-0.57)
QT Vce                TC - TE                   0.85 (0.89)             0.47 (0.51)                1.31 (1.34)
====================  ========================  ======================  =========================  ==========================

Figures in parentheses use the slow corner's vbe_ef (0.808 V), which lifts L1
by 37 mV. TC must stay between VB - 0.40 V and TE + 1.40 V, a window of 1.05 V
at tt that shrinks to 0.43 V to 1.61 V at the cold point and 0.47 V to 1.51 V
at the hot point. The diode puts TC 0.78 V to 1.44 V over the range, which is
inside both ends only with little margin, so the diode and the clock pair were
sized by simulation (see Headroom). The hand model is about 60 mV pessimistic
on QT Vbc at the cold point against the simulation (+0.370 V for the chosen
sizes, tt header).

The off clock transistor has its collector on the emitter of a pair that
carries only its leakage, so that node floats about 0.45 V to 0.6 V below the
pair's higher base. Its Vce is then about vbe_ef + Vbe(QC) - 0.5 V, 1.23 V at
tt, 27 C with a 400 mV clock (simulated 1.227 V in ECL, 1.225 V in E2CL).

E2CL latch, from VCC down (clock high, D high):

====================  ========================  ======================  =========================  ==========================
node                  expression                tt, 27 C, 3.6 V         wcs/bcs 0 C 3.42 V +20 %   bcs/wcs 85 C 3.78 V -20 %
====================  ========================  ======================  =========================  ==========================
X_N                   VCC - Vbe(QK)             2.71                    2.50                       2.97
DF, QF                VCC - vbe_ef (follower)   2.76                    2.54                       2.99
SD                    DF - Vbe(QD)              1.87                    1.61                       2.18
SC                    L2 high - Vbe(QC)         1.04 (1.11)             0.81 (0.89)                1.30 (1.38)
QT Vbc                VB - SC                   +0.02 (-0.06)           +0.39 (+0.32)              -0.43 (-0.51)
QT Vce                SC - TE                   0.84 (0.91)             0.51 (0.59)                1.20 (1.28)
====================  ========================  ======================  =========================  ==========================

The top transistors see Vce = Vbe(QD) + vbe_ef - Vbe(QK), about 0.85 V when on.
The cascode on the side that carries no current floats up to about VCC - 0.5 V,
so the off top transistor sees about 1.2 V (simulated 1.239 V at tt, 27 C).
No npn13G2 of the E2CL latch sees two Vbe.

Headroom
--------

The ECL tail was run with four combinations of headroom diode and clock pair
(study ``variants``, transparent states, tt and slow headers, every point and
trim). The QT columns give the worst tail figure at the trim end that binds it.

==================  ========  ==================  ===================================  ===================================
QH Nx, QC Nx        points    trim held           QT Vbc max at +20 %                   QT Vce max at -20 %
==================  ========  ==================  ===================================  ===================================
8, 1                tt, slow  -20 % to +20 %      +0.347 V tt, 0 C, 3.42 V              1.281 V slow, 85 C, 3.78 V
8, 1                mixed     -20 % to +10 %      +0.427 V tt header, wcs/bcs, 0 C      1.333 V slow header, bcs/wcs, 85 C
16, 1               tt, slow  -20 % to +20 %      +0.327 V                              1.305 V
16, 1               mixed     -20 % to +15 %      +0.406 V tt header, wcs/bcs, 0 C      1.356 V slow header, bcs/wcs, 85 C
8, 2 (chosen)       tt, slow  -20 % to +20 %      +0.302 V                              1.318 V
8, 2 (chosen)       mixed     -20 % to +20 %      +0.370 V tt header, wcs/bcs, 0 C      1.364 V slow header, bcs/wcs, 85 C
16, 2               tt, slow  -20 % to +20 %      +0.282 V                              1.342 V
16, 2               mixed     -20 % to +20 %      +0.349 V tt header, wcs/bcs, 0 C      1.387 V slow header, bcs/wcs, 85 C
==================  ========  ==================  ===================================  ===================================

The diode of Nx = 8 with the clock pair at Nx = 1, as in the first study of
the architecture, misses the forward-Vbc rule at +15 % and +20 % at the cold
mixed pairing. A larger diode lowers the drop by only 18 mV per doubling. A
clock pair at Nx = 2 lowers Vbe(QC) by 57 mV at that point, more than kT/q
ln 2, because the series resistances of an Nx = 1 device drop that much more
at 2.2 mA. Nx = 8 with Nx = 2 leaves 30 mV of Vbc margin and 36 mV of Vce
margin and was kept. Nx = 16 with Nx = 2 leaves only 13 mV on Vce. A plain
resistor was not tried again, because the architecture already shows that it
misses at 5 to 7 points.

DC operating points
-------------------

lutra.dcop runs every state as a separate ngspice operating point, with
lutra_bias from ``cells/lutra_bias.spice`` as fixture and the latch schematic
as netlist. The runner gives it these states, each at 300 mV and 400 mV of
both clock and data swing:

==============  =====================================================  ===========================================
group           ECL drive (E2CL: vdd-2*vbe_ef for vdd-vbe_ef)           value on Q
==============  =====================================================  ===========================================
transparent     CLK=vdd-vbe_ef, CLK_N=vdd-vbe_ef-A, D high or low       follows D
hold, Q high    CLK=vdd-vbe_ef-A, CLK_N=vdd-vbe_ef, D high or low       held high by a nodeset
hold, Q low     the same                                                held low by a nodeset
==============  =====================================================  ===========================================

A stored value needs a nodeset, because an operating point without one ends
on the balanced point (Q = Q_N = VCC - 150 mV at tt). A nodeset on Q and Q_N
alone is not enough. At every 85 C point the first Newton steps run the
self-heating of the HBT model into NaN ("The temperature limiting function
received NaN"), and gmin stepping then ignores the nodeset and ends on either
value or on the balanced point. The fixture that the runner passes with
``--fixture`` is therefore lutra_bias followed by one ``.nodeset`` line with:

* the lutra_bias nets (N1, G, HC, IREF) from an operating point of lutra_bias
  alone at the same point and trim,
* the thermal node ``t`` of every npn13G2, set to its device's power in the
  transparent run times 10.8 K/mW over Nx (QD of lutra_bias heats 3.9 K at
  0.36 mW), with the data pair's power moved to the storage pair,
* Q, Q_N, SS, SC, TE (and TC, or QF and QF_N) from the transparent run that
  drove the same value at the same point, trim and amplitude.

Nets driven by a follower (VB, DF, DF_N) and nets that float on an off pair
(SD, X, X_N) are left out, because setting them brings the NaN back. Each
stored state runs as its own lutra.dcop invocation. When the value does not
hold, the runner tries again with a fixed list of smaller nodesets and shifted
start values on the low output. Every run is checked for the value on Q, and a
run that holds the balanced point or the wrong value is counted as not held.

======================  ======  =================  ==========================  =====================
study                   runs    gmin or source     stored values on a          stored values
                                stepping           fallback nodeset            not held
======================  ======  =================  ==========================  =====================
dcop, fixed vbe_ef      2519    631                367                         73 (all E2CL)
follower                2455    645                460                         137 (all E2CL)
======================  ======  =================  ==========================  =====================

Every stored value of the ECL latch holds. The E2CL values that are not held
are all at 85 C (tt and slow at 3.42 V and 3.78 V, and bcs/wcs at 3.78 V), and
one of them is an ngspice run that failed (slow, 85 C, 3.42 V, zero trim). The transparent
states of both latches and every stored value at 0 C are complete. The
transient runs show that the E2CL latch does hold at 85 C (slow corner), so
this is a convergence limit of the operating point, and those states are
missing from the worst figures below.

Worst figures over every state held, study ``dcop`` (fixed vbe_ef):

=======  ========  ===============================  ===============================  ===============================  ===============================
latch    trim      Vce max (V)                      Vbc max (V)                      Vbc min (V)                      Ic/Nx max (mA)
=======  ========  ===============================  ===============================  ===============================  ===============================
ECL      -20 %     1.364 QT, slow, bcs/wcs 85 C     0.263 QD1, slow, wcs/bcs 0 C     -0.850 QC1, tt, bcs/wcs 85 C     1.615 QD1, slow, wcs/bcs 0 C
ECL      0         1.297 QT, slow, bcs/wcs 85 C     0.313 QT, tt, wcs/bcs 0 C        -0.836 QC1, tt, bcs/wcs 85 C     1.906 QD1, slow, wcs/bcs 0 C
ECL      +20 %     1.234 QT, slow, bcs/wcs 85 C     0.370 QT, tt, wcs/bcs 0 C        -0.825 QC1, tt, bcs/wcs 85 C     2.197 QD1, slow, wcs/bcs 0 C
E2CL     -20 %     1.294 QT, slow, bcs/wcs 85 C     0.260 QK1, slow, wcs/bcs 0 C     -0.911 QC1, tt, bcs/wcs 85 C     1.601 QD1, slow, wcs/bcs 0 C
E2CL     0         1.282 QC1, tt, bcs/wcs 85 C      0.313 QK1, tt, typ 0 C 3.78 V    -0.897 QC1, tt, bcs/wcs 85 C     1.902 QD1, slow, wcs/bcs 0 C
E2CL     +20 %     1.282 QC1, tt, bcs/wcs 85 C      0.370 QK1, slow, 0 C 3.78 V      -0.885 QC1, tt, bcs/wcs 85 C     2.202 QD1, slow, wcs/bcs 0 C
=======  ========  ===============================  ===============================  ===============================  ===============================

The table takes the worst over the range points and the mixed pairings of both
headers. Points without a voltage are at 3.78 V for 85 C and 3.42 V for 0 C.
With the fixed vbe_ef drive both latches hold every limit from -20 % to +20 %
of trim at every range point and mixed pairing, as far as the operating points
converged. The ECL latch's smallest margins are QT's Vce at 1.364 V and QT's
forward Vbc at +0.370 V, both at the mixed pairings. The E2CL latch's largest
figures are the off clock transistor's Vce (1.282 V) and the cascode's forward
Vbc (+0.370 V, equal to the swing at +20 %). E2CL's QT reaches +0.361 V at tt,
wcs/bcs, 0 C, 3.42 V, +20 %.

Drive through the real followers
--------------------------------

Study ``follower`` clocks each latch through the real follower slice
(lutra_ef1 for ECL, lutra_ef2 for E2CL, both in ``benches/latch/followers.spice``),
with CLK driven at L0. The levels it gives (transparent, zero trim, 300 mV at
L0) differ from vdd - vbe_ef and vdd - 2 vbe_ef as follows:

=========  ======================  ===============================  ===============================
header     point                   L1 high from lutra_ef1 (mV)      L2 high from lutra_ef2 (mV)
=========  ======================  ===============================  ===============================
tt         typ, 0 C, 3.42 V        -21                              -41
tt         typ, 85 C, 3.42 V       +50                              +99
tt         wcs/bcs, 0 C, 3.42 V    -37                              -72
tt         bcs/wcs, 85 C, 3.78 V   +60                              +115
slow       wcs, 0 C, 3.42 V        -65                              -130
slow       wcs, 85 C, 3.42 V       +5                               +8
slow       wcs/bcs, 0 C, 3.42 V    -74                              -146
slow       bcs/wcs, 85 C, 3.78 V   +23                              +41
=========  ======================  ===============================  ===============================

The followers swing 293 mV to 294 mV at L1 and 284 mV to 287 mV at L2. The
fixed vbe_ef is right at each corner's own temperature and misses the other
end of the range by up to 146 mV at L2. Driven this way the latches hold:

==========  ========================  ========================  ===================================================
latch       tt and slow points        mixed pairings            figure that limits
==========  ========================  ========================  ===================================================
ECL         -20 % to +20 %            -20 % to +15 %            QT forward Vbc +0.407 V, tt, wcs/bcs, 0 C, 3.42 V, +20 %
E2CL        -20 % to +20 %            -20 % to +5 %             QT forward Vbc +0.432 V, tt, wcs/bcs, 0 C, 3.42 V, +20 %
==========  ========================  ========================  ===================================================

The largest Vce with real followers is 1.386 V (ECL QT, bcs/wcs, 85 C,
3.78 V, -20 %). The followers themselves stay at or below 1.273 V of Vce.

Function and timing
-------------------

Study ``tran`` drives CLK at the latch's own level and D at L0 with ideal
10 ps ramps (0 % to 100 %), 10 fF on each output, and a clock of 100 ps half
period. The function run checks Q at the end of seven phases (hold with D
changing, capture on the rising edge, transparent with D changing); both
latches give the right value in every phase at tt and slow. CLK-to-Q is taken
from the clock crossing (CLK = CLK_N) to each output's 50 % point of its own
swing, at the capture edges of 200 ps (Q rises) and 400 ps (Q falls).

=======  ======  =================  ===================  ===================  ===========
latch    corner  swing Q, Q_N (mV)  CLK-to-Q, Q rising   CLK-to-Q, Q falling  D-to-Q (ps)
                                    Q, Q_N (ps)          Q, Q_N (ps)
=======  ======  =================  ===================  ===================  ===========
ECL      tt      299.5, 298.7       4.22, 5.89           5.89, 4.23           4.40
ECL      slow    277.1, 275.3       6.26, 8.42           8.43, 6.25           6.14
E2CL     tt      292.7, 296.9       5.20, 6.26           6.29, 5.19           4.94
E2CL     slow    260.5, 267.2       7.57, 9.06           9.04, 7.57           6.48
=======  ======  =================  ===================  ===================  ===========

The falling output is the slower one, by 1.1 ps (E2CL, tt) to 2.2 ps (ECL,
slow). Before RK the E2CL latch's falling output lagged by 2.0 ps at tt and
2.9 ps at slow, and its setup was 0.6 ps (tt) and 0.8 ps (slow) shorter,
because RK's current in the storage pair now opposes a new value while the
latch is transparent.

Setup is the least time from the data crossing to the falling clock crossing
at which the latch still stores the new value, read 180 ps after the edge as
the right sign of Q - Q_N with at least half of its static level. Hold is the
least time from the clock crossing to a data change away from a value that
was set long before, at which the latch still stores that value. Each is a
bisection of 14 steps between -80 ps and +80 ps (9.8 fs resolution), for a
stored 1 and a stored 0.

=======  ======  ==========  =========
latch    corner  setup (ps)  hold (ps)
=======  ======  ==========  =========
ECL      tt      +1.61       -1.60
ECL      slow    +2.25       -2.24
E2CL     tt      +2.95       -2.94
E2CL     slow    +3.92       -3.91
=======  ======  ==========  =========

The figures for a stored 1 and a stored 0 agree to the last digit. With ideal
edges setup and hold meet at one boundary, so each hold is the negative of the
setup of the opposite data edge, within one bisection step.

Clock kick
----------

While the clock switches the tail from the data pair to the storage pair, the
emitters of the storage pair (SS) must fall from where the off pair left
them, about 0.33 V above their on level in the E2CL latch at slow, and that
charge is drawn through the clock pair instead of the load. The clock pair's
own emitter node (SC) dips at the same time by half the clock swing less
VT ln 2. Both take current from the low output's load for a few picoseconds,
so the low output rises toward the high one. In the E2CL latch without a
remedy the rise reached 45 % to 51 % of the swing with 2 fF on each output,
and the hold search of the characteriser found no hold time at slow, because
the clock edge alone moved the output by half its swing.

The E2CL latch therefore carries RK, three rppd strips of 0.5 x 3.0 um in
series between SD and SS. The pair that the clock has switched off keeps 30 uA
to 40 uA through RK, so its emitters stay within about 0.1 V of their on
level. RK adds no supply current, and in steady state the current through RK
flows to the same output as the tail's, so the swing is unchanged. The price
is the data's feedthrough in hold: when D moves to the other value while the
latch holds, the data pair steers RK's current to the other output, and the
held swing drops by 13 mV at tt and 16 mV at slow. Halving RK (strips of
1.5 um) lowers the kick at slow and 10 ps only from 36.5 % to 34.9 % and
drops the held swing to 241 mV, and doubling it (6 um) raises the kick to
38.2 % with 259 mV held, so RK was sized to hold at least 250 mV at slow with
the data moved. Those two variants are the schematic with RK's strip length
changed, run with ``--latch e2cl`` and ``--netlist e2cl:NAME=PATH`` on the
same commit.

Study ``kick`` drives the clock at the latch's own level with a falling edge
of 2, 5 or 10 ps (20 % to 80 %, straight ramp) whose 50 % point lies at 100 ps,
with D low, and 2 fF on each output. The kick is the largest rise of Q from
90 ps to 150 ps over its level at 90 ps, as a share of the static difference
of Q and Q_N, and each run also reads the peak with ngspice's own ``meas``
and fails when the two differ by more than 0.5 mV. At 150 ps D moves to the
other value, and the held swing is Q_N - Q at 400 ps. The command was::

    .venv/bin/python benches/latch/run.py kick --out build/latch_kick --jobs 3 \
      --netlist e2cl:extracted=build/extracted/lutra_latch_e2cl.spice \
      --netlist ecl:extracted=build/extracted/lutra_latch_ecl.spice \
      --netlist e2cl:extracted_b0a2dd8=EXTRACTED_B0A2DD8

on commit 95fd2b0. The extracted netlists are those of ``make cells`` and
``make extract`` at that commit. EXTRACTED_B0A2DD8 is the E2CL latch drawn and
extracted the same way at commit b0a2dd8, before RK, and the netlist
``schematic_no_bridge`` is the schematic with RK left out.

=======  ====================  ======  ===================================  ==========  ================
latch    netlist               corner  kick at 2, 5, 10 ps (% of swing)     swing (mV)  held swing (mV)
=======  ====================  ======  ===================================  ==========  ================
E2CL     schematic             tt      26.2, 34.6, 30.3                     299.7       286.8
E2CL     schematic             slow    23.4, 34.2, 36.5                     269.0       252.6
E2CL     extracted             tt      21.7, 30.1, 29.0                     299.7       286.8
E2CL     extracted             slow    20.5, 28.5, 33.3                     269.0       252.6
E2CL     schematic, no RK      tt      44.9, 48.8, 46.9                     299.7       299.8
E2CL     schematic, no RK      slow    45.1, 49.1, 50.7                     269.0       268.6
E2CL     extracted, b0a2dd8    tt      43.6, 45.8, 45.7                     299.7       299.8
E2CL     extracted, b0a2dd8    slow    44.4, 46.2, 47.8                     269.0       268.5
ECL      schematic             tt      26.3, 34.5, 35.4                     300.4       299.8
ECL      schematic             slow    25.0, 29.4, 36.1                     278.5       276.8
ECL      extracted             tt      32.5, 37.8, 40.3                     300.4       299.6
ECL      extracted             slow    31.5, 33.2, 39.8                     278.5       276.6
=======  ====================  ======  ===================================  ==========  ================

The ECL latch has no RK. Its kick comes mostly from SC, below which the
headroom diode QH sits, and the same bridge in its schematic lowered the kick
at slow and 10 ps only from 36.1 % to 31.7 % while it cost 17 mV of held
swing (the same command with ``--latch ecl`` and the ECL schematic with the
three RK strips added between SD and SS), so the ECL latch is left as it is.

Divider check
-------------

Study ``divider`` connects two latches as a master-slave divide-by-2 with
inverted feedback (the slave clocked on CLK_N), with 16 fF on each latch
output (10 fF of load and 6 fF of wiring), 6 fF on each clock net, and 6 fF on
each internal follower output of the E2CL latch. The clock is a sine at the
latch's level, 300 mV or 200 mV single-ended peak to peak (600 and 400 mVppd).
A rate divides when the output makes exactly 12 periods in the 24 clock
periods after 8 periods of start-up, each within 25 % of two clock periods.
These runs are a guide only, on the schematic.

=======  ======  ===========================  ==================  ===========================
latch    corner  highest rate that divides    first rate that     self-oscillation (output)
                 at 300 mV, 200 mV (GHz)      fails (GHz)
=======  ======  ===========================  ==================  ===========================
ECL      tt      70, 70                       80                  19.71 GHz
ECL      slow    40, 40                       50                  14.12 GHz
E2CL     tt      60, 60                       70                  17.14 GHz
E2CL     slow    40, 40                       50                  12.04 GHz
=======  ======  ===========================  ==================  ===========================

The rates were run at 20, 30, 40, ... 100 GHz, and every rate below the one
given divides. Both latches divide at 20 GHz at both corners, the ECL divider
meets its binding 30 GHz with one step to spare, and the E2CL divider divides
at its binding 40 GHz at slow but not at 50 GHz, with 382 mVppd of output at
40 GHz. The E2CL divider is slower than the ECL divider here, against the
reference, because its cascodes, followers and three-deep stack add delay at
the same core current. The self-oscillation column is the frequency of Q - Q_N
with the clock held at equal DC. Twice that value is the clock rate near which
each divider is most sensitive.

Hand calculation check
----------------------

``tests/test_latch_sizing.py`` runs an operating point of each latch at tt,
27 C, 3.6 V and compares the tail current and the swing with the hand values
within 10 %. The tail is the reference (0.5 mA) times the width ratio of the
degeneration, less the extra Vbe of a denser tail over the 0.20 V drop, and
the swing is that current times four strips of rsil from the kit's model
terms.

=======  =====================  =====================  =================  =================
latch    tail by hand (mA)      tail simulated (mA)    swing by hand      swing simulated
=======  =====================  =====================  =================  =================
ECL      1.500                  1.494                  301.5 mV           299.3 mV
E2CL     1.543                  1.494                  310.1 mV           298.6 mV
=======  =====================  =====================  =================  =================

What the layout generator needs
-------------------------------

The parts, nets, currents and pairs follow ``lutra/slices/buf.py``. Currents
are the largest DC current of a part at zero trim over the range (tt and
slow), rounded up. In the ECL latch the data and storage pairs stand in one
row, storage outside and data inside, so that each load stands over the data
transistor of its own output. QC1 and QC2 are mirrored, and so are QD1/QD2,
QS1/QS2 and RL1/RL2. The E2CL latch adds the cascode row between the top pairs
and the loads and two follower columns beside the core.

======  ===============================================================================  ===============================
latch   stack, bottom up                                                                 emitter nets, signal nets
======  ===============================================================================  ===============================
ECL     [QT, RE], [QH], [QC1, QC2], [QS1, QD1, QD2, QS2], [RL1, RL2]                     SD, SS, SC; D, CLK, Q and
                                                                                         their _N
E2CL    core [QT, RE], [RK, QC1, QC2], [QS1, QD1, QD2, QS2], [QK1, QK2], [RL1, RL2];     SD, SS, SC; X, X_N, DF, DF_N,
        followers [RFD1, RFD2], [QFD1, QFD2] and [RFQ1, RFQ2], [QFQ1, QFQ2]              QF, QF_N and the ports
======  ===============================================================================  ===============================

Every core part carries up to 1.68 mA at zero trim at the tt and slow range
points (1.91 mA at the mixed pairings, 2.20 mA there at +20 %), and every
follower part up to 1.14 mA.

Open items
----------

* The E2CL latch's stored values at 85 C do not converge in lutra.dcop for 73
  of 864 stored states at the fixed vbe_ef and 137 of 864 with the real followers,
  even with the nodeset above. A dcop bench of the E2CL latch and divider needs a way to
  reach a stored value that does not depend on the first Newton steps (a short
  transient from the transparent state, or a DC sweep of the clock), which
  lutra.dcop does not offer today. The ECL latch held every stored value.
* The fixed vbe_ef misses the real followers by up to 74 mV at L1 and 146 mV
  at L2 across the range. Clocked by the real followers, the ECL latch holds
  -20 % to +15 % and the E2CL latch -20 % to +5 % at the mixed pairings, both
  limited by QT's forward Vbc at wcs/bcs, 0 C, 3.42 V (todo:case:vbe_ef_range).
* At 85 C every operating point, transparent ones included, falls back to gmin
  stepping, and one transparent point of an ECL variant (QC Nx = 2, tt header,
  bcs/wcs, 85 C, 3.78 V, -15 %, no nodeset) failed in ngspice with "Transient
  op failed" when run through lutra.dcop without start values. The signoff
  dcop benches of the latches may meet the same failure.
* The E2CL divider divides at 40 GHz at slow with one 10 GHz step to spare, on
  the schematic and with ideal clock drive. With extracted wiring it misses
  40 GHz at slow (lutra:spec:div2_e2cl_fmax). Clocked through the real
  lutra_ef2, the divider misses 40 GHz at slow by more than with the ideal sine
  (todo:case:ef2_rate_slow).
* The swing of the E2CL latch at slow is 266 mV, 16 mV above the 250 mV
  bound, and the static swing rows at the range points were not run here.
