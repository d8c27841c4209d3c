Sizing of the bias, tail and buffer slices
==========================================

This report gives the device values of lutra_bias, lutra_tail, lutra_buf_x1,
lutra_buf_x2 and lutra_gap, and the ngspice 45 runs that chose them. The
schematics are in ``cells/``. The tail of lutra_tail and of both buffers uses
two diode-connected npn13G2 in series as its headroom element, in place of the
rsil resistor of the first sizing. The simulated figures below, apart from
the resistances of the device tables, come from the decks in
``benches/sizing/`` with the real lutra_bias as the VB source, run on commit
e9f28ac from a clean folder with::

    PDK_ROOT=$PDK_ROOT benches/sizing/run.py --out sizing_runs

That command makes 802 ngspice runs of one thread each, about 12 s of wall
time on 8 cores, and you can repeat it the same way.

The runner writes one run folder per deck, corner, point, trim and logic
state, ``results.json`` with every node voltage and collector current, and
``summary.txt`` with the figures of the tables below. It exits non-zero when ngspice
fails or prints nothing. Each study name below (``bias``, ``tail``,
``buf_x1``, ``buf_x2``, ``trim_x1_rh``, ``startup``) can also be given on the
command line to run that study alone.

The operating-point decks set ``.options itl1=300``. With the default limit of
Newton steps, one point of ``buf_x2.cir`` (slow, 85 C, 3.42 V, trim -10 %,
state 0) does not converge and the runner stops.

Corners are named as follows: ``tt`` is hbt_typ with res_typ, ``slow`` is
hbt_wcs with res_wcs, ``wcs_bcs`` and ``bcs_wcs`` are the two mixed pairings
(hbt first). The range points are 0 C and 85 C, each at 3.42 V and 3.78 V.
The mixed pairings were run at 0 C, 3.42 V and at 85 C, 3.78 V. The IREF trim
is a current of 0.1 mA (20 % of the 0.5 mA reference) injected into IREF for
+20 % and drawn out of it for -20 %. The studies ``bias``, ``tail``, ``buf_x1``
and ``buf_x2`` run every point at trims from -20 % to +20 % in steps of 5 %.

Device values
-------------

Resistor widths follow 0.6 um of rsil and 1.0 um of rppd per mA of the largest
current that the resistor carries at ``tt`` and ``slow`` over the range at
zero trim, and never less than those widths. Every resistor is netlisted as
the equal series strips that are drawn for it (suffix A, B, ...), none longer
than 30 um, and each strip has its own contacts. The strips of a lutra_bias
resistor share the total drawn length of its serpentine, so every added strip
raises the value by the resistance of its contacts. The resistances below were
computed on commit e9f28ac with an ngspice 45 operating point of each
resistor's strips in series, at res_typ and 27 C with 1 uA forced through
them, contacts included.

lutra_bias

=======  ===========================  ==========  =========================================================
device   value                        about       reason
=======  ===========================  ==========  =========================================================
RN       rsil 13 x (0.6 x 26.26 um)    4.05 kohm  places N1 so that Qa's and Qd's forward Vbc share the window (see below)
RREF     rsil 5 x (0.6 x 28.35 um)     1.68 kohm  Vbe(Qa)/RREF plus Qa's 42 uA gives 0.499 mA in Qd at tt
QA       npn13G2 Nx=1                             fixed by the topology
RPU      rppd 7 x (1.0 x 22.715 um)    41.3 kohm  42 uA of start-up and loop bias at tt
QH       npn13G2 Nx=1                             fixed by the topology
RCH      rppd 3 x (1.0 x 10.535 um)    8.33 kohm  drops 1.67 V at tt, so QH stays between Vce 1.40 V and Vbc +0.40 V
RVB      rppd 1.0 x 20 um              5.21 kohm  0.20 mA in QH, which lifts G by 11 mV against 0.15 mA and eases QA's Vbc
QD       npn13G2 Nx=1                             fixed by the topology
RD       rppd 1.0 x 1.28 um             399 ohm   0.20 V at 0.50 mA
=======  ===========================  ==========  =========================================================

lutra_tail and lutra_buf_x1 (the same tail, headroom diodes and RE in both)

=======  ===========================  ==========  =========================================================
device   value                        about       reason
=======  ===========================  ==========  =========================================================
RL1/RL2  rsil 4 x (0.7 x 6.41 um)       301 ohm   300 mV swing at 0.997 mA and the pair's alpha
Q1/Q2    npn13G2 Nx=1                             1.0 mA per Nx at tt
QDA/QDB  npn13G2 Nx=4, diode              1.64 V  two Vbe at 0.25 mA per Nx, between S (T in lutra_tail) and TC
QT       npn13G2 Nx=2                             0.5 mA per Nx and the same self-heating as QD, so the mirror tracks over temperature
RE       rppd 2.0 x 1.28 um             200 ohm   RD at twice the width, so contacts and body scale together; 0.997 mA at tt
=======  ===========================  ==========  =========================================================

lutra_buf_x2

=======  ===========================  ==========  =========================================================
device   value                        about       reason
=======  ===========================  ==========  =========================================================
RL1/RL2  rsil 4 x (1.4 x 6.335 um)      151 ohm   300 mV swing at 1.992 mA
Q1/Q2    npn13G2 Nx=2                             1.0 mA per Nx, the same density as lutra_buf_x1
QDA/QDB  npn13G2 Nx=8, diode              1.64 V  0.25 mA per Nx, as in lutra_buf_x1
QT       npn13G2 Nx=4                             0.5 mA per Nx, as in lutra_tail
RE       rppd 4.0 x 1.28 um             100 ohm   RD at four times the width
=======  ===========================  ==========  =========================================================

RL1 and RL2 are each folded into four series strips that stand over their own
transistor, RL1 over Q1 and RL2 over Q2. The strips are sized so that the four
of them with their contacts give the value of one straight strip. In
lutra_buf_x1 they give 300.7 ohm, against 300.6 ohm for one 0.7 x 29.6 um
strip, and in lutra_buf_x2 150.6 ohm, the same as one 1.4 x 29.25 um strip.

The value given for QDA/QDB is the drop of the pair of diodes at tt, 27 C,
3.6 V. lutra_gap holds no devices.

Headroom element
----------------

The headroom element sits between the pair's common emitter S (port T of
lutra_tail) and the tail collector TC. In lutra_tail and lutra_buf_x1 it is::

    XQDA S S DH VEE npn13G2 Nx=4
    XQDB DH DH TC VEE npn13G2 Nx=4

lutra_tail uses T in place of S, and lutra_buf_x2 uses Nx=8. Each diode
carries 0.25 mA per Nx at tt and sits at Vce = Vbe with Vbc = 0, far inside
every limit (Vce 0.73 V to 0.87 V and at most 0.37 mA per Nx over all studies).

The first sizing used an rsil resistor RH of 1.61 kohm (813 ohm in
lutra_buf_x2) that dropped 1.61 V at tt. Its drop follows the tail current,
so it moves by about 0.32 V over the +/-20 % trim, against a margin of about
0.15 V on each side. Study ``trim_x1_rh`` keeps that resistor in
``headroom_alt.spice`` (deck ``buf_x1_rh.cir``) and runs the two worst points
of every corner at trims of 5 %, 10 % and 20 % each way:

=======  ==============  ======  ==========  ===========
corner   point           trim    QT Vce (V)  QT Vbc (V)
=======  ==============  ======  ==========  ===========
tt       85 C, 3.78 V    -20 %   1.658       -0.887
slow     85 C, 3.78 V    -20 %   1.695       -0.918
bcs_wcs  85 C, 3.78 V    -20 %   1.748       -0.993
tt       0 C, 3.42 V     +20 %   0.338       +0.542
slow     0 C, 3.42 V     +20 %   0.284       +0.604
wcs_bcs  0 C, 3.42 V     +20 %   0.326       +0.574
=======  ==============  ======  ==========  ===========

With RH the tail held only -5 % to +5 % at these points (about -7 % to +9 %
at tt and slow when interpolated), which is why the cells now use the diodes.

The diode drop follows Vbe instead of the current. At tt, 27 C, 3.6 V it is
1.637 V and moves by only -14 mV and +12 mV for -20 % and +20 % of trim, but
it falls by about 0.18 V from 0 C to 85 C. Drop from S to TC, decks ``tail.cir``,
``buf_x1.cir`` and ``buf_x2.cir`` over trims of -20 % to +20 % (the three
agree within 1 mV):

=========  =====================================  =====================================
corners    lowest (V)                             highest (V)
=========  =====================================  =====================================
tt, slow   1.491 (tt, 85 C, 3.42 V, -20 %)        1.716 (slow, 0 C, 3.78 V, +20 %)
mixed      1.465 (bcs_wcs, 85 C, 3.78 V, -20 %)   1.731 (wcs_bcs, 0 C, 3.42 V, +20 %)
=========  =====================================  =====================================

Currents and swing
------------------

Tail currents are collector currents of QT. The swing is the smaller of the
two single-ended swings between the two input states. QD and VB come from
deck ``bias.cir``, the tail column from ``tail.cir``, and the x1 and x2
columns from ``buf_x1.cir`` and ``buf_x2.cir``. All rows are at zero trim.

=======  =====  =====  =======  =====  =========  =======  ========  =======  ========
corner   T (C)  VCC    QD (mA)  VB     tail (mA)  x1 (mA)  x1 (mV)   x2 (mA)  x2 (mV)
=======  =====  =====  =======  =====  =========  =======  ========  =======  ========
tt       27     3.60   0.499    1.044  0.997      0.997    299       1.992    300
tt       0      3.42   0.550    1.093  1.099      1.099    303       2.196    303
tt       0      3.78   0.563    1.097  1.125      1.125    310       2.248    310
tt       85     3.42   0.396    0.942  0.790      0.790    280       1.580    280
tt       85     3.78   0.408    0.947  0.815      0.815    289       1.629    289
slow     0      3.42   0.489    1.091  0.976      0.976    300       1.950    300
slow     0      3.78   0.500    1.095  0.999      0.999    307       1.997    307
slow     85     3.42   0.353    0.944  0.704      0.704    278       1.407    278
slow     85     3.78   0.363    0.949  0.726      0.726    287       1.451    287
wcs_bcs  0      3.42   0.639    1.127  1.276      1.276    310       2.549    310
wcs_bcs  85     3.78   0.474    0.978  0.947      0.947    296       1.894    296
bcs_wcs  0      3.42   0.483    1.066  0.965      0.965    297       1.927    297
bcs_wcs  85     3.78   0.357    0.923  0.714      0.714    283       1.429    283
=======  =====  =====  =======  =====  =========  =======  ========  =======  ========

The swing stays between 278 mV and 310 mV. The tail currents fall to 70 %
of nominal at slow, 85 C, 3.42 V, as the architecture expects.

Under trim the tail current and the swing scale with the reference. At tt,
from the same decks:

=====  =====  ======  =========  =======  ========  =======  ========
T (C)  VCC    trim    tail (mA)  x1 (mA)  x1 (mV)   x2 (mA)  x2 (mV)
=====  =====  ======  =========  =======  ========  =======  ========
27     3.60   -20 %   0.801      0.801    241       1.601    241
27     3.60   +20 %   1.193      1.192    358       2.383    358
0      3.42   -20 %   0.903      0.903    249       1.805    249
0      3.42   +20 %   1.295      1.294    356       2.586    356
0      3.78   -20 %   0.929      0.929    256       1.856    256
0      3.78   +20 %   1.321      1.320    363       2.639    364
85     3.42   -20 %   0.595      0.595    211       1.189    211
85     3.42   +20 %   0.986      0.986    349       1.970    349
85     3.78   -20 %   0.619      0.619    219       1.238    220
85     3.78   +20 %   1.010      1.010    358       2.020    358
=====  =====  ======  =========  =======  ========  =======  ========

Device limits
-------------

Worst values of every npn13G2 in each cell, over both input states. The
lutra_bias rows are taken from ``bias.cir``. Each cell row is taken from its
own deck and leaves out the lutra_bias that drives it (and, in ``tail.cir``,
the stand-in pair transistor). The corners column gives the corners searched,
and each figure names the device, corner and point that gave it. Values above
a limit are marked with an asterisk.

=============  ========  =====  ================================  ================================  ================================  ================================
cell           corners   trim   Vce max (V)                       Vbc max (V)                       Vcb max (V)                       Ic/Nx max (mA)
=============  ========  =====  ================================  ================================  ================================  ================================
lutra_bias     tt, slow  -20 %  1.457* QH, slow 85 C 3.78 V       0.420* QA, tt 85 C 3.78 V         0.700 QH, slow 85 C 3.78 V        0.464 QD, tt 0 C 3.78 V
lutra_bias     tt, slow  0      1.316 QH, tt 85 C 3.78 V          0.385 QD, slow 0 C 3.42 V         0.564 QH, tt 85 C 3.78 V          0.563 QD, tt 0 C 3.78 V
lutra_bias     tt, slow  +20 %  1.279 QA, slow 0 C 3.42 V         0.433* QD, slow 0 C 3.42 V        0.485 QA, slow 0 C 3.42 V         0.661 QD, tt 0 C 3.78 V
lutra_bias     mixed     -20 %  1.524* QH, bcs_wcs 85 C 3.78 V    0.486* QA, bcs_wcs 85 C 3.78 V    0.787 QH, bcs_wcs 85 C 3.78 V     0.541 QD, wcs_bcs 0 C 3.42 V
lutra_bias     mixed     0      1.382 QH, bcs_wcs 85 C 3.78 V     0.437* QD, wcs_bcs 0 C 3.42 V     0.643 QH, bcs_wcs 85 C 3.78 V     0.639 QD, wcs_bcs 0 C 3.42 V
lutra_bias     mixed     +20 %  1.332 QA, wcs_bcs 0 C 3.42 V      0.487* QH, wcs_bcs 0 C 3.42 V     0.534 QA, wcs_bcs 0 C 3.42 V      0.737 QD, wcs_bcs 0 C 3.42 V
lutra_tail     tt, slow  -20 %  1.356 QT, tt 85 C 3.78 V          0.205 QT, slow 0 C 3.42 V         0.584 QT, tt 85 C 3.78 V          0.464 QT, tt 0 C 3.78 V
lutra_tail     tt, slow  0      1.282 QT, tt 85 C 3.78 V          0.284 QT, slow 0 C 3.42 V         0.499 QT, tt 85 C 3.78 V          0.562 QT, tt 0 C 3.78 V
lutra_tail     tt, slow  +20 %  1.214 QT, tt 85 C 3.78 V          0.360 QT, slow 0 C 3.42 V         0.421 QT, tt 85 C 3.78 V          0.660 QT, tt 0 C 3.78 V
lutra_tail     mixed     -20 %  1.417* QT, bcs_wcs 85 C 3.78 V    0.289 QT, wcs_bcs 0 C 3.42 V      0.661 QT, bcs_wcs 85 C 3.78 V     0.540 QT, wcs_bcs 0 C 3.42 V
lutra_tail     mixed     0      1.337 QT, bcs_wcs 85 C 3.78 V     0.356 QT, wcs_bcs 0 C 3.42 V      0.570 QT, bcs_wcs 85 C 3.78 V     0.638 QT, wcs_bcs 0 C 3.42 V
lutra_tail     mixed     +20 %  1.265 QT, bcs_wcs 85 C 3.78 V     0.421* QT, wcs_bcs 0 C 3.42 V     0.488 QT, bcs_wcs 85 C 3.78 V     0.735 QT, wcs_bcs 0 C 3.42 V
lutra_buf_x1   tt, slow  -20 %  1.355 QT, tt 85 C 3.78 V          0.256 Q1, tt 0 C 3.78 V           0.583 QT, tt 85 C 3.78 V          0.927 Q1, tt 0 C 3.78 V
lutra_buf_x1   tt, slow  0      1.280 QT, tt 85 C 3.78 V          0.310 Q1, tt 0 C 3.78 V           0.497 QT, tt 85 C 3.78 V          1.123 Q1, tt 0 C 3.78 V
lutra_buf_x1   tt, slow  +20 %  1.211 QT, tt 85 C 3.78 V          0.367 Q1, slow 0 C 3.78 V         0.418 QT, tt 85 C 3.78 V          1.319 Q1, tt 0 C 3.78 V
lutra_buf_x1   mixed     -20 %  1.416* QT, bcs_wcs 85 C 3.78 V    0.292 QT, wcs_bcs 0 C 3.42 V      0.660 QT, bcs_wcs 85 C 3.78 V     1.078 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x1   mixed     0      1.335 QT, bcs_wcs 85 C 3.78 V     0.359 QT, wcs_bcs 0 C 3.42 V      0.568 QT, bcs_wcs 85 C 3.78 V     1.273 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x1   mixed     +20 %  1.262 QT, bcs_wcs 85 C 3.78 V     0.425* QT, wcs_bcs 0 C 3.42 V     0.485 QT, bcs_wcs 85 C 3.78 V     1.467 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   tt, slow  -20 %  1.355 QT, tt 85 C 3.78 V          0.256 Q1, tt 0 C 3.78 V           0.583 QT, tt 85 C 3.78 V          0.927 Q1, tt 0 C 3.78 V
lutra_buf_x2   tt, slow  0      1.280 QT, tt 85 C 3.78 V          0.310 Q1, tt 0 C 3.78 V           0.497 QT, tt 85 C 3.78 V          1.122 Q1, tt 0 C 3.78 V
lutra_buf_x2   tt, slow  +20 %  1.211 QT, tt 85 C 3.78 V          0.367 Q1, slow 0 C 3.78 V         0.418 QT, tt 85 C 3.78 V          1.318 Q1, tt 0 C 3.78 V
lutra_buf_x2   mixed     -20 %  1.416* QT, bcs_wcs 85 C 3.78 V    0.291 QT, wcs_bcs 0 C 3.42 V      0.661 QT, bcs_wcs 85 C 3.78 V     1.077 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   mixed     0      1.335 QT, bcs_wcs 85 C 3.78 V     0.358 QT, wcs_bcs 0 C 3.42 V      0.568 QT, bcs_wcs 85 C 3.78 V     1.271 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   mixed     +20 %  1.262 QT, bcs_wcs 85 C 3.78 V     0.424* QT, wcs_bcs 0 C 3.42 V     0.485 QT, bcs_wcs 85 C 3.78 V     1.465 Q1, wcs_bcs 0 C 3.42 V
=============  ========  =====  ================================  ================================  ================================  ================================

At zero trim every device meets every limit at tt and slow. In the buffers the
forward Vbc of Q1 equals the swing, because the inputs are driven at L0, so it
grows with the trim. At the mixed pairings QD of lutra_bias exceeds the
forward-Vbc rule (0.437 V at wcs_bcs, 0 C, 3.42 V), and QA reaches 0.432 V at
bcs_wcs, 85 C, 3.78 V. The two limits pull N1 in opposite directions, and
their sum exceeds the 0.80 V window by about 70 mV at the mixed pairings, so
no value of RN meets both. At tt and slow the sum is 0.755 V, with QA at
0.369 V (tt, 85 C, 3.78 V) and QD at 0.385 V (slow, 0 C, 3.42 V). Neither RPU
nor the current in QH moves the sum by more than 11 mV, so a fix needs a
change to the reference topology, which this report does not make. Note that
the DC test of the architecture includes the mixed pairings, so lutra_bias
will fail that row as it stands.

QH's window depends on the base current that the tails draw from VB, because
that current also flows in RCH. Without a load (``bias.cir``), QH's forward
Vbc at wcs_bcs, 0 C, 3.42 V is 0.369 V at zero trim and exceeds the limit from
+10 % of trim (0.428 V), and at +20 % it is the worst device of the cell. With
one lutra_buf_x2 on VB (``buf_x2.cir``), QH's Vbc at that point rises to
0.409 V at zero trim, already above the limit, and more tails raise it
further. RCH must be sized again for the tail load of the demonstrator before
that bench is run.

IREF trim
---------

The table gives the trim range in which every device of the cell meets every
limit, in steps of 5 %, from the same runs as the device limits above.

=============  ================  ===========================
cell           tt and slow       mixed pairings
=============  ================  ===========================
lutra_bias     -10 % to +5 %     none, fails at zero trim
lutra_tail     -20 % to +20 %    -15 % to +10 %
lutra_buf_x1   -20 % to +20 %    -15 % to +10 %
lutra_buf_x2   -20 % to +20 %    -15 % to +10 %
=============  ================  ===========================

With the diode headroom element, lutra_tail and both buffers hold the full
+/-20 % trim at tt and slow over the whole range. The smallest margins are
QT's Vce of 1.356 V at tt, 85 C, 3.78 V, -20 % (``tail.cir``) and Q1's forward
Vbc of 0.367 V at slow, 0 C, 3.78 V, +20 % (``buf_x1.cir`` and ``buf_x2.cir``).

At the mixed pairings the cells hold -15 % to +10 %. At -20 % QT's Vce reaches
1.417 V at bcs_wcs, 85 C, 3.78 V. At +15 % QT's forward Vbc reaches 0.405 V
(``tail.cir``) to 0.409 V (``buf_x1.cir``) at wcs_bcs, 0 C, 3.42 V, and 0.425 V
at +20 %. The two failures need the TC node moved in opposite directions, so
no size of the headroom diodes meets both at +/-20 %.

lutra_bias limits the trim more than the tails do. At tt and slow it holds
only -10 % to +5 %, and at -10 % QA's forward Vbc is 0.395 V at tt, 85 C,
3.78 V, 5 mV inside the limit. At -15 % QA's forward Vbc reaches 0.407 V there
and QH's Vce 1.419 V at slow, 85 C, 3.78 V. At +10 % QD's forward Vbc is
0.409 V at slow, 0 C, 3.42 V. The tail load on VB in ``tail.cir``,
``buf_x1.cir`` and ``buf_x2.cir`` moves QA's and QD's forward Vbc by less than
2 mV and QH's Vce and Vbc by up to 61 mV (one lutra_buf_x2), and the range
stays -10 % to +5 %. Until the reference is changed, the +/-20 % trim that the
architecture states holds at tt and slow for the tail and buffer cells but not
for the bias slice that drives them.

Start-up
--------

Deck ``startup.cir`` ramps VCC from 0 V to 3.6 V in 1 us, with one
lutra_buf_x1 on VB, and runs to 6 us.

=======  =====  ==========  ==========================  ===========================
corner   T (C)  VB at 6 us  overshoot above final (mV)  VB peak to peak, 3 to 6 us
=======  =====  ==========  ==========================  ===========================
tt       0      1.0946 V    0.19                        below 1 uV
tt       85     0.9446 V    0.15                        below 1 uV
slow     0      1.0929 V    0.17                        below 1 uV
slow     85     0.9469 V    0.13                        below 1 uV
=======  =====  ==========  ==========================  ===========================

VB reaches 99 % of its final value 0.69 us to 0.79 us into the ramp, and the
loop neither rings nor oscillates. No cap_cmim is needed on G.

Open items
----------

* lutra_bias fails the forward-Vbc rule at the two mixed pairings (QA, QD),
  and no resistor value fixes both.
* lutra_bias holds the IREF trim only from -10 % to +5 % at tt and slow (QA
  forward Vbc and QH Vce at -15 %, QD forward Vbc at +10 %).
* At the mixed pairings the tail and buffer cells hold the trim from -15 % to
  +10 % (QT Vce at 85 C, QT forward Vbc at 0 C).
* RCH must be sized for the tail load of the demonstrator. One lutra_buf_x2
  on VB already takes QH's forward Vbc to 0.409 V at wcs_bcs, 0 C, 3.42 V.
* The load widths were set at zero trim. At +20 % the loads of both buffers
  carry up to 1.32 mA per 0.7 um of rsil at tt and slow and 1.47 mA at
  wcs_bcs, 17 % and 31 % more than the 1.125 mA that the width was sized for.
