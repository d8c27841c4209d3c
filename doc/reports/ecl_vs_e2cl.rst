ECL against E2CL dividers
=========================

lutra_div2_ecl and lutra_div2_e2cl are static divide-by-2 circuits, each a
master and a slave latch with the slave's outputs fed back crossed to the
master. The master is transparent while CLK is high and the slave while CLK is
low, so Q toggles once per clock period. lutra_div2_ecl is built from two ECL
latches of 1.5 mA and takes CLK at L1. lutra_div2_e2cl is built from two E2CL
latches, each with its four internal 1.0 mA emitter followers, and takes CLK at
L2, 11 mA in all. In the kit the clock of either divider comes from an emitter
follower slice and is never amplified, so the amplitude at the divider is the
amplitude at the kit's input.

The table "Extracted dividers" comes from the sign-off benches on the extracted
dividers. Every other figure in this report is made on the schematics by one
run of ``make sweep`` at commit 159700c, which calls::

    .venv/bin/python benches/sweep/plot.py --out build/sweep --png doc/reports/ecl_vs_e2cl_sensitivity.png

It took 13 minutes of wall time on three workers (34 CPU-minutes).

Bench
-----

The figures come from the sign-off benches sweep_div2_ecl and sweep_div2_e2cl,
run by ``signoff sim --schematic`` at the corners tt (3.6 V, 27 C) and slow
(3.42 V, 85 C). Until the dividers are cells of the sign-off configuration,
``make sweep`` runs them from a configuration that includes it and lists the
two dividers, so that signoff supplies their schematics.

=======================  ==========================================================
item                     value
=======================  ==========================================================
clock                    sine on CLK and CLK_N in antiphase, centred 150 mV below
                         the high level (VCC - vbe_ef for ECL, VCC - 2 vbe_ef for
                         E2CL), amplitude given differential peak to peak
bias                     the schematic of lutra_bias on VB, IREF open
load                     10 fF on Q and on Q_N, no wiring on the inner nets
start                    Q at VCC and Q_N 300 mV below, so that the balanced
                         operating point is left at once
each point               8 settling and 16 counted input periods, 100 time steps
                         per input period
output edge              Q - Q_N rising from below -100 mV to above +100 mV, timed
                         at its zero crossing
divides                  exactly 8 rising edges in the counted periods, each within
                         0.1 output period of a strict half-rate grid
fmax sweep               400 mVppd at 2, 5, 10 to 80 in steps of 5, 90, 100, 110
                         and 120 GHz
sensitivity search       20 GHz at 10 to 100 mVppd in steps of 10, 125, 150, 200,
                         300 and 400 mVppd
self-oscillation         both clock inputs at the middle level for 2 ns, frequency
                         from the rising edges after 0.5 ns
=======================  ==========================================================

fmax is the top of the unbroken run of dividing rates that holds 20 GHz, and
the sensitivity is the least amplitude from which every larger one divides.
The supply current is the mean current in the divider's own VCC lead over the
counted periods at 20 GHz and 400 mVppd, and the power is that current times
VCC, without lutra_bias.

Results
-------

=============================  ======  ========  =======  =========  ===============
figure                         ECL tt  ECL slow  E2CL tt  E2CL slow  row
=============================  ======  ========  =======  =========  ===============
divides (2 GHz to fmax row)    0       0         0        0          1
fmax (GHz)                     90      60        80       55         30 ECL, 40 E2CL
self-oscillation (GHz)         28.61   19.73     25.47    17.16      reported
sensitivity at 20 GHz (mVppd)  90      90        90       80         300 at most
supply current (mA)            2.986   2.107     11.003   8.944
power (mW)                     10.75   7.21      39.61    30.59
fmax per power (GHz/mW)        8.37    8.33      2.02     1.80
=============================  ======  ========  =======  =========  ===============

On the schematics both dividers meet their fmax and sensitivity rows at both
corners, and the ECL divider meets its fmax goal of 80 GHz at tt, while the
E2CL divider misses its goal of 100 GHz. The E2CL divider is the slower of the
two. It reaches about 10 % less fmax and self-oscillation frequency than the
ECL divider while it draws 3.7 times the current, so it gives about a quarter
of the ECL divider's fmax per milliwatt. The slow corner costs both dividers about a third of
their fmax, which follows the tail currents at 71 % of nominal there.

Both dividers miss the divides row, and only at 2 GHz. At that rate a 400 mVppd
sine takes about 40 ps to pass from -50 mV to +50 mV, more than one
self-oscillation period (35 ps for ECL at tt), and while both latches are
partly transparent the loop of the two latches starts to toggle. Q - Q_N then
shows runt pulses at the clock crossings where it should stand still, up to
about 480 mV deep (ECL, tt), and a following stage would count them. The
points from 5 GHz up divide at both corners. The same ECL point at tt, run
again from signoff's deck with a time step of 0.2 ps in place of 5 ps, gave
the same edges within 1.5 ps. The curves below show that 2 GHz
needs 406 mVppd to 570 mVppd, so the dividers need a larger or steeper clock at
low rates than the 400 mVppd that the sweep applies.

Extracted dividers
------------------

The same benches ran on the netlists that ``signoff extract`` writes from the
drawn dividers, in ``signoff run signoff/lutra.toml --only spec`` on commit
880cec2 (the figures are those of its post logs, with 10 fF on each output as
above and the extracted lutra_bias on VB).

=============================  ======  ========  =======  =========  ===============
figure                         ECL tt  ECL slow  E2CL tt  E2CL slow  row
=============================  ======  ========  =======  =========  ===============
divides (2 GHz to fmax row)    1       1         1        0          1
fmax (GHz)                     60      40        50       35         30 ECL, 40 E2CL
self-oscillation (GHz)         19.04   13.43     15.23    10.57      reported
sensitivity at 20 GHz (mVppd)  70      50        60       20         300 at most
supply current (mA)            2.988   2.108     11.005   8.944
power (mW)                     10.76   7.21      39.62    30.59
fmax per power (GHz/mW)        5.58    5.55      1.26     1.14
=============================  ======  ========  =======  =========  ===============

The wiring of the drawn dividers costs about a third of the schematic fmax and
self-oscillation frequency. The ECL divider meets its rows at both corners.
The E2CL divider divides up to 35 GHz at slow and misses its 40 GHz row there,
and so its divides row too, while its nets between the two cores carry 14 fF
to 21 fF and its clock nets about 18 fF of effective wiring against budgets of
8.5 fF and 14 fF (report "Wiring capacitance and ring delay", section "Divider
signal nets"). On the extracted dividers the 2 GHz point divides at both
corners, but the extracted dividers show them too, below 2 GHz, and at 2 GHz
at the fast corner at 0 C.
The sensitivity curves below are not yet run on the extracted dividers.

Sensitivity curves
------------------

At each rate a search finds the least amplitude that divides, from 1 mVppd to
800 mVppd (400 mV on each clock pin, the largest clock of the datasheets), by
halving the ratio of its bounds 8 times, which resolves 2.6 %. Each step is one
point of the bench's deck, with the same settling, count and decision. A rate
where 800 mVppd does not divide is left out of the plot.

.. figure:: ecl_vs_e2cl_sensitivity.png

   Least input amplitude against input frequency on the schematics, tt on the
   left and slow on the right. The dotted lines mark twice each divider's
   self-oscillation frequency and the dashed line the 400 mVppd of the fmax
   sweep. The PNG is generated by ``make sweep`` and is not edited.

=====  ========  =========  =========  ==========
GHz    ECL tt    ECL slow   E2CL tt    E2CL slow
=====  ========  =========  =========  ==========
2      500.0     405.7      569.7      450.4
3      329.2     274.2      375.2      304.4
4      253.6     211.2      288.9      234.5
5      205.8     167.0      234.5      185.4
7      150.4     110.0      171.4      154.4
10     96.5      89.2       128.6      128.6
15     96.5      101.7      101.7      104.4
20     84.7      82.5       89.2       80.4
25     74.3      63.5       78.3       54.3
30     65.2      43.0       65.2       24.8
35     54.3      20.7       50.2       3.6
40     44.1      1.0        35.8       37.7
45     32.2      29.8       21.2       80.4
50     19.1      63.5       2.1        139.1
55     4.8       107.1      13.3       240.7
60     6.2       185.4      34.9       none
70     41.8      none       84.7       none
80     86.9      none       167.0      none
90     154.4     none       none       none
100    none      none       none       none
=====  ========  =========  =========  ==========

Amplitudes are in mVppd, and "none" marks a rate that 800 mVppd does not
divide. 1.0 mVppd is the floor of the search.

Self-oscillation against the curves
-----------------------------------

A static divider locks most easily when the input runs at twice its
self-oscillation frequency, so the rate of least amplitude is a second
measure of the self-oscillation. Where neighbouring rates share the least
amplitude, the middle of their band is taken. The run fails when the two
measures differ by more than a factor of 1.25, which a mistake of a factor of
2 in either would break.

=======  ======  ==========================  =============================  =====
divider  corner  2 x self-oscillation (GHz)  rate of least amplitude (GHz)  ratio
=======  ======  ==========================  =============================  =====
ECL      tt      57.23                       55                             0.961
ECL      slow    39.45                       40                             1.014
E2CL     tt      50.94                       50                             0.982
E2CL     slow    34.33                       35                             1.020
=======  ======  ==========================  =============================  =====

The two measures agree within the 5 GHz spacing of the curve at every divider
and corner.

Length of the counted window
----------------------------

A divider close to losing lock can slip a cycle rarely, so 16 counted periods
could pass a point that a longer run fails. The run therefore repeats the
bench's verdicts on either side of each sensitivity and each fmax with 64
counted periods. All 16 verdicts agree: at 20 GHz the sensitivity amplitude
divides and the next lower one fails, and at 400 mVppd fmax divides and the
next rate fails, for both dividers at both corners.

Limits of these figures
-----------------------

The schematics carry no wiring, so the extracted dividers will be slower, and
their figures replace these when the layouts are drawn. The clock is an ideal
sine at the divider's level. The demonstrator clocks lutra_div2_e2cl through
lutra_ef2, which keeps 250 mV of single-ended swing only up to 35 GHz at slow
(lutra_ef2 datasheet), so whether the follower or the divider limits the
clock path at 40 GHz is still open. The divider alone divides up to 55 GHz at
slow with 400 mVppd.
