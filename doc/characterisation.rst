================
Characterisation
================

1 Design
========

Every divider with logic is characterised into one Liberty file a corner,
``lib/ritog_CORNER.lib``, at the two core corners ``typ_1p20V_25C`` and
``slow_1p08V_125C``. The runs use ngspice 45 on the netlist that ``signoff
extract`` writes (``build/extracted/CELL.spice``), with the kit's model
sections for the corner, ``.option seed=1``, one ngspice thread a run and one
run folder a run under ``build/char``. Runs go to a pool with one worker a core.
``make lib`` writes ``build/lib``, and ``make refresh`` copies the rebuilt LEF
and Liberty over the committed ones and then writes ``verilog/ritog.v`` from the
committed typical Liberty. Sign-off holds the committed files to the rebuilt
ones (``[[rebuilt]]``), so ``make test`` characterises on every run.

A divider is an ``ff`` group whose next state is the inverted state, clocked on
the edge given for it in ``ritog/slices/__init__.py`` (the falling edge for
``ritog_tff2``). It starts in state 0, which the nets under ``start`` in
``signoff/ritog.toml`` hold at power-up. The same nets set the state of every
characterisation run.

2 Grid and runs
===============

Slews are taken from 20 to 80% of the swing, and delays from the input's to the
output's mid-rail crossing, as in the kit's Liberty. Input edges are straight
ramps. The table below gives the axes of every table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Input slew
     - 10, 40, 120 ps
   * - Output load
     - 1, 4, 10 fF, on Q and QN together
   * - ``max_capacitance`` on Q and QN
     - 10 fF, the stated load of a drive-1 divider

The runs of one cell at one corner are given in the table below. Time steps are
1/100 of the clock period of each run, with gear integration at a relative
tolerance of 1e-4 and a charge tolerance of 1e-16 C. The coarser default charge
tolerance stops the slow-corner pulse runs with a time step too small.

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Stimulus
     - Gives
   * - Table
     - 9, one a grid point
     - five clock edges 1 ns apart at the grid slew, both outputs at the grid load
     - delay and slew of Q and QN, rise and fall; internal energy; clock energy;
       pin capacitance
   * - Pulse width
     - 12 bisections of 9 runs
     - one high or one low clock pulse from each state, at each slew
     - ``min_pulse_width``, high and low
   * - Leakage
     - 2
     - a walk through the four states, then an operating point of each
     - ``leakage_power`` in each state and their mean
   * - Energy check
     - 1
     - 10 cycles of a 1 GHz clock at 40 ps and 4 fF
     - the cross-check of Section 4

3 Definitions
=============

The figures are defined as the table below gives them. Every entry that
``signoff``'s check arcs simulates again is defined as that check measures it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Internal energy of Q and QN
     - The supply's energy in a window from 0.4 ns before to 0.8 ns after an
       active clock edge, less the standing current and less the load's CV2 of
       the rising output. Both outputs switch on every active edge, so half of
       it goes to the edge of Q and half to the opposite edge of QN.
   * - Clock energy (``rise_power`` of CLK for ``ritog_tff2``)
     - The supply's energy on the clock edge that switches no output, the mean
       of two such edges. There is no table for the other edge, whose energy
       lies in the output tables.
   * - Pin capacitance of CLK
     - The clock source's charge over one edge divided by VDD, at 40 ps and
       1 fF, the mean of the rising and of the falling edges.
   * - Leakage
     - VDD times the supply current at an operating point in each of the four
       states (clock low or high, state 0 or 1). The nets of each state are
       taken from a transient walk through them and given as ``.nodeset``.
   * - ``min_pulse_width``
     - The shortest pulse, measured between mid-rail crossings, after which Q
       ends at the new state with a delay no more than 10% above that of a
       1 ns pulse. It is found by bisection in 8 logarithmic steps between
       2 ps and 1 ns, from state 0 and from state 1, and the longer of the two
       is given.

4 Energy cross-check
====================

Signoff compares the output energies of a rise and a fall together, but it
cannot reach the clock energy of ``ritog_tff2``, because every falling clock
edge switches the outputs. A second simulation stands in. A free-running clock
of 10 cycles at 1 GHz, 40 ps slew and 4 fF on each output gives the supply's
energy a cycle over the last 8 cycles. The tables give the same cycle as one
clock energy, half the four internal entries of Q and QN, and one CV2 of the
load. ``ritog lib`` fails when the two differ by more than a factor of 1.15,
which a doubled or a left-out share of the clock or output energy exceeds.

5 Results of ritog_tff2
=======================

The figures below were made by ``make lib at commit 7ab9ce4`` (through ``make
refresh``) on 8 cores, where ``ritog lib`` took 22 s for both corners. Another
``make lib`` on the same code took 29 s and 159 CPU seconds with drawing and
extraction, and gave the same Liberty. Delays and slews are given at the
smallest grid point (10 ps, 1 fF) and the largest (120 ps, 10 fF).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - CLK to Q, rise (smallest / largest)
     - 130.3 / 228.5 ps
     - 207.5 / 338.7 ps
   * - CLK to Q, fall
     - 159.3 / 260.2 ps
     - 254.5 / 391.5 ps
   * - CLK to QN, rise
     - 233.8 / 319.9 ps
     - 374.5 / 485.5 ps
   * - CLK to QN, fall
     - 201.9 / 287.0 ps
     - 323.7 / 435.1 ps
   * - ``min_pulse_width`` high at 10 ps (40 / 120 ps)
     - 88.3 ps (92.6 / 150.5 ps)
     - 146.9 ps (146.9 / 191.9 ps)
   * - ``min_pulse_width`` low at 10 ps (40 / 120 ps)
     - 107.2 ps (112.5 / 170.0 ps)
     - 170.0 ps (174.1 / 211.5 ps)
   * - Leakage, mean of the states (least / most)
     - 413 pW (399 / 437 pW)
     - 2366 pW (2191 / 2544 pW)
   * - CLK capacitance
     - 3.59 fF
     - 3.49 fF
   * - Energy a clock cycle at 40 ps and 4 fF, free-running / from the tables
     - 56.89 / 56.86 fJ
     - 46.17 / 46.13 fJ

QN is slower than Q by one inverter, since QN is buffered from the slave's
second latch node. Both outputs are off the loop.

6 Verilog model
===============

``verilog/ritog.v`` holds a model of every slice. A divider is one state bit
that starts at 0 and inverts on its clock edge, with Q and QN buffered from it.
Its ``specify`` block gives the delays of CLK to Q and to QN at the middle grid
point (40 ps, 4 fF) of the typical Liberty, and the high and low pulse widths
at 10 ps as ``$width`` checks. The tap, end cap and fill slices are empty
modules, as the kit's fill cells are.

7 Open items
============

The Liberty has no ``min_period`` yet. It is to be the reciprocal of the
maximum toggle rate from the rate search of the divide bench, at the slowest
characterised slew and the stated load, and until then timing analysis can
accept a clock faster than the loop toggles (case 18 of the design review).
The tap, end cap and fill slices have no Liberty, since they have no pins but
the supplies and the block flow places them from their LEF.
