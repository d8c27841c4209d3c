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

A slice is built in horizontal bands. Devices sit in a low region and a high
region, and the signal tracks run between them.

.. list-table::
   :header-rows: 1

   * - height
     - contents
   * - 0 to 3.84
     - VEE rail, with the ring's bottom segment (0 to 0.96) under it
   * - 4.32 to 13.44
     - low device region
   * - 5.28 to 6.24
     - VB track on Metal3 (centre 5.76), drawn over the low region
   * - 13.92 to 22.56
     - seven Metal3 tracks, 1.44 apart
   * - 23.52 to 44.64
     - high device region
   * - 45.12 to 46.08
     - ring's top segment
   * - 46.56 to 50.40
     - VCC rail

The track centres are:

.. list-table::
   :header-rows: 1

   * - track
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - centre
     - 13.92
     - 15.36
     - 16.80
     - 18.24
     - 19.68
     - 21.12
     - 22.56

Tracks 3 and 4 are also the P and N lanes.

Rails, VB and ring
------------------

The VCC rail runs along the top edge and the VEE rail along the bottom edge.
Each is 3.84 um wide and stacks Metal1, Metal2 and Metal3 with Via1 and Via2
arrays, inside the slice and across its full width. VEE is 0 V and is also the
substrate.

The tail-bias line VB has its own Metal3 track, 0.96 um wide with its centre at
5.76, across the full width. Every tail of every slice takes its base voltage
from it.

The ptap1 substrate ring is 0.96 um wide (pSD, Activ, Cont and Metal1), runs
along all four edges and is tied to VEE. Its bottom segment lies under the VEE
rail and its top segment lies below the VCC rail, from 45.12 to 46.08.

Signal wiring
-------------

Vertical wiring is on Metal2 and horizontal wiring on Metal3. The two nets of
a differential pair run on neighbouring tracks at a P-to-N centre pitch of
1.44 um, and pairs are 2.88 um apart. The width of a wire follows the DC
current of its net:

.. list-table::
   :header-rows: 1

   * - net current
     - wire width
     - P-to-N pitch
   * - up to 0.05 mA (base current only)
     - 0.40
     - 1.44
   * - above 0.05 mA up to 2.4 mA (bias current)
     - 0.80
     - 1.44
   * - above 2.4 mA (wide pair)
     - 3.0
     - 4.32

You give every net its DC current in the slice generator, and the width is
chosen from this table.

Edge band
---------

Within 1.44 um of either side edge, only the rails, the ring, VB and lane
metal may be drawn. Placement and routing keep every device and every track
out of this band. Because of it, two slices that each abut the empty slice
(lutra_gap) cleanly also abut each other cleanly.

Lanes and jogs
--------------

A lane is a fixed Metal3 height at which a port net crosses the side edge, so
that one slice's output meets the next slice's input by abutment. Inputs enter
at the left edge and outputs leave at the right edge. The first net of a port
pair (for example ``A``) uses the P lane at 18.24, and the second (``A_N``) uses
the N lane at 19.68.

A port net runs on its lane from the side edge to a jog just inside the edge
band. There a Metal2 jog, with a Via2 at each end, takes it to its own track,
which the router chose. The jog of the second net of a pair lies 1.44 um
further from the edge than the first. A net whose track is its lane needs no jog.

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
that the sizing study found, mixed pairings included. The ECL latch keeps an
rsil headroom resistor until its own study is made.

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
     - rsil resistor
     - 0.61 V to 0.79 V
     - 0.70 V
   * - E2CL latch
     - VCC - 3 Vbe
     - none
     - none
     - none

The E2CL latch is the deepest stack and sets the supply, so it has no
headroom element.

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
