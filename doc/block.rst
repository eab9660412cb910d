============
Routed block
============

1 Design
========

The routed block proves that the library's row slices place, route and pass
the kit's DRC and LVS beside the kit's own cells in a real block. It is placed
and routed by OpenROAD with Tcl of this project (``block/flow.tcl``) on the
files of the ``ihp-sg13g2`` platform of OpenROAD-flow-scripts under
``$FLOW_HOME``. It reads the kit's typical Liberty and the library's committed
one (``lib/ritog_typ_1p20V_25C.lib``). Its netlist, ``block/ritog_block.v``, is written by hand.
The ``QN`` pins of the dividers are left open. The instances it holds are
given in the table below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - ``clock_buffer``
     - ``sg13g2_buf_4``
     - buffers the input port ``clk``
   * - ``stage1`` to ``stage3``
     - ``ritog_tff2``
     - ripple chain of dividers, each clocked by the Q of the one before
   * - ``fast_stage``
     - ``ritog_tspc2``
     - the TSPC divider, clocked from ``clock_buffer`` beside the chain
   * - ``rotated_stage``
     - ``ritog_tff2_rot``
     - the static divider as a block of two rows, clocked from ``clock_buffer``
   * - ``fast_rotated_stage``
     - ``ritog_tspc2_rot``
     - the TSPC divider as a block of two rows, clocked from ``clock_buffer``
   * - ``stage2_buffer``, ``stage3_buffer``
     - ``sg13g2_buf_4``
     - clock stages 2 and 3 from the Q before, whose ``max_capacitance`` (10 fF) is under a divider's CLK pin (14.5 fF)
   * - ``out2``, ``out4``, ``out8``, ``out_fast``, ``out_rotated``, ``out_fast_rotated``, ``out_ref``
     - ``sg13g2_buf_1``
     - drive the output ports ``q2``, ``q4``, ``q8``, ``fast_q``, ``rotated_q``, ``fast_rotated_q`` and ``ref_q``
   * - ``kit_reference``
     - ``sg13g2_dfrbp_1``
     - the kit reference divider, ``Q_N`` wired to ``D`` by the net ``kit_feedback``
   * - ``tie``
     - ``sg13g2_tiehi``
     - holds ``RESET_B`` of the kit reference high
   * - inserted by ``tapcell``
     - ``ritog_tap``, ``ritog_endcap``
     - a tap every 36 um along each row, an end cap at both ends of every row and against both sides of each rotated block
   * - inserted by ``filler_placement``
     - ``ritog_fill4``, ``ritog_fill2``, ``ritog_fill1``
     - fill in every gap

2 Floorplan and power
=====================

The core is a whole number of sites and rows, and the margin around it holds
the platform's power ring. The floorplan values are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Core
     - 126 sites by 15 rows, 60.48 um by 56.70 um
   * - Margin
     - 42 sites (20.16 um) left and right, 5 rows (18.90 um) above and below
   * - Die
     - 100.80 um by 94.50 um
   * - Tracks
     - Metal1, Metal3 and Metal5 at 0.42 um in y, Metal2 and Metal4 at 0.48 um in x from 0.24 um, TopMetal1 and TopMetal2 as the platform
   * - Signal routing
     - Metal2 to Metal5

The platform's own Metal2 tracks (0.42 um in x) miss the cells' pins, which lie
on the 0.48 um site grid, so the block sets its own.

``block/pdn.tcl`` is the block's power grid. It sources the platform's
``pdn.tcl`` (a TopMetal1 and TopMetal2 ring of 5 um straps, Metal1 rails along
every row, and 2.2 um TopMetal1 and TopMetal2 straps at a 75.6 um pitch from
13.6 um). In this die the TopMetal1 straps lie at x = 32.66 um to 34.86 um
(VSS) and 70.46 um to 72.66 um (VDD). The strap set needs a core of at least
53.6 um in each direction (13.6 um offset and 40 um of straps), below which
``pdngen`` stops with PDN-0185. The via stacks from the rails to TopMetal1 keep
their Metal2 and Metal3 within 0.145 um of the rail's centre line, and the
lanes BL and TL of a CMOS slice end 0.405 um from it, so a slice placed under
a strap keeps 0.26 um from the stack, above Mn.b (0.21 um).

3 Rotated blocks
================

``ritog_tff2_rot`` (21.12 um by 7.56 um) and ``ritog_tspc2_rot`` (13.92 um by
7.56 um) are blocks of two rows (LEF class BLOCK) that tie their own wells.
Their Metal1 rails are 0.44 um wide and run across the full width, VSS on the
bottom and top edges and VDD on the middle line, as in a row placed R0 with a
row placed MX above it. The block's rows alternate in the same way from row 0
(R0, VSS at the bottom), so every even row starts on a VSS rail. Each block is
therefore placed in R0 with its lower left corner on an even row and on the
0.48 um site grid. ``block/flow.tcl`` fixes both (status FIRM) before the taps
are inserted, and stops on an odd row. Their places are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Lower left corner
     - Die coordinates
   * - ``rotated_stage``
     - ``ritog_tff2_rot``
     - site 36, row 8
     - 37.44 um, 49.14 um
   * - ``fast_rotated_stage``
     - ``ritog_tspc2_rot``
     - site 44, row 2
     - 41.28 um, 26.46 um

Both blocks lie between the two TopMetal1 straps, so that no via stack from
a rail to TopMetal1 is built beside their own Metal2 to Metal4 wiring. They
lie at least 26 um inside the die's edges, where the pins are placed.

``tapcell`` runs with no halo. It cuts the rows that a block covers, and sets
an end cap against each side of the block, whose ``ntap1`` and ``ptap1`` then
tie the wells of the cut rows next to the block. The rows below and above run
on, and their rails lie on the block's bottom and top rails.

``pdngen`` takes a block's pins as obstructions, and ends each Metal1
follow-pin 0.44 um short of the block. The end cap's own rails (0.96 um long)
cover that gap and abut the block's rails, so in the merged GDS every rail of
a block is one Metal1 shape with the follow-pin on the same line, and a block
needs no grid of its own. A macro grid (``define_pdn_grid -macro``) cannot
join them, because ``add_pdn_connect`` places vias between two layers only,
and a strap over a block would cross its inner wiring. A rail left apart would
show in LVS of the merged block as a supply net of its own.

4 Flow
======

``make block`` runs the flow in one run folder, ``build/block``, which it
empties first. The steps are given in the table below.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Writes
   * - floorplan, rotated blocks, taps and end caps, power grid, pins, global and detailed placement, fill
     - OpenROAD (``place_inst``, ``tapcell``, ``pdngen``, ``global_placement``, ``detailed_placement``, ``filler_placement``)
     -
   * - global and detailed routing, which must leave no violation
     - OpenROAD (``global_route``, ``detailed_route``)
     - ``5_route_drc.rpt``, ``6_final.odb``, ``6_final.def``
   * - parasitic extraction with the platform's ``rcx_patterns.rules``
     - OpenRCX (``extract_parasitics``)
     - ``6_final.spef``
   * - the DEF over the LEF views, each cell replaced by its GDS
     - KLayout (``block/merge_gds.py``)
     - ``6_final.gds``
   * - the kit reference's feedback wire
     - ``ritog wire``
     - ``kit_reference_wire.rst``

The database and DEF are written before the extraction, because OpenRCX
reorders the wires, and a DEF written after it lacks the router's minimum-area
patches (M2.d and M3.d then fail in DRC). ``block/merge_gds.py`` refuses a DEF
that places a cell for which no LEF macro was read, because KLayout places such
a cell as an empty dummy, and mirrored rows then land one row too low.

``signoff``'s check ``routed`` runs the kit's DRC deck and LVS on
``6_final.gds`` against a netlist made from ``6_final.odb`` and the cells'
schematics. Both files are named under ``[routed]`` in ``signoff/ritog.toml``.
Nothing that the flow writes is committed.

5 Kit reference wire
====================

The net ``kit_feedback`` is the wire that the router gives the kit's
flip-flop when it is fed back on itself, as the receiver team builds its
dividers today. ``ritog wire`` reads its capacitance and its resistance from
``Q_N`` to ``D`` from the SPEF, and compares both with a hand estimate from the
routed segments, the technology LEF's capacitance per area and edge, and the
sheet and via resistance of the typical style of the kit's Magic extraction
file (``ihp-sg13g2-extract.tech``).

The technology LEF gives each via the kit's high-resistance corner (20 Ohm a
cut, against 9 Ohm typical), and OpenRCX takes that value. The flow therefore
sets each via's resistance from the typical style of the same Magic file
before it extracts, so that the wire is extracted at the typical corner,
which Magic uses for the library's cells too. ``make block`` fails when the two differ by
more than a factor of 1.5. ``make docs`` copies the report into
``doc/kit_reference_wire.rst``.

6 Results
=========

The figures below come from ``make block`` at commit 505ab64 with changes,
2026-12-21, run on a machine of 8 cores, where the whole target took about
12 s. With a clock defined on the port ``clk``, OpenSTA finds the ``CLK``
pins of both rotated blocks on the net ``clk_buffered`` as register clock
pins, with their arcs from the committed Liberty. The block holds 434
instances, and the table gives them by cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
   * - ``ritog_tff2``, ``ritog_tspc2``
     - 3, 1
   * - ``ritog_tff2_rot``, ``ritog_tspc2_rot``
     - 1, 1
   * - ``ritog_tap``
     - 28
   * - ``ritog_endcap``
     - 38
   * - ``ritog_fill4``, ``ritog_fill2``, ``ritog_fill1``
     - 301, 37, 12
   * - ``sg13g2_dfrbp_1``, ``sg13g2_buf_4``, ``sg13g2_buf_1``, ``sg13g2_tiehi``
     - 1, 3, 7, 1

The die is 100.80 um by 94.50 um, of which the core takes 3429 um2, its logic
cells 849 um2 (the two rotated blocks 258 um2 of it) and its taps and end caps
240 um2 more. The router left no violation and 666 um of signal wire. The kit
reference's feedback wire is 11.04 um of Metal3 with four vias, 1.13 fF and
41.0 Ohm from ``Q_N`` to ``D``. ``signoff run signoff/ritog.toml --only routed``
passed on this block with 11 of 11 items, the kit's DRC deck clean and LVS
matching 256 devices.
