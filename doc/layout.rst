.. ============================================================================
.. layout.rst -- drawn OTA core and its checks
.. ============================================================================

Luzora core layout
==================

1 Floorplan
-----------

The OTA core (both stages, Ca, Cs and C2) is drawn by ``layout/ota_core.py``, a
gdstk script that places this core and nothing else, and written to
``build/gds/ota_core.gds`` by ``make layout``. Its sizes come from one table at
the top of the script, which follows ``netlist/ota_core.spice``. The bias,
CMFB, trim DAC, comparator and calibration switches stay schematic.

.. image:: ota_core_layout.png
   :width: 40 %

The devices sit in five rows, each centred on the core's vertical axis with a
dummy at either end, and the three MIM pairs sit above them with the a side on
the left and the b side mirrored on the right. The rows are listed from the
bottom of the picture.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - NMOS sinks
     - 22 units on one diffusion, a and b interdigitated so that both sides share
       one centroid, with a p-tap ring to vss
   * - NMOS cascodes and mirrors
     - M8, the M7 and M4 mirror, the M2 cascodes as AA BBBB AA, then the b side
       mirrored, with a p-tap ring to vss
   * - Input pair
     - two units a side in ABBA order, in its own n-well whose tap ring is tied
       to tail
   * - PMOS sources and tail
     - the sources interdigitated a and b in two halves, with the eight tail
       units between them, and an n-tap ring to vdd
   * - Output row
     - M5a, M6b, M3a, M3b, M6a and M5b, with M3 and M5 folded into four fingers,
       and an n-tap ring to vdd

Terminals leave each row on metal 1 and metal 2 into the channels between rows
and reach metal 3 trunks on both sides, the a nets on the left and the b nets
on the right, with the shared bias and supply nets between them as shields.
Every port of the subcircuit is labelled on metal 3 in the top cell. Because LVS
compares equal sizes, M3 and M5 carry ``nf=4`` in the schematic too, with the
junction areas of the folded geometry, and the schematic has no estimated wire
loads.

2 Checks
--------

The drawn core has a configuration of its own, ``signoff/ota_core.toml``, whose
corners are tt, ss_cold and ff_cold. Its row holds the output common mode of the
extracted core, with the schematic bias and CMFB, within 50 mV of vocm. The
table gives the results of ``signoff run signoff/ota_core.toml`` on commit
9cbcbce.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, Magic full rules and KLayout deck
     - no errors
   * - LVS, Magic extraction and netgen
     - 74 devices and 16 ports match
   * - Extracted wiring capacitance (C only)
     - 937 fF in all
   * - Row core_out_cm_error
     - -13.1 mV at tt, +8.5 mV at ss_cold, -17.0 mV at ff_cold, all met
   * - Planted fault (input pair well on vdd)
     - caught by LVS
   * - Bounding box
     - 91.9 um x 168.9 um, 15,521 um2 (row core_area)

The table gives the extracted capacitance to every other net of the main nodes
of the a side, from ``signoff extract signoff/ota_core.toml ota_core`` on the
same commit. The b side is within 4 fF of it.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Capacitance
   * - n1a (C1)
     - 93 fF
   * - n2a (C2 wiring)
     - 97 fF
   * - n3a (C3)
     - 109 fF
   * - outp
     - 164 fF
   * - tail
     - 78 fF

Note that Magic adds an ordinary metal 3 to metal 4 plate capacitance under
each MIM device, about 5 % of its value, although the MIM model already holds
its own. Most of the n1a to outp, n3a to outp and n2a to vdd capacitance above
is that term, so every extracted figure is taken with Ca, Cs and C2 about 5 %
large.

In ``signoff/luzora.toml`` the core has its layout key, so every row of that
configuration simulates the extracted core with capacitance only.
