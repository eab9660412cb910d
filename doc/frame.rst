============================
Slice frame and first slices
============================

1 Frame
=======

Every CMOS slice is one row of the kit's ``CoreSite`` high and a whole number
of sites wide, so that it abuts the kit's standard cells and its own kind in
any flip. The frame is held in ``ritog/frame.py`` and is checked against the
rule table each time a slice is drawn. Its values are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``CoreSite``, 0.48 um by 3.78 um
   * - Height
     - 9 Metal1 tracks of 0.42 um, 3.78 um
   * - Width
     - a whole number of sites, set by the column compactor
   * - Rails
     - Metal1, 0.44 um wide, centred on the bottom edge (VSS) and the top edge (VDD), across the whole width
   * - NWell
     - y from 1.75 um to 4.17 um, 0.24 um past each side edge
   * - pSD over the PMOS
     - y from 1.76 um to 3.60 um, 0.07 um past each side edge
   * - pSD under VSS
     - y from -0.18 um to 0.18 um, 0.07 um past each side edge
   * - Signal pins
     - Metal1, each covering at least two crossings of a Metal1 track (y = k x 0.42 um) and a Metal2 track (x = 0.24 um + k x 0.48 um)
   * - Boundary
     - ``prBoundary`` (189/4) equal to the outline

2 Device rows and lanes
=======================

Between the rails a slice holds an NMOS row, a PMOS row and three gate-contact
lanes: BL under the NMOS, ML between the rows and TL over the PMOS. Metal2 and
Metal3 run along BL, ML and TL and along three more lanes over the rows (N1,
P1 and P2).
Every edge of a row and every lane is derived from the rule table in
``ritog/frame.py`` (class ``Plan``), so a changed rule moves them. A gate shared
by both rows is contacted in ML. A gate contacted in BL or TL leaves ML free
for Metal1 wires and straps. Source and drain straps are vertical Metal1, and a
strap that carries a net between the rows runs through ML.

Devices are placed as columns (a contact column or a gate column) by the
compactor of ``ritog/draw/row.py``, which gives each column the least x that
keeps its shapes at the rule table's spacings from every column before it.
Two contact columns in a row never share a diffusion.

3 Ties, end caps and fill
=========================

CMOS row slices carry no tie, except one wider than 20 um (``ritog_tff2``,
Section 4), which ties itself as the tap slice does. ``ritog_tap`` is two sites wide and holds one
``ntap1`` under VDD and one ``ptap1`` under VSS, each an Activ strip from edge
to edge with one contact centred on each site, where the kit's row cells put
theirs, so that the ties of two rows sharing a rail meet contact for contact.
Latch-up rule LU.b allows 20 um from any N+ Activ to a substrate tie, so a row
carries a tap slice or an end cap at least every 36 um. In a placed block
OpenROAD's ``tapcell`` inserts them, with a tap every 36 um along each row and
the rows offset by half that.

Every CMOS slice, the tapless ones included, draws the ``ptap1``'s pSD under
VSS (y from -0.18 um to 0.18 um, 0.07 um past each side edge), as the kit's row
cells do. A kit cell one site wide (``sg13g2_fill_1``) carries a pSD of only
0.22 um2 there, under pSD.k, and relies on its neighbours to continue it. The
strip holds no Activ, so it changes no device.

``ritog_endcap`` closes a row. It is two sites wide and holds one ``ntap1`` and
one ``ptap1``, like the tap slice, but it is drawn as the left end of a row,
where its NWell and pSD end at its outer edge instead of reaching past it, so
that the wells of a block's rows close inside its outline. At the right end it
is placed mirrored, as OpenROAD's ``tapcell`` and the abutment rows of
``signoff`` place it. Its ``ntap1`` stops 0.24 um short of the outer edge
(NW.e) and its ``ptap1`` 0.21 um (Act.b from a neighbour's edge-to-edge tie).
Both run to the inner edge, and both hold their contacts on site centres as
every tie of the kit does, because a contact off the site centre comes 0.08 um
from a kit cell's contact across a shared rail, under Cnt.b.

``ritog_fill1``, ``ritog_fill2`` and ``ritog_fill4`` are one, two and four sites
wide. They hold the rails, the NWell, the pSD over the PMOS row and the pSD
strip under VSS, and no Activ, so that the wells and implants of a row run on
unbroken across a gap.

The classes that the LEF gives these slices are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Slice
     - Width
     - LEF class
   * - ``ritog_tap``
     - 2 sites, 0.96 um
     - ``CORE WELLTAP``
   * - ``ritog_endcap``
     - 2 sites, 0.96 um
     - ``ENDCAP PRE``
   * - ``ritog_fill1``, ``ritog_fill2``, ``ritog_fill4``
     - 1, 2 and 4 sites
     - ``CORE SPACER``

4 ritog_tff2
============

``ritog_tff2`` is the static CMOS master-slave toggle flip-flop, a divider by
2 on the falling edge of CLK. The master latch is transparent while CLK is
high. Each latch is a transmission gate with a clocked keeper, followed by a
forward inverter. The master's input D is an inverter of the slave's output
S2, so that a driven node and not the slave's latch node charges the master's
transmission gate. Q and QN are inverters of the slave's two latch nodes, so
that the stated load of 10 fF on each stays off the loop. Its ports are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q toggles on its falling edge
   * - Q
     - output
     - divided clock
   * - QN
     - output
     - divided clock, inverted
   * - VDD, VSS
     - supply
     - 1.20 V typical, 1.08 V slow

The devices are sized for the rate of 3.7 GHz typical with 10 fF on both
outputs. The finger plan is given in the table below, as ``SIZES`` in
``ritog/slices/tff2.py`` and ``cells/ritog_tff2.cdl`` hold it.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS fingers
     - PMOS fingers
   * - Clock buffer, first stage (CLK to CKNB, CKNT)
     - 1 + 4 of 0.60 um
     - 1 + 4 of 0.90 um
   * - Clock buffer, second stage (CKNT to CKPB, CKPT)
     - 2 + 2 of 0.60 um
     - 2 + 2 of 0.90 um
   * - Master transmission gate
     - 3 of 0.50 um
     - 3 of 0.75 um
   * - Slave transmission gate
     - 4 of 0.375 um
     - 4 of 0.90 um
   * - Keepers (master; slave)
     - 0.50 um; 0.30 um, stacked
     - 0.45 um, stacked
   * - Forward inverters (MB, S2)
     - 3 of 0.60 um
     - 3 of 0.90 um
   * - Feedback inverter (D)
     - 2 of 0.50 um
     - 2 of 0.75 um
   * - Output first stages (S2 to S3, S3 to S4)
     - 2 of 0.50 um
     - 2 of 0.75 um
   * - Output inverters (S3 to Q, S4 to QN)
     - 3 of 0.50 um
     - 3 of 0.75 um

A transmission gate's columns are split: the NMOS gate is contacted in BL and
the PMOS gate in TL, and each lane joins its gates in Metal2. A keeper's
clocked gates sit in the same two lanes, but with the clocks swapped, so the
clock buffer drives four copies of the clock, each serving gates in one lane
only (CKNB and CKPB in BL, CKNT and CKPT in TL). The master's keeper and the
slave's transmission gate share CKNB and CKPT, which reach them over the
master's wires on Metal3 and come down in N1 and P2. Splitting the first
stage this way also keeps the slave's NMOS clock CKNB lightly loaded, which
speeds the fall of S1 at a 50% input edge. With the second stage fed
from CKNB instead, Q's rising edge at 3.7 GHz and a 50% edge took 129 ps from
10 to 90% and the cell failed the level window of the divide criterion.

Both outputs are buffered from S2 alone. S2 drives a two-finger inverter to
S3, which drives the Q inverter and a second two-finger inverter to S4, which
drives the QN inverter. S1 carries no output gate, because at a 50% input
edge the slave's transmission gate closes before S1 has fallen to 0 V, and an
output taken from S1 failed the divide criterion in mismatch. S2 is restored
to the rail by the forward inverter. The failure and the figures before and
after are given in the characterisation document, Section 6.4.

The slice is 66 sites wide, more than LU.a and LU.b allow from a tie outside
it (20 um), so it carries an ``ntap1`` and a ``ptap1`` under its rails from
edge to edge, drawn as the tap slice draws them. Signoff's DRC of a fill slice
places it between two copies of the narrowest row cell with taps only at the
row's ends, which a tapless cell of this width fails. Its width and area are
those of ``lef/ritog.lef``.

5 ritog_tspc2
=============

``ritog_tspc2`` is the true single-phase clock divider by 2, on the rising
edge of CLK. A clock buffer of two inverters (CLK to CKN to CKI) drives the
core, so that the core sees nearly the same edge whatever the input edge. The
master half holds the first two stages. Stage 1 is a clocked PMOS latch (MP1
on F in series with MP2 on CKI pulls node A up, MN1 on F pulls it down), and
stage 2 precharges node B while CKI is low and evaluates through MN3 (on CKI,
next to B) and MN2 (on A). The slave half is stage 3, whose node F is pulled
up by MP4 on B and down through MN4 (on CKI) and MN5 (on B). F feeds stage 1
and is the only net of the loop that leaves it: FN is an inverter of F and FP
an inverter of FN, QN is driven from FN and Q from FP, so that the stated load
of 10 fF on each output stays off the loop. While CLK is low a keeper holds F
from FN. MPK1 (on CKI) and MPK2 (on FN) in series pull F up, and MNK (on FN)
pulls it down through MN5, which the precharged B keeps on. The keeper is off
while CLK is high, so it does not oppose F's edges. As VDD ramps with CLK low
the keeper takes F to VDD, so Q, the inverse of F, stays low and the slice
powers up in state 0, as its ``start`` in ``signoff/ritog.toml``, its Liberty
and its Verilog model take it. The power-up rows of ``signoff/ritog.toml``
hold F above 90% of VDD and exactly one transition of Q at each of the first
three clock edges, at both corners with supply ramps of 0.3, 10 and 200 ns, in
both placements. The ports are those of ``ritog_tff2``.

The finger plan is given in the table below, as ``SIZES`` in
``ritog/slices/tspc2.py`` and ``cells/ritog_tspc2.cdl`` hold it.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS fingers
     - PMOS fingers
   * - Clock buffer, CLK to CKN
     - 2 of 0.50 um
     - 2 of 0.75 um
   * - Clock buffer, CKN to CKI
     - 4 of 0.50 um
     - 4 of 0.75 um
   * - Stage 1 (MN1; MP1, MP2)
     - 1 of 0.60 um
     - 2 of 0.75 um; 3 of 0.835 um
   * - Stage 2 (MN3, MN2; MP3)
     - 3 and 3 of 0.50 um
     - 2 of 0.60 um
   * - Stage 3 (MN4, MN5; MP4)
     - 2 and 2 of 0.60 um
     - 2 of 0.90 um
   * - Keeper (MNK; MPK1, MPK2)
     - 1 of 0.30 um
     - 1 and 1 of 0.30 um
   * - FN
     - 2 of 0.67 um
     - 2 of 0.60 um
   * - FP
     - 2 of 0.325 um
     - 2 of 0.49 um
   * - QN and Q
     - 4 of 0.40 um each
     - 4 of 0.60 um each

F rises one stage later than it falls, since it waits for B to evaluate. With
FN's NMOS at 0.40 um a finger, the output driven from FN was high for 176 ps
of its 400 ps period at 5 GHz and 25% edges, typical corner, and fell below
90% of VDD inside the criterion's high window. The wider FN NMOS speeds the
path that starts when F rises, so that output was then high for 195.7 ps and
the other for 202.6 ps, before the keeper. Widening the output inverters as
well skewed them too far the other way.

The slice is 46 sites wide (22.08 um), so a PMOS at one end lies more than
LU.a allows from a tap beyond the other end, and it carries an ``ntap1`` and a
``ptap1`` under its rails as ``ritog_tff2`` does. While CLK is high, A and B
are held by their charge alone, so the cell also has a lowest input rate. At
25% edges it divides down to 0.830 MHz typical and 1.070 MHz slow, from
power-up and from each state, and fails at 0.826 and 1.064 MHz.
``ritog_tspc2_rot``, searched from power-up only, divides down to 0.852 MHz
and fails at 0.848 MHz typical, with the row cell's figures slow. That floor is set by the slow clock edge, 230 to 300 ns long there. Q
falls as CLK passes mid-swing on its way down and comes back high within
0.4 ns, and with 2% edges the cell divides at the failing rates. With 25 ns
edges it divides at 0.2 MHz at both corners. Below that rate the bench's time
step, a hundredth of the period, decides some runs, so no lower floor is
given. The row ``tspc2_divides_slowly`` of ``signoff/ritog.toml`` holds the
cell to 100 MHz, far above both floors, so it only catches a gross loss of the
dynamic nodes (case 40 of the design review). The figures come from
bisections and single runs of the divide bench on the extracted netlists of
commit 3c59979. The maximum toggle rates are given in
``doc/characterisation.rst``, Section 6.

The output straps of Q and QN reach the Metal1 track at y = 1.26 um, so that
each pin covers three track crossings (0.42, 0.84 and 1.26 um). Those upper
crossings lie under the output's own Metal2 (its pad in N1 and the bar up to
P1), so each pin also carries a Metal2 port on that bar, where the router
takes the output (cases 43 and 64 of the design review). Both changes are in
``ritog/slices/tspc2.py`` (``pin``, ``PIN_TRACK``), and the cell was extracted
and characterised again.

6 Placements
============

A divider is drawn as a master half and a slave half, each a function of its
slice module (``master`` and ``slave``) that draws its columns and wires into
a row. ``joins`` names the lane wires and routed nets that join the halves.
``ritog/synth.py`` places the halves in two ways.

- The linear placement puts both halves in one row, the slave right of the
  master, and draws the joins as lane wires and routed nets of that row. It is
  the row cell ``ritog_tff2`` or ``ritog_tspc2``. Rebuilt through the
  synthesiser, both cells were compared with the GDS drawn before it by
  KLayout's ``LayoutDiff`` at commit b272df7, and both were identical.
  Both cells changed after that comparison, and both were signed off again:
  ``ritog_tspc2`` by its output straps and their Metal2 port and later by its
  keeper (Section 5), and
  ``ritog_tff2`` by its master keeper's NMOS, widened from 0.30 to 0.50 um so
  that both placements settle in state 0 as VDD ramps at both corners (case 56
  of the design review).
- The rotated placement puts the master in a lower row and the slave in an
  upper row, turned by 180 degrees, so that the rows share the VDD rail. The
  slave's terminals then lie over the master's in the same order, and every
  join whose ends lie in both rows becomes a link that crosses the shared rail.
  It is the block ``ritog_tff2_rot`` or ``ritog_tspc2_rot``.

A link is drawn as a stub in each row, from the terminal's highest free end up
to the shared rail, and a jog along the rail's centre line between the two
stubs. A stub takes the lowest metal that is free in its column from that end
up (Metal2, then Metal3 over a via stack, then Metal4, which no row uses), and
both stubs of a link take the same metal where both columns allow it, so that
the link needs no via over the rail. The synthesiser tries every offset of
one row against the other in steps of a site and keeps the one with the
shortest jogs that leaves no wire of another net, and no notch of its own net,
closer than its metal's spacing. A jog that needs a via is either zero or at
least 0.61 um long, so that its two vias never merge. Each row of a block is
closed by ``ritog_endcap`` at both ends (mirrored at the right end, and turned
with the row in the upper row), carries the half's own ties under its rails
from edge to edge, and is squared to the block's width by fill. The block
draws its own three rails (VSS, VDD, VSS) across its width and its outline.

The rotated placements are blocks (LEF ``CLASS BLOCK``, ``row = false`` in
``signoff/ritog.toml``), which ``signoff`` judges alone with their wells tied
inside, and the routed block places them as macros. A double-height row cell
was not tried. The blocks are given in the table below, with widths from the
drawn layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Width
     - Height
     - Area
     - Links between the halves
   * - ``ritog_tff2_rot``
     - 44 sites, 21.12 um
     - 2 rows, 7.56 um
     - 159.67 um2
     - MB, D, CKNB, CKPT, CKNT, CKPB
   * - ``ritog_tspc2_rot``
     - 29 sites, 13.92 um
     - 2 rows, 7.56 um
     - 105.24 um2
     - F, B, CKI

The static divider's clock buffer stays in its master half, so its four clock
phases cross the rail beside MB and D. The master's keeper and the slave's
transmission gate share CKNB and CKPT, and the master's transmission gate and
the slave's keeper share CKNT and CKPB, so each pair of phases crosses in one
column. Both halves contact their NMOS clock gates in lane BL, which the turn
puts at the block's outer edges, so CKNB (Metal3) and CKPB (Metal4) run the
height of both rows, from y = 0.96 and 0.36 um to 7.20 um. The links from
lane TL next to the rail (CKNT and CKPT, and F in ``ritog_tspc2_rot``) are
1.7 to 1.9 um long along their centre lines.

The two placements have the same circuit but not the same drawn halves. The
stubs are columns' shapes, so the compactor places the columns of a half
differently in the two placements (38 of the static slave's 45 columns move by
up to 0.32 um), and each row of a block routes only its own nets, so a net
inside a half can take another lane (X1 of ``ritog_tspc2`` runs on Metal3 in
the row cell and on Metal2 in the block). The extracted capacitance and the
junction areas of nets inside the halves therefore differ between the
placements as well (case 62 of the design review). The drawn lengths, the extracted capacitance of each link and the
rates of both placements are given in ``doc/placements.rst``.
