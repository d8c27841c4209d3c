Sizing of the bias, tail and buffer slices
==========================================

This report gives the device values of lutra_bias, lutra_tail, lutra_buf_x1,
lutra_buf_x2 and lutra_gap, and the ngspice 45 runs that chose them. The
schematics are in ``cells/``. The tail of lutra_tail and of both buffers uses
two diode-connected npn13G2 in series as its headroom element, in place of the
rsil resistor of the first sizing. Every figure below comes from the decks in
``benches/sizing/`` with the real lutra_bias as the VB source. You can run
them again from a clean folder with::

    PDK_ROOT=... benches/sizing/run.py --out sizing_runs

The runner writes one run folder per deck, corner, point, trim and logic
state, ``results.json`` with every node voltage and collector current, and
``summary.txt`` with the figures of the tables below. It exits non-zero when ngspice
fails or prints nothing. Each study name below (``bias``, ``tail``,
``buf_x1``, ``buf_x2``, ``trim_x1_rh``, ``startup``) can also be given on the
command line to run that study alone.

Corners are named as follows: ``tt`` is hbt_typ with res_typ, ``slow`` is
hbt_wcs with res_wcs, ``wcs_bcs`` and ``bcs_wcs`` are the two mixed pairings
(hbt first). The range points are 0 C and 85 C, each at 3.42 V and 3.78 V.
The mixed pairings were run at 0 C, 3.42 V and at 85 C, 3.78 V. The IREF trim
is a current of 0.1 mA (20 % of the 0.5 mA reference) injected into IREF for
+20 % and drawn out of it for -20 %. The studies ``bias``, ``tail``, ``buf_x1``
and ``buf_x2`` run every point at trims from -20 % to +20 % in steps of 5 %.

Device values
-------------

Resistor widths follow 0.6 um of rsil and 1.0 um of rppd per mA of the
largest current that the resistor carries at ``tt`` and ``slow`` over the
range at zero trim, and never less than those widths. A value longer than
30 um is split into equal series segments (suffix A, B, ...). Resistances
below are the model values at 27 C, res_typ, contact resistance included.

lutra_bias

=======  ==========================  ==========  =========================================================
device   value                       about       reason
=======  ==========================  ==========  =========================================================
RN       rsil 12 x (0.6 x 28.45 um)   4.10 kohm  places N1 so that Qa's and Qd's forward Vbc share the window (see below)
RREF     rsil 5 x (0.6 x 28.35 um)    1.70 kohm  Vbe(Qa)/RREF plus Qa's 42 uA gives 0.499 mA in Qd at tt
QA       npn13G2 Nx=1                            fixed by the topology
RPU      rppd 6 x (1.0 x 26.5 um)    41.5 kohm   42 uA of start-up and loop bias at tt
QH       npn13G2 Nx=1                            fixed by the topology
RCH      rppd 2 x (1.0 x 15.8 um)     8.31 kohm  drops 1.67 V at tt, so QH stays between Vce 1.40 V and Vbc +0.40 V
RVB      rppd 1.0 x 20 um             5.24 kohm  0.20 mA in QH, which lifts G by 11 mV against 0.15 mA and eases QA's Vbc
QD       npn13G2 Nx=1                            fixed by the topology
RD       rppd 1.0 x 1.28 um            401 ohm   0.20 V at 0.50 mA
=======  ==========================  ==========  =========================================================

lutra_tail and lutra_buf_x1 (the same tail, headroom diodes and RE in both)

=======  ==========================  ==========  =========================================================
device   value                       about       reason
=======  ==========================  ==========  =========================================================
RL1/RL2  rsil 0.7 x 29.6 um            305 ohm   300 mV swing at 0.997 mA and the pair's alpha
Q1/Q2    npn13G2 Nx=1                            1.0 mA per Nx at tt
QDA/QDB  npn13G2 Nx=4, diode             1.64 V  two Vbe at 0.25 mA per Nx, between S (T in lutra_tail) and TC
QT       npn13G2 Nx=2                            0.5 mA per Nx and the same self-heating as QD, so the mirror tracks over temperature
RE       rppd 2.0 x 1.28 um            201 ohm   RD at twice the width, so contacts and body scale together; 0.997 mA at tt
=======  ==========================  ==========  =========================================================

lutra_buf_x2

=======  ==========================  ==========  =========================================================
device   value                       about       reason
=======  ==========================  ==========  =========================================================
RL1/RL2  rsil 1.4 x 29.25 um           152 ohm   300 mV swing at 1.992 mA
Q1/Q2    npn13G2 Nx=2                            1.0 mA per Nx, the same density as lutra_buf_x1
QDA/QDB  npn13G2 Nx=8, diode             1.64 V  0.25 mA per Nx, as in lutra_buf_x1
QT       npn13G2 Nx=4                            0.5 mA per Nx, as in lutra_tail
RE       rppd 4.0 x 1.28 um            101 ohm   RD at four times the width
=======  ==========================  ==========  =========================================================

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

The first sizing used an rsil resistor RH of 1.64 kohm (813 ohm in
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
tt       0      3.42   0.550    1.093  1.099      1.099    302       2.196    303
tt       0      3.78   0.563    1.097  1.125      1.125    309       2.248    310
tt       85     3.42   0.396    0.942  0.790      0.790    280       1.580    280
tt       85     3.78   0.408    0.947  0.815      0.815    289       1.629    289
slow     0      3.42   0.489    1.091  0.976      0.976    304       1.950    305
slow     0      3.78   0.500    1.095  0.999      0.999    312       1.997    312
slow     85     3.42   0.353    0.944  0.704      0.704    282       1.407    283
slow     85     3.78   0.363    0.949  0.726      0.726    291       1.452    292
wcs_bcs  0      3.42   0.639    1.127  1.276      1.276    304       2.549    304
wcs_bcs  85     3.78   0.474    0.978  0.947      0.947    290       1.894    290
bcs_wcs  0      3.42   0.483    1.066  0.965      0.965    301       1.928    302
bcs_wcs  85     3.78   0.357    0.923  0.715      0.714    287       1.429    288
=======  =====  =====  =======  =====  =========  =======  ========  =======  ========

The swing stays between 280 mV and 312 mV. The tail currents fall to 70 %
of nominal at slow, 85 C, 3.42 V, as the architecture expects.

Under trim the tail current and the swing scale with the reference. At tt,
from the same decks:

=====  =====  ======  =========  =======  ========  =======  ========
T (C)  VCC    trim    tail (mA)  x1 (mA)  x1 (mV)   x2 (mA)  x2 (mV)
=====  =====  ======  =========  =======  ========  =======  ========
27     3.60   -20 %   0.801      0.801    240       1.601    241
27     3.60   +20 %   1.193      1.192    358       2.383    358
0      3.42   -20 %   0.904      0.904    249       1.805    249
0      3.42   +20 %   1.295      1.295    356       2.586    356
0      3.78   -20 %   0.929      0.929    256       1.856    256
0      3.78   +20 %   1.321      1.320    363       2.639    364
85     3.42   -20 %   0.595      0.595    211       1.189    211
85     3.42   +20 %   0.986      0.986    349       1.970    349
85     3.78   -20 %   0.619      0.619    219       1.239    220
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
lutra_bias     tt, slow  -20 %  1.467* QH, slow 85 C 3.78 V       0.426* QA, tt 85 C 3.78 V         0.711 QH, tt 85 C 3.78 V          0.464 QD, tt 0 C 3.78 V
lutra_bias     tt, slow  0      1.328 QH, tt 85 C 3.78 V          0.379 QD, slow 0 C 3.42 V         0.576 QH, tt 85 C 3.78 V          0.563 QD, tt 0 C 3.78 V
lutra_bias     tt, slow  +20 %  1.273 QA, slow 0 C 3.42 V         0.427* QD, slow 0 C 3.42 V        0.479 QA, slow 0 C 3.42 V         0.661 QD, tt 0 C 3.78 V
lutra_bias     mixed     -20 %  1.534* QH, bcs_wcs 85 C 3.78 V    0.492* QA, bcs_wcs 85 C 3.78 V    0.797 QH, bcs_wcs 85 C 3.78 V     0.541 QD, wcs_bcs 0 C 3.42 V
lutra_bias     mixed     0      1.392 QH, bcs_wcs 85 C 3.78 V     0.437* QA, bcs_wcs 85 C 3.78 V    0.654 QH, bcs_wcs 85 C 3.78 V     0.639 QD, wcs_bcs 0 C 3.42 V
lutra_bias     mixed     +20 %  1.324 QA, wcs_bcs 0 C 3.42 V      0.470* QD, wcs_bcs 0 C 3.42 V     0.526 QA, wcs_bcs 0 C 3.42 V      0.737 QD, wcs_bcs 0 C 3.42 V
lutra_tail     tt, slow  -20 %  1.356 QT, tt 85 C 3.78 V          0.205 QT, slow 0 C 3.42 V         0.584 QT, tt 85 C 3.78 V          0.464 QT, tt 0 C 3.78 V
lutra_tail     tt, slow  0      1.282 QT, tt 85 C 3.78 V          0.284 QT, slow 0 C 3.42 V         0.499 QT, tt 85 C 3.78 V          0.562 QT, tt 0 C 3.78 V
lutra_tail     tt, slow  +20 %  1.214 QT, tt 85 C 3.78 V          0.360 QT, slow 0 C 3.42 V         0.421 QT, tt 85 C 3.78 V          0.660 QT, tt 0 C 3.78 V
lutra_tail     mixed     -20 %  1.417* QT, bcs_wcs 85 C 3.78 V    0.289 QT, wcs_bcs 0 C 3.42 V      0.661 QT, bcs_wcs 85 C 3.78 V     0.540 QT, wcs_bcs 0 C 3.42 V
lutra_tail     mixed     0      1.337 QT, bcs_wcs 85 C 3.78 V     0.356 QT, wcs_bcs 0 C 3.42 V      0.569 QT, bcs_wcs 85 C 3.78 V     0.638 QT, wcs_bcs 0 C 3.42 V
lutra_tail     mixed     +20 %  1.265 QT, bcs_wcs 85 C 3.78 V     0.421* QT, wcs_bcs 0 C 3.42 V     0.488 QT, bcs_wcs 85 C 3.78 V     0.735 QT, wcs_bcs 0 C 3.42 V
lutra_buf_x1   tt, slow  -20 %  1.355 QT, tt 85 C 3.78 V          0.256 Q1, tt 0 C 3.78 V           0.583 QT, tt 85 C 3.78 V          0.928 Q1, tt 0 C 3.78 V
lutra_buf_x1   tt, slow  0      1.280 QT, tt 85 C 3.78 V          0.312 Q1, slow 0 C 3.78 V         0.497 QT, tt 85 C 3.78 V          1.123 Q1, tt 0 C 3.78 V
lutra_buf_x1   tt, slow  +20 %  1.211 QT, tt 85 C 3.78 V          0.373 Q1, slow 0 C 3.78 V         0.418 QT, tt 85 C 3.78 V          1.319 Q1, tt 0 C 3.78 V
lutra_buf_x1   mixed     -20 %  1.416* QT, bcs_wcs 85 C 3.78 V    0.291 QT, wcs_bcs 0 C 3.42 V      0.660 QT, bcs_wcs 85 C 3.78 V     1.078 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x1   mixed     0      1.335 QT, bcs_wcs 85 C 3.78 V     0.359 QT, wcs_bcs 0 C 3.42 V      0.568 QT, bcs_wcs 85 C 3.78 V     1.273 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x1   mixed     +20 %  1.262 QT, bcs_wcs 85 C 3.78 V     0.425* QT, wcs_bcs 0 C 3.42 V     0.485 QT, bcs_wcs 85 C 3.78 V     1.467 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   tt, slow  -20 %  1.355 QT, tt 85 C 3.78 V          0.256 Q1, tt 0 C 3.78 V           0.583 QT, tt 85 C 3.78 V          0.927 Q1, tt 0 C 3.78 V
lutra_buf_x2   tt, slow  0      1.280 QT, tt 85 C 3.78 V          0.312 Q1, slow 0 C 3.78 V         0.497 QT, tt 85 C 3.78 V          1.122 Q1, tt 0 C 3.78 V
lutra_buf_x2   tt, slow  +20 %  1.211 QT, tt 85 C 3.78 V          0.373 Q1, slow 0 C 3.78 V         0.418 QT, tt 85 C 3.78 V          1.318 Q1, tt 0 C 3.78 V
lutra_buf_x2   mixed     -20 %  1.416* QT, bcs_wcs 85 C 3.78 V    0.291 QT, wcs_bcs 0 C 3.42 V      0.661 QT, bcs_wcs 85 C 3.78 V     1.077 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   mixed     0      1.335 QT, bcs_wcs 85 C 3.78 V     0.358 QT, wcs_bcs 0 C 3.42 V      0.568 QT, bcs_wcs 85 C 3.78 V     1.271 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   mixed     +20 %  1.262 QT, bcs_wcs 85 C 3.78 V     0.424* QT, wcs_bcs 0 C 3.42 V     0.485 QT, bcs_wcs 85 C 3.78 V     1.465 Q1, wcs_bcs 0 C 3.42 V
=============  ========  =====  ================================  ================================  ================================  ================================

At zero trim every device meets every limit at tt and slow. In the buffers
the forward Vbc of Q1 equals the swing, because the inputs are driven at L0,
so it grows with the trim. At the mixed pairings QA of
lutra_bias exceeds the forward-Vbc rule (0.437 V at bcs_wcs, 85 C, 3.78 V), and
QD reaches 0.43 V at wcs_bcs, 0 C, 3.42 V. The two limits pull N1 in opposite
directions, and their sum exceeds the 0.80 V window by about 70 mV at the mixed
pairings, so no value of RN meets both. At tt and slow the sum is 0.76 V. RN
places N1 so that both sit near 0.38 V there. Neither RPU nor the current in
QH moves the sum by more than 11 mV, so a fix needs a change to the reference
topology, which this report does not make. Note that the DC test of the
architecture includes the mixed pairings, so lutra_bias will fail that row as
it stands.

QH's window depends on the base current that the tails draw from VB, because
that current also flows in RCH. With one lutra_buf_x2 on VB, QH's Vbc rises
from 0.35 V to 0.39 V at wcs_bcs, 0 C, 3.42 V. A few more mA of tails will
saturate QH, so RCH must be sized again for the tail load of the demonstrator
before that bench is run.

IREF trim
---------

The table gives the trim range in which every device of the cell meets every
limit, in steps of 5 %, from the same runs as the device limits above.

=============  ================  ===========================
cell           tt and slow       mixed pairings
=============  ================  ===========================
lutra_bias     -5 % to +5 %      none, fails at zero trim
lutra_tail     -20 % to +20 %    -15 % to +10 %
lutra_buf_x1   -20 % to +20 %    -15 % to +10 %
lutra_buf_x2   -20 % to +20 %    -15 % to +10 %
=============  ================  ===========================

With the diode headroom element, lutra_tail and both buffers hold the full
+/-20 % trim at tt and slow over the whole range. The smallest margins are
QT's Vce of 1.356 V at tt, 85 C, 3.78 V, -20 % (``tail.cir``) and Q1's forward
Vbc of 0.373 V at slow, 0 C, 3.78 V, +20 % (``buf_x1.cir`` and ``buf_x2.cir``).

At the mixed pairings the cells hold -15 % to +10 %. At -20 % QT's Vce reaches
1.417 V at bcs_wcs, 85 C, 3.78 V. At +15 % QT's forward Vbc reaches 0.405 V
(``tail.cir``) to 0.409 V (``buf_x1.cir``) at wcs_bcs, 0 C, 3.42 V, and 0.425 V
at +20 %. The two failures need the TC node moved in opposite directions, so
no size of the headroom diodes meets both at +/-20 %.

lutra_bias limits the trim more than the tails do. At tt and slow it holds
only -5 % to +5 %. At -10 % QA's forward Vbc is 0.401 V at tt, 85 C, 3.78 V,
and at +10 % QD's is 0.403 V at slow, 0 C, 3.42 V. Further out QH's Vce also
breaks the limit (1.467 V at slow, 85 C, 3.78 V, -20 %). A tail load on VB
moves these figures by at most 25 mV, and the same trims fail. Until the
reference is changed, the +/-20 % trim that the architecture states holds at
tt and slow for the tail and buffer cells but not for the bias slice that
drives them.

Start-up
--------

Deck ``startup.cir`` ramps VCC from 0 V to 3.6 V in 1 us, with one
lutra_buf_x1 on VB, and runs to 6 us.

=======  =====  ==========  ==========================  ===========================
corner   T (C)  VB at 6 us  overshoot above final (mV)  VB peak to peak, 3 to 6 us
=======  =====  ==========  ==========================  ===========================
tt       0      1.0946 V    0.19                        below 1 uV
tt       85     0.9447 V    0.15                        below 1 uV
slow     0      1.0929 V    0.17                        below 1 uV
slow     85     0.9469 V    0.13                        below 1 uV
=======  =====  ==========  ==========================  ===========================

VB reaches 99 % of its final value 0.69 us to 0.78 us into the ramp, and the
loop neither rings nor oscillates. No cap_cmim is needed on G.

Open items
----------

* lutra_bias fails the forward-Vbc rule at the two mixed pairings (QA, QD),
  and no resistor value fixes both.
* lutra_bias holds the IREF trim only from -5 % to +5 % at tt and slow (QA
  and QD forward Vbc).
* At the mixed pairings the tail and buffer cells hold the trim from -15 % to
  +10 % (QT Vce at 85 C, QT forward Vbc at 0 C).
* RCH must be sized for the tail load of the demonstrator.
* The load widths were set at zero trim. At +20 % the loads of both buffers
  carry up to 1.32 mA per 0.7 um of rsil at tt and slow and 1.47 mA at
  wcs_bcs, 17 % and 31 % more than the 1.125 mA that the width was sized for.
