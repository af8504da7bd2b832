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

A dummy's gate is tied to the diffusion it shares with its neighbour, so that
LVS drops it as a shorted device.

2 Floorplan
-----------

The devices sit in six rows centred on the core's vertical axis, each row inside
its own tap ring. The table lists the rows from the bottom of the picture.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Input pair and tail
     - the two pair strips, each in an n-well of its own tied to tail, and the
       eleven tail units between them in an n-well tied to vdd
   * - PMOS sources and M3
     - M3a, the sources of both sides on one diffusion, M3b, n-tap ring to vdd
   * - NMOS sinks
     - both sides on one diffusion, p-tap ring to vss
   * - M2 cascodes
     - M2a and M2b, p-tap ring to vss
   * - NMOS output
     - M8a, M7a with M4a, M4b with M7b, M8b, p-tap ring to vss
   * - PMOS output
     - M5a, M6a, M6b, M5b, n-tap ring to vdd

Terminals leave each row on metal 1 into the channels between rows, where each
net has one metal 2 track. Every tap ring is strapped on metal 1 at its four
corners to the supply track of the channel above and the channel below. A p-tap
guard ring to vss, with metal 1 over its whole length, surrounds the rows and the
capacitors and is strapped to both vss trunks at its corners.

Outside the guard ring the tracks reach metal 3 trunks, the a nets on the left
and the b nets on the right. From the guard ring outward the trunks are vss, vdd,
tail, the mirror node, vbn, vbnc, vbp, vbpc, then the signal trunks N2, N3, N1,
the output and the input, which are outermost. Every port trunk runs to the
bottom edge of the cell, where its port is labelled on metal 3 in the top cell.

The MIM pairs are placed over the devices, with the a capacitor left of the axis
and the b capacitor mirrored on the right. C2 is placed over the first stage
(PMOS sources and M3), Ca over the NMOS output row and Cs over the PMOS output
row. No capacitor lies over the input pair. Under the capacitors only metal 1
and metal 2 are routed. Each plate leaves outward on a metal 4 bar to its trunk.
Metal 5 must not cross the capacitors, because their top plates are N1, N2 and
N3. The layout draws no metal 5, and the level above must keep it out of the
capacitor area.

.. image:: ota_core_layout.png
   :width: 60 %

The picture is made by ``make layout-png`` from the GDS of commit fa7c778.

3 Matching
----------

The table gives the drawn SA and SB of each matched group, in um, as written in
the finger table of commit fa7c778. Each entry is one finger, with its two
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
     - one, both sides
     - 2.58/46.09, 4.87/43.80, 7.16/41.51, 9.45/39.22, 11.74/36.93,
       14.03/34.64, 16.32/32.35, 18.61/30.06, 20.90/27.77, 23.19/25.48
   * - Sources MP
     - one, both sides
     - 1.58/10.61, 2.87/9.32, 4.16/8.03, 5.45/6.74
   * - Cascodes M2
     - one a side, mirrored
     - 1.08/3.45 (2), 1.87/2.66 (2)
   * - Cascodes M3
     - one a side, mirrored
     - 1.08/3.45 (2), 1.87/2.66 (2)
   * - M5 with M6
     - two a side, mirrored
     - M5: 1.08/3.45 (2), 1.87/2.66 (2). M6: 1.08/1.08
   * - M7 with M4
     - one a side, mirrored
     - M4: 1.58/4.16 (2). M7: 2.87/2.87
   * - M8
     - one a side, mirrored
     - 2.58/2.58

The tail has no sides. Its eleven units share one diffusion with a dummy at each
end.

4 Extracted netlist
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
``@m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vds]`` work in extracted runs (a
copy of the offset bench's tt deck of ``signoff sim`` printed it, with equal
threshold voltages for xm1a1 and xm1b1).

5 Checks
--------

The drawn core has a configuration of its own, ``signoff/ota_core.toml``, whose
corners are tt, ss_cold and ff_cold. Its row holds the output common mode of the
extracted core, with the schematic bias and CMFB, within 50 mV of vocm. The
table gives the results of ``signoff run signoff/ota_core.toml`` on commit
aae93f9, which ends ``SIGNOFF FAIL`` on that row alone.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, Magic full rules and KLayout deck
     - no errors
   * - LVS, Magic extraction and netgen
     - 73 devices and 16 ports match, after parallel fingers are merged and the
       34 shorted dummies dropped
   * - Extracted wiring capacitance (C only)
     - 1,185 fF in all
   * - Row core_out_cm_error, extracted with SA and SB
     - +35.4 mV at tt, +66.1 mV at ss_cold (missed), +41.1 mV at ff_cold
   * - Planted fault (input pair well on vdd)
     - caught by LVS
   * - Bounding box
     - 88.9 um x 109.8 um, 9,761 um2 (row core_area)

The row core_out_cm_error is missed on the schematic as well, at -51.8 mV at tt
(-21.2 mV at ss_cold), because the re-sized first stage does not yet count the
trim DAC's current in the fold balance. The drawn SA and SB then move the output
common mode by about +88 mV at tt, because the tail and the PMOS sources mirror
a schematic bias network that is simulated without SA and SB. Runs of the same
bench at tt with SA and SB kept on some devices only gave a shift of +52 mV for
the tail alone, +31 mV for the sources alone, +72 mV for every PMOS device and
+29 mV for every NMOS device. The fold balance must therefore be sized with the
drawn SA and SB, or the bias references must be drawn in strips like those of
their copies.

The row offset_stress of ``signoff/luzora.toml`` holds the input offset of the
extracted core with its drawn SA and SB, and no mismatch, within 1 mV. The table
gives its values from ``signoff sim signoff/luzora.toml offset`` at each corner
on commit fa7c778, with the schematic bias, CMFB, trim DAC, comparator and
calibration switches. Commit aae93f9 only adds text labels to that layout.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Offset
   * - tt
     - -0.355 mV
   * - ss_cold
     - -0.302 mV
   * - ss_hot
     - -0.391 mV
   * - ff_cold
     - -0.316 mV
   * - tt, schematic core (no SA or SB)
     - -0.331 mV
   * - tt, pair drawn A B B A with dummies on separate diffusions
     - -31.0 mV
   * - Planted fault (pair strip without its left dummy)
     - -5.69 mV at tt, -5.81 mV at ss_cold, -5.58 mV at ss_hot, -5.81 mV at
       ff_cold

The A B B A case was a copy of the layout script of commit 4d71230, whose pair
strips are those of commit fa7c778, with the pair drawn instead as three strips
of A B B A, annotated and simulated the same way. It shows that the path from
the drawn geometry to the row carries the stress. The planted fault
(``tests/faults/pair_dummy_missing.patch``) leaves one half-finger of xm1a1 at
the end of its diffusion. It was applied to a copy of the project, and the row
misses at every corner. signoff's own fault check on ``signoff/luzora.toml`` was
not run, because it runs every row of the configuration on a clean copy first.

The table gives the extracted capacitance to every other net of the main nodes
of the a side, from ``build/layout/ota_core.spice`` of the same commit. The b
side is within 3 fF of it.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Capacitance
   * - n1a (C1)
     - 110 fF
   * - n2a (C2 wiring)
     - 126 fF
   * - n3a (C3)
     - 108 fF
   * - outp
     - 207 fF
   * - tail
     - 85 fF

Note that Magic adds an ordinary metal 3 to metal 4 plate capacitance under
each MIM device, about 5 % of its value, although the MIM model already holds
its own. Most of the n1a to outp, n3a to outp and n2a to vdd capacitance above
is that term, so every extracted figure is taken with Ca, Cs and C2 about 5 %
large.

A copy of the schematic with the M5 width and the C2 area scaled by 0.75 and the
M7 width by 1.2 was drawn and passed DRC and LVS. A second copy with the M3
width scaled by 1.3, the Cs area by 1.2 and one more sink and source unit a side
passed too. Both were run from a scratch copy of the project and committed
nowhere.
