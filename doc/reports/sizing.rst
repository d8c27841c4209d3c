Sizing of the bias, tail and buffer slices
==========================================

This report gives the device values of lutra_bias, lutra_tail, lutra_buf_x1,
lutra_buf_x2 and lutra_gap, and the ngspice 45 runs that chose them. The
schematics are in ``cells/``. Every figure below comes from the decks in
``benches/sizing/`` with the real lutra_bias as the VB source. You can run
them again from a clean folder with::

    PDK_ROOT=... benches/sizing/run.py --out sizing_runs

The runner writes one run folder per deck, corner, point and logic state,
and ``results.json`` with every node voltage and collector current. It exits
non-zero when ngspice fails or prints nothing.

Corners are named as follows: ``tt`` is hbt_typ with res_typ, ``slow`` is
hbt_wcs with res_wcs, ``wcs_bcs`` and ``bcs_wcs`` are the two mixed pairings
(hbt first). The range points are 0 C and 85 C, each at 3.42 V and 3.78 V.
The mixed pairings were run at 0 C, 3.42 V and at 85 C, 3.78 V.

Device values
-------------

Resistor widths follow 0.6 um of rsil and 1.0 um of rppd per mA of the
largest current that the resistor carries at ``tt`` and ``slow`` over the
range, and never less than those widths. A value longer than 30 um is split
into equal series segments (suffix A, B, ...). Resistances below are the
model values at 27 C, res_typ, contact resistance included.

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

lutra_tail and lutra_buf_x1 (the same tail, RH and RE in both)

=======  ==========================  ==========  =========================================================
device   value                       about       reason
=======  ==========================  ==========  =========================================================
RL1/RL2  rsil 0.7 x 29.6 um            305 ohm   300 mV swing at 0.997 mA and the pair's alpha
Q1/Q2    npn13G2 Nx=1                            1.0 mA per Nx at tt
RH       rsil 6 x (0.7 x 26.35 um)    1.64 kohm  1.61 V at tt, the middle of the simulated interval
QT       npn13G2 Nx=2                            0.5 mA per Nx and the same self-heating as QD, so the mirror tracks over temperature
RE       rppd 2.0 x 1.28 um            201 ohm   RD at twice the width, so contacts and body scale together; 0.998 mA at tt
=======  ==========================  ==========  =========================================================

lutra_buf_x2

=======  ==========================  ==========  =========================================================
device   value                       about       reason
=======  ==========================  ==========  =========================================================
RL1/RL2  rsil 1.4 x 29.25 um           152 ohm   300 mV swing at 1.994 mA
Q1/Q2    npn13G2 Nx=2                            1.0 mA per Nx, the same density as lutra_buf_x1
RH       rsil 6 x (1.4 x 26 um)        813 ohm   1.61 V at tt
QT       npn13G2 Nx=4                            0.5 mA per Nx, as in lutra_tail
RE       rppd 4.0 x 1.28 um            101 ohm   RD at four times the width
=======  ==========================  ==========  =========================================================

lutra_gap holds no devices.

Currents and swing
------------------

Tail currents are collector currents of QT. The swing is the smaller of the
two single-ended swings between the two input states. Decks ``bias.cir``,
``tail.cir``, ``buf_x1.cir`` and ``buf_x2.cir``.

=======  =====  =====  =======  =====  =========  =======  ========  =======  ========
corner   T (C)  VCC    QD (mA)  VB     tail (mA)  x1 (mA)  x1 (mV)   x2 (mA)  x2 (mV)
=======  =====  =====  =======  =====  =========  =======  ========  =======  ========
tt       27     3.60   0.499    1.044  0.998      0.997    299       1.994    300
tt       0      3.42   0.550    1.093  1.101      1.101    303       2.199    303
tt       0      3.78   0.563    1.097  1.125      1.125    310       2.249    310
tt       85     3.42   0.396    0.942  0.790      0.790    280       1.580    280
tt       85     3.78   0.408    0.947  0.814      0.814    288       1.628    289
slow     0      3.42   0.489    1.091  0.978      0.978    305       1.953    305
slow     0      3.78   0.500    1.095  1.000      1.000    312       1.998    312
slow     85     3.42   0.353    0.944  0.704      0.704    282       1.407    283
slow     85     3.78   0.363    0.949  0.726      0.726    291       1.450    291
wcs_bcs  0      3.42   0.639    1.127  1.278      1.278    304       2.553    305
wcs_bcs  85     3.78   0.474    0.978  0.947      0.947    290       1.894    290
bcs_wcs  0      3.42   0.483    1.066  0.966      0.966    302       1.930    302
bcs_wcs  85     3.78   0.357    0.923  0.714      0.714    287       1.427    287
=======  =====  =====  =======  =====  =========  =======  ========  =======  ========

The swing stays between 280 mV and 312 mV. The tail currents fall to 70 %
of nominal at slow, 85 C, 3.42 V, as the architecture expects.

Device limits
-------------

Worst values of every npn13G2 in each cell, over both input states. The
lutra_bias row is taken from ``bias.cir``. Each cell row is taken from its own
deck and leaves out the lutra_bias that drives it.

=============  =================  ===============================  ===============================  ===============================  ===============================
cell           corners            Vce max (V)                      Vbc max (V)                      Vcb max (V)                      Ic/Nx max (mA)
=============  =================  ===============================  ===============================  ===============================  ===============================
lutra_bias     tt, slow           1.328 QH, tt 85 C 3.78 V         0.379 QD, slow 0 C 3.42 V        0.576 QH, tt 85 C 3.78 V         0.563 QD, tt 0 C 3.78 V
lutra_bias     mixed              1.392 QH, bcs_wcs 85 C 3.78 V    0.437 QA, bcs_wcs 85 C 3.78 V    0.654 QH, bcs_wcs 85 C 3.78 V    0.639 QD, wcs_bcs 0 C 3.42 V
lutra_tail     tt, slow           1.245 QT, tt 85 C 3.78 V         0.222 QT, slow 0 C 3.42 V        0.461 QT, tt 85 C 3.78 V         0.563 QT, tt 0 C 3.78 V
lutra_tail     mixed              1.283 QT, bcs_wcs 85 C 3.78 V    0.275 QT, wcs_bcs 0 C 3.42 V     0.515 QT, bcs_wcs 85 C 3.78 V    0.639 QT, wcs_bcs 0 C 3.42 V
lutra_buf_x1   tt, slow           1.243 QT, tt 85 C 3.78 V         0.312 Q1, slow 0 C 3.78 V        0.459 QT, tt 85 C 3.78 V         1.124 Q1, tt 0 C 3.78 V
lutra_buf_x1   mixed              1.281 QT, bcs_wcs 85 C 3.78 V    0.304 Q1, wcs_bcs 0 C 3.42 V     0.513 QT, bcs_wcs 85 C 3.78 V    1.275 Q1, wcs_bcs 0 C 3.42 V
lutra_buf_x2   tt, slow           1.242 QT, tt 85 C 3.78 V         0.312 Q1, slow 0 C 3.78 V        0.459 QT, tt 85 C 3.78 V         1.123 Q1, tt 0 C 3.78 V
lutra_buf_x2   mixed              1.281 QT, bcs_wcs 85 C 3.78 V    0.305 Q1, wcs_bcs 0 C 3.42 V     0.513 QT, bcs_wcs 85 C 3.78 V    1.274 Q1, wcs_bcs 0 C 3.42 V
=============  =================  ===============================  ===============================  ===============================  ===============================

Every device meets every limit at tt and slow. At the mixed pairings QA of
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

Headroom drop
-------------

The headroom drop was recomputed from the simulated pair emitter node, tail
emitter and VB at every point. The lower end holds the tail's Vce to 1.40 V
and the upper end holds its Vbc to +0.40 V. Both are stated as the drop at tt,
since the drop scales with the tail current.

=================  ==========================  ==========================  ==========
corners            lower end (V)               upper end (V)               middle (V)
=================  ==========================  ==========================  ==========
tt, slow           1.45 (tt, 85 C, 3.78 V)     1.78 (slow, 0 C, 3.42 V)    1.62
with mixed pairs   1.49 (bcs_wcs, 85 C)        1.73 (wcs_bcs, 0 C)         1.61
=================  ==========================  ==========================  ==========

The interval is wider than the 1.47 V to 1.67 V of the architecture and its
middle lies 50 mV higher, so 1.56 V is not the middle. The cells use 1.61 V at
tt (1.636 kohm at 0.998 mA, 813 ohm at 1.994 mA), which leaves 0.12 V to 0.17 V
on each side at tt and slow.

Start-up
--------

Deck ``startup.cir`` ramps VCC from 0 V to 3.6 V in 1 us, with one
lutra_buf_x1 on VB, and runs to 6 us.

=======  =====  ==========  ==========================  ===========================
corner   T (C)  VB at 6 us  overshoot above final (mV)  VB peak to peak, 3 to 6 us
=======  =====  ==========  ==========================  ===========================
tt       0      1.0946 V    0.2                         below 1 uV
tt       85     0.9447 V    0.2                         below 1 uV
slow     0      1.0929 V    0.2                         below 1 uV
slow     85     0.9469 V    0.2                         below 1 uV
=======  =====  ==========  ==========================  ===========================

VB reaches 99 % of its final value 0.67 us to 0.77 us into the ramp, and the
loop neither rings nor oscillates. No cap_cmim is needed on G.

IREF trim
---------

A current of 20 % of the 0.5 mA reference (0.1 mA) was injected into IREF for
+20 % and drawn out of it for -20 %, with lutra_buf_x1 on VB (study
``trim_x1`` of ``buf_x1.cir``).

=======  ==============  ======  =========  ==========  ===========
corner   point           trim    tail (mA)  QT Vce (V)  QT Vbc (V)
=======  ==============  ======  =========  ==========  ===========
tt       85 C, 3.78 V    -20 %   0.624      1.658       -0.887
slow     85 C, 3.78 V    -20 %   0.535      1.695       -0.918
bcs_wcs  85 C, 3.78 V    -20 %   0.524      1.748       -0.993
tt       0 C, 3.42 V     +20 %   1.289      0.338       +0.542
slow     0 C, 3.42 V     +20 %   1.166      0.284       +0.604
wcs_bcs  0 C, 3.42 V     +20 %   1.466      0.326       +0.574
=======  ==============  ======  =========  ==========  ===========

The +/-20 % trim fails. The tail's Vce reaches 1.66 V to 1.75 V against
1.40 V, and its Vbc reaches +0.54 V to +0.60 V against +0.40 V, which confirms
the review figures (1.61 V, +0.58 V). The cause is the rsil headroom drop,
which follows the tail current and moves by 0.32 V for 20 % of trim, against
a margin of about 0.15 V on each side.

With the present cells the trim holds about -7 % to +9 % at tt and slow. At
85 C, 3.78 V the tail's Vce is 1.34 V at -5 % and 1.45 V at -10 %. At 0 C,
3.42 V its Vbc is +0.32 V at +5 % and +0.42 V at +10 % (slow). With the mixed
pairings the range shrinks to -5 % to +8 %.

A headroom element whose drop does not follow the current fixes this. Two
diode-connected npn13G2 of Nx=4 in series, in place of RH, drop 2 Vbe at
0.25 mA per Nx, about 1.74 V at tt, and move only 10 mV for 20 % of trim. Deck
``buf_x1_diode.cir`` (subcircuit in ``headroom_alt.spice``) gives:

=======  ==============  ======  ==========  ===========
corner   point           trim    QT Vce (V)  QT Vbc (V)
=======  ==============  ======  ==========  ===========
tt       85 C, 3.78 V    -20 %   1.355       -0.583
slow     85 C, 3.78 V    -20 %   1.348       -0.570
bcs_wcs  85 C, 3.78 V    -20 %   1.416       -0.660
tt       0 C, 3.42 V     +20 %   0.542       +0.337
slow     0 C, 3.42 V     +20 %   0.524       +0.363
wcs_bcs  0 C, 3.42 V     +20 %   0.474       +0.425
=======  ==============  ======  ==========  ===========

The diode stack holds +/-20 % at tt and slow, and about +/-15 % with the
mixed pairings. The diode stack changes the
topology of lutra_tail and both buffers, so it is left for the lead engineer
to decide. The cells here keep RH.

Open items
----------

* lutra_bias fails the forward-Vbc rule at the two mixed pairings (QA, QD),
  and no resistor value fixes both.
* RCH must be sized for the tail load of the demonstrator.
* The IREF trim is limited to about -7 % to +9 % until the headroom element
  is changed.
* At the mixed pairings the loads and RH of both buffers carry up to 13 %
  more current than their widths were sized for (1.28 mA in a 0.7 um rsil).
