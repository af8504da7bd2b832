.. ============================================================================
.. layout.rst -- drawn OTA core and its checks
.. ============================================================================

Luzora core layout
==================

1 Design
--------

The OTA core (both stages, Ca, Cs and C2) is drawn by ``layout/ota_core.py``, a
gdstk script that places this core and nothing else. ``make layout`` writes
``build/gds/ota_core.gds`` and, beside it, a table of every finger with its
schematic instance, side, gate position and drawn SA and SB. Every size, unit
count and capacitor comes from ``netlist/ota_core.spice`` itself, read by
instance name, so a re-sized schematic is drawn again without edits to the
script. The bias, CMFB, trim DAC, comparator and calibration switches stay
schematic.

The BSIM4 cards of pfet_01v8 and nfet_01v8 shift the threshold with
1/(SA + L/2) + 1/(SB + L/2), the distances from a gate to the two ends of its
diffusion. A finger at the end of a diffusion is therefore not matched to one
inside it, whatever their centroid. Every matched group is drawn so that side a
holds exactly the set of (SA, SB) of side b, and every strip carries its own
dummy at each end on the same diffusion. Because the term is symmetric in SA and
SB, two fingers at mirror positions of one diffusion match.

Three kinds of strip are used:

- Where both sides share a source (pair, sinks, PMOS sources), both sides sit on
  one diffusion. Each side-a finger has a side-b partner at the mirror position,
  and neighbours share every terminal (A B B A A B for three units a side).
- The input pair is drawn twice, each unit split into two half-width fingers.
  The second strip is the first with the sides exchanged (B A A B B A), so each
  unit has one half at each of two mirror positions and both sides share one
  centroid in x and y. The tail sits between the two strips.
- Where the sides share no net (M2, M3, M5, M6, M7 with M4, M8), side a has a
  diffusion of its own and side b is its mirror image.

The sinks are folded into two strips, six units a side and five units a side,
and each strip is matched by itself. M3 is drawn in half-width fingers, eight a
side, to keep its row low. A dummy's gate is tied on local interconnect to the
end contact beside it, so that it needs no track and LVS drops it as a shorted
device.

2 Floorplan
-----------

The devices sit in six rows centred on the core's vertical axis, each island
inside its own tap ring. The table lists the rows from the bottom of the
picture with the capacitor placed over each.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Row
     - Contents
     - Capacitor
   * - Input pair and tail
     - the two pair strips, each in an n-well of its own tied to tail, and the
       eleven tail units between them in an n-well tied to vdd
     - none
   * - NMOS sinks, first strip
     - six units a side, p-tap ring to vss
     - C2
   * - NMOS sinks, second strip
     - five units a side, p-tap ring to vss, drawn upside down
     - C2
   * - Cascodes and PMOS sources
     - M2a, M3a, the sources of both sides on one diffusion, M3b, M2b, with
       M2 in p-tap rings to vss and the PMOS island in an n-tap ring to vdd
     - C2 over its lower part
   * - NMOS output
     - M8a, M7a with M4a, M4b with M7b, M8b, p-tap ring to vss
     - Ca
   * - PMOS output
     - M5a, M6a, M6b, M5b, n-tap ring to vdd
     - Cs

Terminals leave each row on metal 1 into the channels between rows, where each
net has one metal 2 track. A net that both rows of a channel reach has a single
track between the tracks of the row below and those of the row above, unless
its stubs would cross those of another such net. The second sink strip is drawn
upside down and moved by half a contact pitch, so that the drains of both sink
strips meet on the same three tracks of one channel. Every tap ring is strapped
on metal 1 at its four corners to the supply track of the channel above and the
channel below. A p-tap guard ring to vss, with metal 1 over its whole length,
surrounds the rows and the capacitors and is strapped to both vss trunks at its
corners.

Outside the guard ring the tracks reach metal 3 trunks, the a nets on the left
and the b nets on the right. From the guard ring outward the trunks are vss,
vdd, tail, the mirror node, vbn, vbnc, vbp and vbpc at a pitch of 0.7 um, then
the signal trunks N2, output, N1, N3 and input at 0.9 um, which are outermost.
Each trunk spans only the tracks and bars it joins. The signal trunks are
ordered so that neighbours overlap little in height. N1, for example, lies
between the output, which starts where N1 ends, and N3, which it meets only
beside the cascode row.

The ports are labelled in the top cell on the cell edge. The input, supply and
bias ports end their trunks at the nearer of the bottom and top edges, on metal
3. N1, N2, N3 and the output have their pins at the left and right edges, on
the metal 4 bar that leaves one of their plates, so that their trunks need not
run on to an edge.

The MIM pairs are placed with the a capacitor left of the axis and the b
capacitor mirrored on the right. C2 lies over the sink strips and the lower part
of the cascode row, Ca over the NMOS output row and Cs over the PMOS output row.
No capacitor lies over the input pair. Ca sits directly above the first stage,
so that the N1 trunk ends just above the cascode row, and the top plates of Ca
and Cs leave at 30 % of their height, towards the first stage. C2's top plate
leaves at 70 %, towards the cascodes. Under the capacitors only metal 1 and
metal 2 are routed, and each plate leaves outward on a metal 4 bar to its
trunk. Metal 5 must not cross the capacitors, because their top plates are N1,
N2 and N3. The layout draws no metal 5, and the level above must keep it out of
the capacitor area.

Metal 4 covers each top plate only in three contact columns, 12 um apart, which
the plate joins. Magic adds an ordinary metal 3 to metal 4 capacitance under
each MIM device, although the MIM model already holds its own and the top plate
screens metal 4 from the bottom plate. A full metal 4 plate made this term about
5 % of Ca, Cs and C2, and the columns leave 1 to 2 %.

.. image:: ota_core_layout.png
   :width: 60 %

The picture is made by ``make layout-png`` from the GDS of commit 7168ad7.

3 Area
------

The table gives the bounding box of the drawn core, as written by ``make
layout`` and reported by LVS.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layout
     - Bounding box
     - Area
   * - Commit a7897db, sinks in one strip
     - 132.9 um x 120.6 um
     - 16,033 um2
   * - Commit 53e7f21
     - 91.3 um x 106.2 um
     - 9,701 um2
   * - Commit 7168ad7, Ca, Cs and C2 of 1.8, 2.7 and 2.6 pF
     - 103.2 um x 124.8 um
     - 12,875 um2

The capacitors of commit 53e7f21 (1.3, 1.9 and 1.25 pF) left the hold-phase
loop's damping at 0.34 at ff_cold (section 7), and the larger capacitors that
restore it set the area of commit 7168ad7: the MIM plates alone are about
7,100 um2. The width is set by the Cs pair and the trunks, and the height by
the first stage below Ca and the Ca and Cs pairs above it. The output rows leave about
12 um of Cs without devices under it, because no first-stage device may lie
under Ca or Cs.

4 Matching
----------

The table gives the drawn SA and SB of each matched group, in um, as written in
the finger table of commit 7168ad7 (the same as that of commit 53e7f21). Each entry is one finger, with its two
distances in increasing order, and the set is the same on side a and side b.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Group
     - Strips
     - SA/SB of each side (count)
   * - Input pair M1
     - two, A B B A A B and B A A B B A
     - 1.08/5.03 (2), 1.87/4.24 (2), 2.66/3.45 (2)
   * - Sinks MS
     - two, both sides on each
     - 4.58/43.19, 4.58/51.77, 8.87/38.90, 8.87/47.48, 13.16/34.61,
       13.16/43.19, 17.45/30.32, 17.45/38.90, 21.74/26.03, 21.74/34.61,
       26.03/30.32
   * - Sources MP
     - one, both sides
     - 1.58/13.19, 2.87/11.90, 4.16/10.61, 5.45/9.32, 6.74/8.03
   * - Cascodes M2
     - one a side, mirrored
     - 0.93/2.85 (2), 1.57/2.21 (2)
   * - Cascodes M3
     - one a side, mirrored
     - 1.08/6.61 (2), 1.87/5.82 (2), 2.66/5.03 (2), 3.45/4.24 (2)
   * - M5 with M6
     - two a side, mirrored
     - M5: 1.08/3.45 (2), 1.87/2.66 (2). M6: 1.08/1.08
   * - M7 with M4
     - one a side, mirrored
     - M4: 1.08/2.66, 1.87/1.87. M7: 1.08/2.66
   * - M8
     - one a side, mirrored
     - 4.58/4.58

The tail has no sides. Its eleven units share one diffusion with a dummy at each
end.

The bias references mirror the sinks and the PMOS units, so they must carry the
same stress term as the units they mirror. Averaged over the group, the term of
the sinks equals that of a finger with SA = SB = 17.5 um, and that of the
sources and the tail that of 5.35 um. The sink strips of commit a7897db averaged
28.7 um.

5 Extracted netlist
-------------------

Magic's sky130 extraction writes as, ad, ps and pd but no SA or SB, so the
project signs off on its own extracted netlist, ``build/layout/ota_core.spice``,
which ``make all`` builds with ``layout/annotate.py``. The script runs Magic's
extraction of the GDS (capacitance only) and then proceeds as follows:

1. It measures SA and SB of every gate in the GDS, from the edges of the
   channel (poly over diffusion) to the ends of its own diffusion along the
   channel.
2. It places each transistor record of Magic's ``.ext`` file on a drawn gate by
   the device's coordinates, and fails if a record lies on no gate or on more
   than one.
3. It writes ``sa``, ``sb`` and a tag into that record, and Magic's
   ``ext2spice`` then writes the netlist, carrying both parameters through.
4. Each tagged device is named after the schematic instance whose finger the
   table places on that gate. The first finger takes the instance's name
   (``xm1a1``), the others the name and a number (``xm1a1_2``), and dummies are
   ``xdummyN``. Capacitors are named by their two nets.

The inner nets tail, mira and mirb carry a text label (not a pin) on their
trunks, so that they keep their names too.

``signoff/luzora.toml`` and ``signoff/ota_core.toml`` name this netlist with
``extracted`` on the cell. signoff then checks that it matches the schematic
and holds at least half of Magic's capacitance, and simulates it as it stands.
The names survive into the simulated deck, so probes such as
``@m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vds]`` work in extracted runs.

6 Wiring capacitance
--------------------

The table gives the capacitance of each signal net to every other net, the sum
of the C elements of ``build/layout/ota_core.spice`` that touch the net. Every
column comes from Magic's extraction (capacitance only) of the layout of the
commit named.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Commit a7897db
     - Commit 53e7f21
     - Commit 7168ad7
   * - n1a / n1b
     - 146.4 fF / 149.0 fF
     - 68.4 fF / 72.4 fF
     - 77.6 fF / 82.7 fF
   * - n2a / n2b
     - 147.9 fF / 148.0 fF
     - 59.3 fF / 65.7 fF
     - 71.7 fF / 77.7 fF
   * - n3a / n3b
     - 147.7 fF / 148.6 fF
     - 52.0 fF / 54.5 fF
     - 60.5 fF / 62.9 fF
   * - outp / outn
     - 260.9 fF / 264.6 fF
     - 119.9 fF / 124.3 fF
     - 134.7 fF / 139.6 fF
   * - tail
     - 97.0 fF
     - 84.2 fF
     - 88.5 fF
   * - All nets
     - 1,493 fF
     - 961 fF
     - 1,110 fF

The capacitance between the two nets of each MIM device, most of it Magic's
metal 3 to metal 4 term, falls from 64 fF to 12 fF between n1a and outp, from
82 fF to 20 fF between n3a and outp, and from 68 fF to 22 fF between n2a and
vdd from commit a7897db to commit 53e7f21. With the larger plates of commit
7168ad7 it is 15.9, 21.5 and 35.0 fF. This part only adds to Ca, Cs and C2. The
next table leaves it out and gives the capacitance of each a net to all nets
but the other plate of its own capacitors, from the same extractions.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Net, less its MIM partner
     - Commit a7897db
     - Commit 53e7f21
     - Commit 7168ad7
   * - n1a, less outp
     - 82.4 fF
     - 56.0 fF
     - 61.7 fF
   * - n2a, less vdd
     - 80.4 fF
     - 37.4 fF
     - 36.7 fF
   * - n3a, less outp
     - 65.7 fF
     - 32.0 fF
     - 39.0 fF
   * - outp, less n1a and n3a
     - 114.9 fF
     - 87.5 fF
     - 97.3 fF

The reduction from commit a7897db comes from the narrower cell, the folded
sinks, the shared channel tracks, the dummy gates tied on local interconnect
and the shorter trunks; the larger capacitors of commit 7168ad7 lengthen the
trunks again by a few femtofarads. About 30 fF of what outp keeps is the
bottom plates of Ca and Cs over the substrate and the rows. The b side is up
to 6 fF larger than the a side (n2b), because its tracks lie next to those of
the row above in every channel.

7 Checks
--------

The drawn core has a configuration of its own, ``signoff/ota_core.toml``, whose
corners are tt, ss_cold and ff_cold. Its row holds the output common mode of the
extracted core, with the schematic bias and CMFB, within 50 mV of vocm. The
table gives the results of ``signoff run signoff/ota_core.toml`` in the CI run
of commit 7168ad7, which ends ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, Magic full rules and KLayout deck
     - no errors
   * - LVS, Magic extraction and netgen
     - 77 devices and 16 ports match
   * - Planted fault (input pair well on vdd)
     - caught by LVS
   * - Row core_out_cm_error, extracted with SA and SB
     - -12.7 mV at tt, within -12.7 to +8.7 mV over the three corners
   * - Bounding box
     - 103.2 um x 124.8 um, 12,875 um2

The same configuration on commit 3b7a319, with the layout of commit 53e7f21
and the sizing of the day, ended ``SIGNOFF FAIL`` on that row alone: -76.8 mV
at tt, -52.6 mV at ss_cold and -67.6 mV at ff_cold, with the bias network of
that day.

In the same CI run the rows of ``signoff/luzora.toml`` on the extracted core
give: offset_stress -0.348 to -0.305 mV (zero-mismatch offset with the drawn
SA and SB), hold_loop_damping 0.509 and closed_loop_damping 0.663 at ff_cold,
pm_phi1 58.6 degrees and pm_phi2 68.7 degrees at ss_hot. The paragraphs below
record the earlier layouts.

The same run on a copy of commit a7897db gave -73.7 mV at tt, -46.0 mV at
ss_cold and -65.1 mV at ff_cold. The row is missed for reasons outside the
layout. The layout moves it by -3 to -7 mV, because the folded sinks average a
stress term of 17.5 um against the 28.7 um that the bias references carry.

The row offset_stress of ``signoff/luzora.toml`` holds the input offset of the
extracted core with its drawn SA and SB, and no mismatch, within 1 mV. The rows
of the ``ac`` bench hold the loop margins and the damping of the extracted
core. The table gives the figures of ``signoff sim signoff/luzora.toml`` on the
layouts of commits a7897db and 53e7f21, with the schematic bias, CMFB, trim DAC,
comparator and calibration switches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - Commit a7897db
     - Commit 53e7f21
   * - Offset (offset_stress)
     - tt
     - -0.367 mV
     - -0.367 mV
   * - ol_pole_damping
     - ff_cold
     - 0.624
     - 0.645
   * - cl_pole_damping
     - ff_cold
     - 0.463
     - 0.485
   * - cl1_pole_damping
     - ff_cold
     - not measured
     - 0.340
   * - pm_phi1_deg
     - ff_cold
     - 65.75 deg
     - 66.53 deg
   * - pm_phi2_deg
     - ff_cold
     - 74.91 deg
     - 75.40 deg

On commit a7897db the reader of the ``ac`` bench stopped before
cl1_pole_damping, because its rational fit of the phi1 loop missed the loop gain
by 4.3 % RMS, over its 2 % bound. Its other figures were printed first. The rows
closed_loop_damping and hold_loop_damping, both at least 0.5, are still missed
at ff_cold. Note that the damping does not rise with every femtofarad removed.
An intermediate layout of commit eaa05c2, whose MIM devices still carried a
larger metal 3 to metal 4 term, gave 0.489 for cl_pole_damping and 0.344 for
cl1_pole_damping at ff_cold.

Removing the wiring that is left would not bring the hold loop to its limit. The
table gives ``signoff sim signoff/luzora.toml ac --corner ff_cold`` on copies of
commit 7c341f8 (the layout of commit 53e7f21) in which the C elements of
``build/layout/ota_core.spice`` were scaled after ``make all``. signoff refuses
a netlist with less than half of Magic's capacitance, so the scale stops at
0.51.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Wiring of the extracted core
     - cl_pole_damping
     - cl1_pole_damping
   * - as extracted
     - 0.485
     - 0.340
   * - every C element at 0.51
     - 0.520
     - 0.373
   * - none on n1a and n1b
     - 0.494
     - 0.347
   * - none on n2a and n2b
     - 0.480
     - 0.338
   * - none on n3a and n3b
     - 0.499
     - 0.353
   * - none on outp and outn
     - 0.515
     - 0.368

A straight line through the first two rows reaches 0.41 for cl1_pole_damping
with no wiring at all, so the hold loop misses its 0.5 for reasons other than
the layout. The wiring at N2 raises the damping, as C2 does.

The planted fault ``tests/faults/pair_dummy_missing.patch`` leaves one
half-finger of xm1a1 at the end of its diffusion, and the ``[[fault]]`` entry of
``signoff/luzora.toml`` expects the row offset_stress to catch it. Applied to a
copy of commit 3b7a319, it gave -5.66 mV at tt from ``signoff sim
signoff/luzora.toml offset``, so the row misses. signoff's own fault check on
that configuration was not run, because it runs every row of the configuration
on a clean copy first.
