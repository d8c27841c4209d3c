Design review
=============

The findings R1 to R10 come from the document "Design review of the
architecture", which examined the plan before any layout was drawn, and R11 to
R15 from its section "Review of the signal core", made after the first slices
were measured. Each one is kept here with the fix that "lutra-slice architecture" now carries and with
the test or run that covers it. Where that part of the project is not built yet, the covering item stands
in signoff/pending under the key given, and a run prints it until the part
lands. No release is cut while any of these rows remain.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - IREF used to sweep a ring's tail current drives the tail out of its
       window (Vce 1.82 V at half current, saturation at 1.5 times), so the
       delay table would stop near 1.3 mA.
     - high
     - Four ring variants at 0.5, 1.0, 1.75 and 2.5 mA per stage, each
       holding 300 mV with its own headroom. IREF is a +/- 20 % trim only.
     - dcop rows of every ring variant at both ends of the trim, and the ring
       benches. Pending as the ``lutra:spec:ring_*`` rows,
       ``todo:lutra_ring_050`` and the rows of the other ring variants.
   * - R2
     - A doubled bias resistor ratio gives 395 mV to 459 mV of swing in
       lutra_buf_x1, which a minimum-only swing row lets through.
     - high
     - Every swing row has a maximum (360 mV) as well as a minimum (250 mV).
       The fault is planted in the direction that doubles the current.
     - The faults ``bias_ratio_doubled_buf_x1`` and
       ``bias_ratio_doubled_buf_x2`` of signoff/lutra.toml, whose patch draws
       RD of lutra_bias 2.83 um long (twice its resistance) in the generator
       and the schematic. The swing benches then give 459 mV to 522 mV at
       every point, and each fault fails its swing_max row.
   * - R3
     - A next-release cell listed under a signoff key has nothing failing
       under it, and signoff turns the row into a failure on every run.
     - high
     - Next-release cells stand as rows of the project's own (``next:CELL``),
       which signoff prints but does not judge.
     - The signoff run on every landing. The ``next:CELL`` rows are the
       project's own.
   * - R4
     - signoff drives VB as a logic input. With VB at 0 V every tail is off
       and the logic check fails on every slice with a tail.
     - high
     - ``bias = {VB = "open"}`` in the library section, lutra_bias as the
       fixture, and VB with only a direction in Liberty.
     - ``bias = {VB = "open"}`` is set in signoff/lutra.toml, with
       lutra_bias as the fixture, and the Liberty files give VB only a
       direction. The logic check passes for lutra_buf_x1 and lutra_buf_x2
       at tt and slow.
   * - R5
     - lutra_ch_buf at 8 mA cannot give 600 mVppd into 100 ohm differential,
       the tails run at 71 % of nominal at the slow corner, and a 12 mA
       output net does not fit the 0.80 um template wire.
     - high
     - Its own swing of 400 mVppd into 100 ohm at the slow corner, on-chip
       50 ohm back-termination, an 11 mA output stage at Nx = 4, the wide-pair
       track class and TopMetal1 straps. The layout checker compares every
       net's DC current with JMAX.
     - ch bench rows, and ``make check-layout`` with its current-density
       tests. Device access, wires and via arrays are sized from each
       terminal's current and the kit's JMAX, and the checker finds every
       slice within it. The widest wire on the 1.44 um pitch is 1.20 um, so
       2.4 mA stays the limit of a pair track. lutra_ch_buf is pending as
       ``todo:lutra_ch_buf``.
   * - R6
     - In the demonstrator row a ring beside lutra_ch_buf's output lane joins
       OUT to the ring's feedback net. No abutment outside the demonstrator
       is checked, because signoff judges abutment only for row cells.
     - high
     - A fixed row order with lutra_ch_buf at the end, lutra_gap between
       chains, the abutted arrays listed as cells, and an edge band that keeps
       all but template metal away from the side edges.
     - drc and lvs of the array cells (``lutra_*_array``) in
       signoff/lutra.toml, the array benches that hold every slice of each
       extracted array to a lone slice at DC, and the edge band in
       ``make check-layout`` with its tests, which every slice meets.
   * - R7
     - On a 2-core machine the 34-minute estimate for 8 cores becomes 64 to
       124 minutes, against the 60 minutes allowed.
     - high
     - A budget of at most 100 CPU-minutes after installs, every step
       parallel over nproc, and a measured wall time in each closing note,
       on this machine and with taskset on two cores.
     - The wall time of each step, printed by .ci/run and quoted in each
       closing note.
   * - R8
     - At 0 C and 3.42 V the E2CL tail reaches Vbc +0.396 V at the slow
       corner and +0.41 V to +0.42 V at hbt wcs with res bcs, against the
       0.40 V rule, and the DC test never ran the mixed pairing.
     - medium
     - E2CL clock pair and tail at 0.75 mA per Nx (Nx = 2), a headroom table
       with the degeneration's temperature and rsil-corner dependence, and
       the mixed pairings in the DC test.
     - dcop rows of lutra_latch_e2cl and lutra_div2_e2cl. Pending as
       ``todo:lutra_latch_e2cl``.
   * - R9
     - Delays taken at the differential crossing miss an emitter follower's
       falling pin by 2.7 ps to 3.2 ps at 50 fF, outside signoff's 5 % or
       2 ps.
     - medium
     - Each output pin is characterised single-ended at 50 % of its own
       swing, with its own rise and fall tables. The crossing is only
       reported.
     - lutra/characterise measures every output of lutra_buf_x1,
       lutra_buf_x2, lutra_ef1 and lutra_ef2 this way, and the arcs check
       agrees with every delay and slew table of the four cells at both
       corners.
   * - R10
     - A 450 um demonstrator fed from one end drops 47 mV to 57 mV of VEE at
       the far slices, which costs about 19 % of tail current there.
     - medium
     - A 10 mV budget from the bias slice to any tail, and TopMetal1 straps
       on a TopMetal2 bus. A DC bench on the demonstrator reports every tail
       current with rail resistance.
     - demo_dc bench row. Pending as ``todo:lutra_demo``.

Findings of the signal-core review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R11
     - At the mixed pairings the CML tail reaches Vbc +0.425 V at +20 % of
       IREF trim and Vce 1.416 V at -20 %, and an rsil headroom resistor in
       the ECL latch moves 0.14 V with the trim against 0.09 V of margin.
     - high
     - The +/-20 % trim is run at both ends in every dcop bench, a stack that
       holds less stands in the open list with its range, and the ECL latch
       takes a Vbe-referenced headroom element.
     - The dcop benches run every trim at -20 %, 0 and +20 %. On the
       extracted netlists lutra_tail, lutra_buf_x1 and lutra_buf_x2 hold
       -15 % to +10 % at the mixed pairings (QT Vce 1.417 V at -20 %,
       forward Vbc +0.425 V at +20 %). Pending as
       ``todo:case:iref_trim_mixed`` and the ``lutra:spec:*_vce`` and
       ``lutra:spec:*_vbc_forward`` rows.
   * - R12
     - The placement objective alone mirrors a buffer's pair, so dropping the
       symmetry constraint leaves lutra_buf_x1 unchanged and the planted
       fault can't be seen there.
     - high
     - The fault test first shows that the patched layout differs, in a cell
       where the constraint binds, and the fault is a listed miss until then.
     - With the slot floorplan the two halves of a pair abut with mirrored
       orientations, so they are mirror images about their shared edge
       whatever the constraint does, and the fault was a listed miss while
       the checker compared only the halves. Dropping the constraint from
       lutra/place.py now leaves the loads of lutra_buf_x1 0.0025 um off
       the axis of their pair, which ``make check-layout`` reports as a
       symmetry finding (tolerance 0.001 um, one grid step moves an axis by
       0.0025 um). The ``[[fault]]`` mirror_symmetry_dropped of
       signoff/lutra.toml runs it. In the latches, where the constraint
       binds, the patched layouts leave the loads' axis 5.09 um
       (lutra_latch_ecl) and 11.22 um (lutra_latch_e2cl) off the clock
       pair's, and the checker reports both (tests/test_latch_slices.py).
       The dividers take each stack from the lone latch's placement, so the
       fault moves them too, and the checker reports symmetry on both
       (tests/test_div2_slices.py).
   * - R13
     - With 6 fF of wiring per node the ring runs at 1.34 to 1.52 times the
       schematic ring, depending on how much of the wiring is P-to-N
       coupling.
     - medium
     - A budget of 8.5 fF effective (to ground plus twice P-to-N) per output
       node, with the ring ratio of 1.5 as the gate.
     - The spec rows ``ring_buf_ratio`` and ``buf_x1_output_load`` of
       signoff/lutra.toml, measured at tt by the bench ``ring_buf``, and the
       report "Wiring capacitance and ring delay" (``make wiring``). With
       wires sized by current lutra_buf_x1 holds 6.75 fF and the ring 1.48,
       but lutra_buf_x2's output takes 9.98 fF, pending as
       ``todo:speed:buf_x2_output_load``.
   * - R14
     - A capacitance objective over free two-dimensional placement is
       unlikely to be proved OPTIMAL for a 30-device divider, and anything
       short of OPTIMAL fails the build.
     - high
     - A slot floorplan, in which the solver orders stack columns and sets
       their x in one dimension, and a divider that reuses one solved latch
       core twice.
     - lutra/place.py places every slice on slots, and every solver run
       ends OPTIMAL. The dividers place the latch core twice through
       ``latch.core`` and keep, within each stack, the placement of the lone
       latch, so the solver only orders the stacks. Placed freely, the two
       ECL cores were not proved in 20 deterministic units (FEASIBLE), and
       the six E2CL stacks were not either when each kept its lone
       placement but could stand anywhere. Packed from the left, both
       dividers place OPTIMAL in under 0.1 deterministic units
       (lutra_div2_e2cl, 52 devices: 0.024 and 0.007 for the two passes) and
       route OPTIMAL, by the solver's own statistics in one build of both.
   * - R15
     - With thirty lutra_tail on VB, QA of lutra_bias saturates, QH reaches
       Vce 2.87 V and forward Vbc +0.91 V, and a tail current moves by up to
       127 % between one and thirty tails.
     - high
     - lutra_bias drives up to 30 mA of tails with every device inside its
       limits at every point and trim, and each tail within 5 % of its
       single-tail value.
     - The reworked lutra_bias (rows R16 to R20 below). The dcop_bias and
       bias benches load VB with thirty lutra_tail, each fed through a diode
       as under a pair: on the extracted slice every device holds its limits
       (worst Vce 1.121 V and forward Vbc +0.161 V on QH) at every point and
       trim at both corners, and it starts from a supply ramp at every
       corner and range point. The tail error between one and thirty tails is
       at most 0.19 % in the sizing study.

Review of the bias rework
-------------------------

R15 led to a new lutra_bias (report "Sizing of the bias, tail and buffer
slices", section "The bias slice"). It was reviewed once by working start-up,
the trim ends, the mixed pairings, one and thirty tails and the supply ramp
through the new schematic, with the sizing study at commit 23fd225. Every
device of lutra_bias holds every limit at every point and trim with one and
thirty tails, and each tail stays within 0.2 % of its single-tail current. The
rows below are the failing cases that the review found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R16
     - The first rework took RPU from the rail VR. Its reference then fell
       with Vbe at 85 C, and at bcs_wcs, 85 C, 3.78 V lutra_tail carried
       0.693 mA against 0.722 mA, so QT reached Vce 1.405 V at -15 % of trim
       and lutra_tail held only -10 % to +10 % at the mixed pairings, against
       -15 % to +10 % before.
     - medium
     - RPU runs from VCC as before, and RN, RREF and RCH were sized again.
       lutra_tail and both buffers hold -15 % to +10 % at the mixed pairings
       again.
     - Runs ``rail_1``, ``rail_30``, ``load_1`` and ``load_30`` of the
       sizing study and their table "Tails under each circuit".
   * - R17
     - While VCC ramps, QD's collector follows VR before VB reaches one Vbe,
       and QA's Vce grows while the loop takes over. QD reaches Vce 1.46 V at
       VCC 1.61 V with about 7 uA, and QA 1.59 V at VCC 2.5 V to 2.7 V, above
       the 1.40 V DC limit while the supply ramps. The former circuit
       reached 1.99 V on QD and 1.76 V on QA.
     - low
     - None in the circuit. The DC limits hold at every operating point, and
       no ramp peak reaches the 1.6 V target BVCEO. The start-up study
       reports the peak of every device with one and thirty tails.
     - Runs ``startup_*`` of the sizing study, table of ramp peaks.
   * - R18
     - ngspice misses an operating point at isolated points with either
       bias: 4 of 4,000 seeded points with the new lutra_bias, 5 with the
       former. With the lutra_bias of commit 9e4ff29 as fixture, lutra.dcop
       missed lutra_buf_x1 at hbt bcs, res wcs, 85 C, 3.78 V, +20 % on the
       schematics. A sign-off bench that lands on such a point fails, and
       lutra.dcop retries nothing.
     - high
     - The sizing runner retries a missed point with itl1=1000, then with a
       1 Gohm shunt on every node, and lists every retry. lutra.dcop needs the
       same retry before the extracted lutra_bias becomes the fixture.
     - Runs ``newton`` and ``newton_before`` of the sizing study, and
       lutra.dcop, which tries a missed operating point again with
       itl1=1000 and then with a 1 Gohm shunt on every node, names each
       such run, and fails when all three miss (tests/test_dcop.py).
   * - R19
     - The fault patch ``bias_ratio_doubled.patch`` carries the former
       schematic as context, so it no longer applies to cells/lutra_bias.spice
       and the faults ``bias_ratio_doubled_buf_x1`` and
       ``bias_ratio_doubled_buf_x2`` can't be planted. RD itself is
       unchanged (rppd 1.0 x 1.28 um).
     - high
     - Remake the patch when lutra/slices/bias.py draws the new circuit.
     - The two faults of signoff/lutra.toml, with the patch made again on
       the new generator and schematic.
   * - R20
     - lutra/slices/bias.py still draws the former circuit, so lvs of
       lutra_bias and lutra_bias_array fails against the new schematic, and
       the dcop_bias rows run on the former extracted slice.
     - high
     - Draw the parts, nets and columns of the table "What the generator
       needs" in the sizing report.
     - lvs of lutra_bias and lutra_bias_array and the dcop_bias rows in
       signoff, which pass on the new slice (91.20 um wide, 13 devices,
       placed and routed OPTIMAL), and ``make check-layout``, clean on it.

Review of the E2CL clock kick
-----------------------------

The first characterisation of lutra_latch_e2cl found no hold time at slow,
because the falling clock alone lifted the low output by about half its
swing (report "Sizing of the ECL and E2CL latches", section "Clock kick").
The fix, an rppd bridge RK between the emitters of the data and storage
pairs, was reviewed once by running the kick study on the schematics and the
extracted latches at tt and slow with 2, 5 and 10 ps clock edges, two other
lengths of RK, the ECL latch with and without the same bridge, and the dcop,
swing, drc and lvs checks of signoff on the redrawn slice (commit 95fd2b0).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R21
     - In lutra_latch_e2cl the emitters of the storage pair sit about 0.33 V
       above their on level while the clock holds it off, and the clock
       pair discharges them through the low output's load when it switches.
       With the dip of SC, the low output rose by 44 % to 48 % of its swing
       (extracted, 2 fF) and up to 51 % on the schematic, so no hold time met
       the hold check at slow.
     - high
     - RK, three rppd strips of 0.5 x 3.0 um in series between SD and SS,
       keeps 30 uA to 40 uA in the pair that is off. The kick falls to 20 %
       to 33 % extracted. Swing, supply current and slice width (65.28 um)
       are unchanged.
     - Study ``kick`` of the latch sizing study, and the hold tables of
       lutra_latch_e2cl in Liberty with signoff's arcs check of them.
   * - R22
     - With RK, the data pair carries RK's current in hold and steers it
       with D, so the held swing drops when D moves: 286.8 mV at tt and
       252.6 mV at slow against 299.7 mV and 269.0 mV.
     - low
     - RK was sized so that the held swing stays at 250 mV or more at slow.
       The datasheet gives the held swing.
     - Study ``kick``, column "held swing".
   * - R23
     - The ECL latch kicks its low output by 32 % to 40 % of its swing
       (extracted, 2 fF), mostly through SC, and the same bridge lowers that
       by at most 4 % of the swing.
     - low
     - None in the circuit.
     - The hold tables of lutra_latch_ecl in Liberty with signoff's arcs
       check of them at both corners.
   * - R24
     - RK joins SD and SS, so the device that the clock holds off keeps a
       small current and its reverse Vbc changes.
     - low
     - None. The dcop rows of lutra_latch_e2cl hold on the redrawn slice:
       Vce 1.2919 V, forward Vbc +0.3716 V, reverse Vbc -0.7379 V and
       2.19 mA per Nx (signoff run on commit 95fd2b0, the same worst Vce and
       forward Vbc as before RK).
     - dcop_latch_e2cl and swing_latch_e2cl.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - case
     - status
     - pending key
   * - IREF trim of +/- 20 % and the CML tail
     - Held for the plan: with an rsil headroom resistor the tail of
       lutra_buf_x1 reached Vce 1.66 V (tt, 85 C, 3.78 V, -20 %) and Vbc
       +0.60 V (slow, 0 C, 3.42 V, +20 %). Fixed at tt and slow by two
       diode-connected npn13G2 in place of the resistor in lutra_tail,
       lutra_buf_x1 and lutra_buf_x2 (worst Vce 1.356 V, Vbc +0.367 V over
       +/- 20 %, sizing study at commit e9f28ac). Still open at the mixed
       pairings (-15 % to +10 %) and in lutra_bias itself (-10 % to +5 % at
       tt and slow, and not at zero trim at the mixed pairings). The figures
       are in the section "IREF trim" of the report "Sizing of the bias,
       tail and buffer slices".
     - ``todo:case:iref_trim_mixed``, ``todo:case:bias_trim``
   * - Fixed vbe_ef at the range points
     - Open. The latch and divider dcop and swing benches take CLK from
       vbe_ef. Through lutra_ef1 and lutra_ef2 both break forward Vbc at
       +20 % of trim at hbt wcs with res bcs, 0 C, 3.42 V.
     - ``todo:case:vbe_ef_range``
   * - Forward Vbc of the output buffer with an AC-coupled load
     - Not built yet. It comes with lutra_ch_buf.
     - ``todo:case:ch_buf_ac_load``
