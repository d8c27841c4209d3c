Slice template
==============

Every lutra-slice cell is drawn on one template, so that any slice can be
placed beside any other and connect by abutment. The template fixes the
outline, the rails, the tail-bias line, the substrate ring, the tracks and the
lanes. The generators read these numbers from ``lutra/template.py``, and the
values below are the ones it holds. All lengths
are in um, and heights are measured from the bottom edge of the slice.

Outline and grid
----------------

You draw on a 0.005 um grid. Slice origins and widths sit on a 0.48 um grid,
and the width of a slice is a multiple of 0.96 um, chosen per cell. Every slice is 50.40 um high.

Floorplan
---------

A slice is built in horizontal bands. The rails and the VB track run along
the bottom and top edges, and every device stands in the device zone between
the VB track and the ring's top segment.

.. list-table::
   :header-rows: 1

   * - height
     - contents
   * - 0 to 3.84
     - VEE rail, with the ring's bottom segment (0 to 0.96) under it
   * - 5.28 to 6.24
     - VB track on Metal3 (centre 5.76)
   * - 6.24 to 45.12
     - device zone
   * - 45.12 to 46.08
     - ring's top segment
   * - 46.56 to 50.40
     - VCC rail

Inside the device zone every slice is drawn around its signal core. Each
stack of the circuit is a column (a slot), with its rows in circuit order
from the bottom up: the tail and its degeneration, the headroom devices, the
pair, and the loads. The two halves of a pair stand side by side and abut,
mirrored about the pair's own centre line, which is also the centre line of
its slot, so only their shared emitter wiring lies between them. Each load is
folded into series strips and stands centred over its own transistor, no
wider than it. The slice generator names the rows and the parts in them, and
the placement solver orders the slots across the slice and sets every part's
x. Its objective is the estimated capacitance of every net, weighted by class
(signal nets 100, common-emitter nodes 10, bias and supply nets 1), and after
that the slice width.

A divider places the latch core twice, as the master and the slave. Each of
its stacks keeps the x of its parts from the placement of the lone latch, so
the solver only orders the stacks. They are packed from the left, and the order
of every two stacks is its only choice, which it proves OPTIMAL in well under
a deterministic second where a free placement of both cores is not proved in
20.

Rows stand on each other from the bottom of the device zone. Two npn13G2
abut, because their pSD outlines merge, unless the generator sets a part
apart: it then stands at least pSD.b clear of its left neighbour. The latches
set one data-pair or cascode transistor apart, because their 1.05 um load
strips, folded four times with their end plates, are wider than two abutting
Nx = 1 columns. A resistor keeps a gap from any
other device and from the ring, taken from the kit's rules (EXTB.b, EXTB.c
and pSD.b, and Sal.b between two rppd). The same gap separates the strips of
a folded resistor and the slots.

Routing
-------

Vertical wiring is on Metal2 and horizontal wiring on Metal3. Every net runs
a Metal2 column from each of its terminals to one Metal3 track, whose height
the routing solver chooses on a 0.24 um grid within 4.8 um of the net's
terminals and lane. VCC and VEE columns end in their rail, and VB columns
end on the VB track. The solver keeps the kit's space rules between every
two shapes, the wide-metal rule included, and minimises the weighted wire
length with the same class weights as the placement. Via2 arrays fill the
square where a column meets its track, or a pad where the current needs more
cuts (see Current density).

A net can also take some of its terminals on a second track, joined to its
own by a Metal2 column (a bridge). The ECL divider needs this because the
collectors of a core leave room for one pair of tracks between the emitter
plates and the loads, and its two output pairs (Q and MQ) each run over their
own core's collectors and also reach the data bases in the middle of the
other core. Each of them takes those bases on a second track, and the
placement keeps 3.36 um between the two cores for the four bridges, which
stand half a pair pitch apart. The router tries bridges on a 0.48 um grid
between the two groups of terminals, on the six cheapest heights of the own
track and the twelve cheapest of the second. The equal-length stub of a
bridged pair goes on its second track, at the end away from the bridge.

Rails, VB and ring
------------------

The VCC rail runs along the top edge and the VEE rail along the bottom edge.
Each is 3.84 um wide and stacks Metal1, Metal2 and Metal3 with Via1 and Via2
arrays, inside the slice and across its full width. VEE is 0 V and is also the
substrate.

The tail-bias line VB has its own Metal3 track, 0.96 um wide with its centre at
5.76, across the full width. Every tail of every slice takes its base voltage
from it. VB joins slices only by abutment and takes no capacitor, because added
capacitance on VB can make the loop of lutra_bias oscillate.

The ptap1 substrate ring is 0.96 um wide (pSD, Activ, Cont and Metal1), runs
along all four edges and is tied to VEE. Its bottom segment lies under the VEE
rail and its top segment lies below the VCC rail, from 45.12 to 46.08.

Signal wiring
-------------

The two nets of a differential pair run on tracks one pair pitch apart
(1.44 um), N above P, and have equal drawn length. Where the geometry leaves
one net shorter, its track goes on past its last column by the difference,
never into the edge band. Pairs are 2.88 um apart.

The drawn length of a net is the centre line of its Metal2 and Metal3 wires
between joints (Via2 arrays, terminals and pins), and past the last joint up
to half the wire's width from its end. Columns of one net on one x count
once, and a column counts up to an emitter plate of its own net that it runs
into. The router and the layout checker both measure it this way, the checker
from the GDS alone. A pair's emitter plates are mirror images, so the router
leaves them out.

Current density
---------------

Every wire and via is sized from the largest DC current that can flow
through it, against the maximum current densities of the SG13G2 Process
Specification, section "Maximum Current Densities". ``lutra/template.py``
holds them, and the layout checker stops when the kit's tech LEF gives any
other figure.

.. list-table::
   :header-rows: 1

   * - layer
     - JMAX
   * - Metal1
     - 1 mA per um of width
   * - Metal2, Metal3
     - 2 mA per um of width
   * - Via1, Via2
     - 0.4 mA per cut
   * - Cont
     - 0.3 mA per contact

The contacts are the kit's own, drawn as bars by its PCells, and the
generator does not size them.

You give every part the largest DC current through it in the slice
generator. A column carries its terminal's current, so a base column carries
the collector current over a current gain of 50. A track segment carries the
smaller of the currents on its two sides, so the branch from a collector to
its lane, which feeds only the next slice's base, is a base-current wire.
Widths above 0.80 um grow in 0.04 um steps.

.. list-table::
   :header-rows: 1

   * - current
     - wire width
     - P-to-N pitch
   * - up to 0.05 mA (base current only)
     - 0.40
     - 1.44
   * - above 0.05 mA up to 1.6 mA
     - 0.80
     - 1.44
   * - above 1.6 mA up to 2.4 mA
     - current over 2 mA/um, up to 1.20
     - 1.44
   * - above 2.4 mA (wide pair)
     - 3.0, or current over 2 mA/um
     - 4.32

Where a column crosses its track, the square of the two holds a Via2 array.
When that square holds fewer cuts than the current needs, the crossing grows
to a square pad on Metal2 and Metal3 that holds them (1.11 um for 2 mA).
Crossings of one net that would stand closer than the wide-metal space share
one pad and one array.

Device access
-------------

Each terminal reaches its column through as many Via1 cuts as its current
needs, two abreast, on a Metal1 plate at least as wide as the current needs.
The Metal2 over the cuts is covered by the column.

.. list-table::
   :header-rows: 1

   * - terminal
     - access
   * - npn13G2 collector
     - plate over the collector bar, cuts stacked upwards from just above it
   * - npn13G2 base
     - base bar stretched left to its cuts
   * - npn13G2 emitter
     - Metal2 plate from the emitter to its column, at least 0.60 um and as
       tall as the current needs
   * - upright rsil or rppd
     - cuts centred on each end, stacked away from the strip, and both
       columns on the strip's centre line
   * - lying rsil or rppd
     - cuts centred on each end, with the kit's joins of a serpentine widened
       away from the strips
   * - folded load
     - cuts centred on each free end and stacked over its strip, and joins
       as tall as the current needs, over the strips, so the load keeps its
       height

Edge band
---------

Within 1.44 um of either side edge, only the rails, the ring, VB and lane
metal may be drawn. Placement and routing keep every device, column and track
out of this band. Because of it, two slices that each abut the empty slice
(lutra_gap) cleanly also abut each other cleanly.

Lanes and jogs
--------------

A lane is a fixed Metal3 height at which a port net crosses the side edge, so
that one slice's output meets the next slice's input by abutment. Inputs enter
at the left edge and outputs leave at the right edge. The first net of a port
pair (for example ``A``) uses the P lane at 33.12, and the second (``A_N``)
uses the N lane at 34.56. These heights lie just above the collectors of a
pair in the fourth row of a stack, as in a buffer, so that the outputs run
on their lanes from the collectors to the edge and only the inputs jog down
to their bases.

A slice with two input pairs, such as a latch with its data and clock, gives
each pair its own lane heights, one pair pitch apart, so that neither pair's
jogs and stubs must pass the other's tracks. The latches take D at 28.56 and
30.00 with CLK at 21.60 and 23.04 (lutra_latch_ecl), or D at 21.60 and 23.04
with CLK at 14.40 and 15.84 (lutra_latch_e2cl), and keep Q and Q_N on the
template's output lanes. A slice that abuts a latch's inputs must use the
same heights.

The dividers take CLK and CLK_N on the template's lanes, where the follower
that clocks them (lutra_ef1 or lutra_ef2) leaves, and give Q and Q_N on the
output lanes. CLK must jog from its lane down to the clock pairs, about 10 um
in lutra_div2_ecl and 17 um in lutra_div2_e2cl, so the placement keeps a further
2.88 um beside the left edge band clear of devices for the two jog columns.

A port net runs on its lane from the side edge to its jog. There a Metal2
column, with a Via2 array at each end, takes it to the net's own track. The
routing solver picks the jog on the 0.24 um grid just inside the edge band,
and the second net of a pair jogs one pair pitch further in. A net whose
track is its lane needs no jog.

Pins
----

Every pin is drawn on Metal3 and labelled in the top cell. The LEF abstract is
CLASS BLOCK, with the pins on Metal3 and OBS over all other metal.

.. list-table::
   :header-rows: 1

   * - pins
     - where
     - length along the edge
   * - VCC, VEE
     - both side edges, the full rail width
     - 0.96
   * - VB
     - both side edges, on the VB track
     - 0.96
   * - inputs
     - left edge, on their lanes
     - 1.44 (the edge band)
   * - outputs
     - right edge, on their lanes
     - 1.44 (the edge band)

Supply and headroom
-------------------

VCC is 3.6 V nominal and ranges from 3.42 V to 3.78 V. The junction
temperature ranges from 0 C to 85 C. Every tail is an npn13G2 current source
whose rppd degeneration drops 0.20 V nominal.

A stack that is shallower than the deepest one takes its extra voltage in a
headroom element between the tail node and the tail's collector, never across
a single transistor. Its drop is chosen near the middle of the feasible
interval, which holds the drops for which every transistor of the stack keeps
its Vce window over the whole supply and temperature range.

In the CML stack (lutra_tail, lutra_buf_x1, lutra_buf_x2) the element is two
diode-connected npn13G2 in series. An rsil resistor, as first planned, drops a
voltage that follows the IREF trim, and at +/- 20 % of trim it took the tail
to Vce 1.66 V and Vbc +0.60 V. The diodes drop 1.64 V at 27 C and 3.6 V and
move by less than 15 mV over the trim. The feasible interval below is the one
that the sizing study found, mixed pairings included. The ECL latch takes a
Vbe-referenced element too, one diode-connected npn13G2 of about 0.80 V at
27 C, because an rsil resistor there moves 0.14 V with the trim against
0.09 V of margin (finding R11 of the design review). Its drop tracks Vbe, so it is not held
to the interval below, which is for a drop that does not move with
temperature. The latch's own study comes with the latch.

.. list-table::
   :header-rows: 1

   * - stack
     - tail node
     - headroom element
     - feasible headroom drop
     - chosen drop
   * - CML buffer
     - VCC - Vbe
     - two diode-connected npn13G2
     - 1.49 V to 1.73 V
     - 1.64 V
   * - ECL latch
     - VCC - 2 Vbe
     - one diode-connected npn13G2
     - 0.61 V to 0.79 V
     - about 0.80 V
   * - E2CL latch
     - VCC - 3 Vbe
     - none
     - none
     - none

The E2CL latch is the deepest stack and sets the supply, so it has no
headroom element.

Margins above the kit's rules
-----------------------------

A few template numbers stand above a kit rule. ``lutra/rules.py`` checks each
against its rule when it loads the rule table, so a kit whose rule outgrows
one stops the build with a message naming the rule.

.. list-table::
   :header-rows: 1

   * - template number
     - value
     - rule it stands above
     - reason
   * - RING_RAIL_GAP
     - 0.48
     - M1.e (0.22)
     - the ring's top segment is VEE Metal1 beside the wide VCC rail Metal1
   * - RING_ACTIV_INSET
     - 0.12
     - pSD.c1 (0.03)
     - the ring's Activ sits inside its pSD, so that a lone slice meets
       pSD.c1 and the Activ of two abutted slices keeps Act.b apart
   * - PAIR_GAP
     - 0.24
     - M2.e and M3.e (0.24)
     - the space that the 1.44 um pair pitch leaves between two 1.20 um wires,
       the widest bias wire
   * - EDGE_GAP
     - 0.48
     - pSD.b (0.31)
     - the space between the ring and a device at the edge band

Departures from the architecture
--------------------------------

Two template details differ from the section "Slice template" of the
lutra-slice architecture, because the kit's DRC needs them:

* The ring's Activ is drawn 0.12 um inside its pSD on every side, so that a
  lone slice meets the pSD enclosure rule pSD.c1 and the Activ of two abutted
  slices keeps the Act.b spacing.
* The ring's top segment ends 0.48 um below the VCC rail instead of running
  under it, because its Metal1 is on VEE and must keep the wide-metal spacing
  of rule M1.e from the rail's Metal1.
