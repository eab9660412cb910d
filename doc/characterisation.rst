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
``make lib`` writes ``build/lib`` when a Liberty file there is missing or older
than an extracted netlist, the LEF, the characteriser, the sign-off
configuration or ``build/kit.stamp``, and ``make signoff`` does the same before
it signs off. The stamp holds ``PDK_ROOT``, a hash of the kit's model cards and
compiled device models, and the version of ngspice, and it is written anew only
when that text changes. The kit's files carry no useful time of their own. ``make
refresh`` copies the rebuilt LEF and Liberty over the committed ones and then
writes ``verilog/ritog.v`` from the committed typical Liberty. Sign-off holds
the committed files to the rebuilt ones (``[[rebuilt]]``), so ``make test``
characterises on every run from a fresh clone.

A divider is an ``ff`` group whose next state is the inverted state, clocked on
the edge given for it in ``ritog/slices/__init__.py`` (the falling edge for
``ritog_tff2`` and the rising edge for ``ritog_tspc2``). It starts in state 0,
which the nets under ``start`` in ``signoff/ritog.toml`` hold at power-up. The
same nets set the state of every characterisation run. State 0 at power-up
is checked at the two corners only, in the nominal netlist. A divider has no
reset, and ``ritog_tff2`` powers up in state 1 with typical devices at 1.08 V
and 125 C, and in some mismatch samples at the slow corner.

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

The runs of one cell at one corner are given in the table below. The table,
pulse-width and leakage runs start from a settled state that the walk
measures. Their ``.ic`` lines set every inner net and both outputs to the
levels 0.9 ns after the walk's edge into that state. The walk and the energy
check start from the start nets of state 0. The time step of the walk, table,
pulse-width and energy runs is at most 50 ps, and gear integration at a
relative tolerance of 1e-4 and a charge tolerance of 1e-16 C takes shorter
steps at the edges. The coarser default charge tolerance stops the slow-corner
pulse runs with a time step too small. The divide and power-up runs keep the
divide bench's step of 1/100 of the input period (Section 5), which is 100 ps
for the power-up run.

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Stimulus
     - Gives
   * - Walk
     - 1
     - three clock edges 1 ns apart from the start nets
     - the settled levels of the four states (clock low or high, state 0
       or 1), from which the other runs start
   * - Table
     - 9, one a grid point, in 3 processes (one a slew, its loads in turn)
     - three toggles (six edges 1 ns apart) at the grid slew from state 0
       with the clock low, both outputs at the grid load, each arc taken on
       its last toggle
     - delay and slew of Q and QN, rise and fall; internal energy; clock
       energy; pin capacitance
   * - Pulse width
     - 6 searches (high and low at each slew), each starting with one
       process a state that runs a 1 ns pulse, the committed width and the
       grid width below it; a search that must go on runs a pulse a process
     - one high or one low clock pulse from the settled state, clock resting
       low before a high pulse and high before a low one
     - ``min_pulse_width``, high and low
   * - Leakage
     - 1 to 3
     - an operating point of the four states, set from the walk
     - ``leakage_power`` in each state and their mean
   * - Energy check
     - 1
     - 10 cycles of a 1 GHz clock at 40 ps and 4 fF
     - the cross-check of Section 4
   * - Power-up
     - 1
     - VDD ramped from 0 V over 10 ns with CLK low and every node at 0 V,
       until 20 ns
     - a check that the divider settles in state 0
   * - Shortest period
     - two divide runs, or a longer search
     - the divide bench of Section 5 at 50% edges and 10 fF, from power-up
     - ``min_period``

Runs that share a circuit and a start share one ngspice process, which
changes only the clock source and the loads between them (``alter``), so the
kit's models are read once. The Liberty files of both corners made this way
at commit a5ed4ba hold the same figures as those of ``make refresh`` at commit
3ca2967, which ran one process a run.

Both searches run on fixed grids and start from the figure that the committed
Liberty file of the corner gives for the cell (``ritog lib --prior``). Each
steps out from that figure by strides that double until it holds a passing and
a failing point next to each other, and then bisects. When the figure is still
right, the search costs two runs for ``min_period`` and six pulses in two
processes for a pulse width. Where pass and fail change only once along the grid, as the
searches take them to, the result is the same grid point from any start. A
cell that the committed files do not hold is searched from the specification's
rate and from the middle of the pulse-width grid. A committed file that cannot
be read stops ``ritog lib``.

3 Definitions
=============

The figures are defined as the table below gives them. Every entry that
``signoff``'s check arcs simulates again is defined as that check measures it,
except that a delay, a slew and an output's energy are taken on a later
toggle of a table run, not on the first edge after the start nets. The
first edge misses the charge that earlier cycles leave on a dynamic cell's
inner nets. In ``ritog_tspc2`` the evaluation of B leaves the stack node X2
below 0 V, and B shares its charge at the next rising edge, which slows the
fall of F. ``ritog running`` (rows ``*_running_tables`` of
``signoff/ritog.toml``) holds every delay and slew table to the cell on a
running clock at 500 MHz and 1 GHz, within 5% or 2 ps.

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
       A state that the operating point loses, as a dynamic divider's can,
       is solved again with its floating gate nets held at their walked
       levels by sources, whose currents are left out. A state still lost is
       solved once more with gmin and source stepping off, so that Newton's
       method starts from the nodesets alone. A keeper's latch can need
       this, because the stepping can settle it in its other state.
   * - ``min_pulse_width``
     - The shortest pulse, measured between mid-rail crossings, after which Q
       ends at the new state with a delay no more than 10% above that of a
       1 ns pulse, from state 0 and from state 1. The widths are taken on a
       grid of 256 logarithmic steps between 2 ps and 1 ns, the points of a
       bisection in 8 steps (2.5% apart), and the shortest grid width that
       serves both states is given.
   * - ``min_period``
     - The reciprocal of the maximum toggle rate at the slowest edge of the
       divide bench (half the period) with 10 fF on both outputs, from
       power-up. Periods are taken on a grid of 0.2% steps of rate around the
       specification's rate, from half to three times it, each rounded to the
       six digits that the Liberty file carries. The period given is one at
       which the cell was run and divides, and the next shorter grid period
       was run and fails.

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

5 Divide bench and rate search
==============================

``ritog bench divide_tff2`` applies the divide criterion of the plan to the
extracted cell, with 10 fF on Q and on QN. The clock is a piecewise-linear
source of 50% duty whose edges each last the given share of the period (5, 25
or 50%, the last a triangle). From power-up the supply ramps from 0 V over the
first input period with every node at 0 V, and the clock starts after two
periods. From a state the nets under ``start`` are set for state 0, or
inverted for state 1. The run lasts 28 input periods of clock at a time step of
1/100 of the period. Over 8 output periods after 4 of settling, each period
between two rising mid-rail crossings must hold one falling crossing, last two
input periods within 1%, and stay above 90% of VDD from 0.1 to 0.4 of it and
below 10% from 0.6 to 0.9. Both outputs are judged. Under ``signoff`` the
bench reads ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and the corner's
``rate_tff2``, ``slew`` and ``from_state``, and prints ``divides = 1`` or
``divides = 0``. Where both outputs rise often enough to be judged, it also
prints ``high_level``, the least level of Q or QN in a high window, and
``low_level``, the greatest in a low window, as shares of VDD. They give the
margin to the 90% and 10% bounds.

``ritog rate`` finds the maximum toggle rate from power-up by bisection in 7
logarithmic steps between half and three times the specification's rate, so
its figure lies within 1.4% below the rate at which the divider stops. At the
typical corner and 50% edges the extracted ``ritog_tff2`` of commit 9987bea
divides at 4.200 GHz and fails from 4.221 GHz, and the 7-step search gives
4.167 GHz. Beside
the search it measures the second path, 1/(tCQ + tsu). tCQ runs from the
active clock edge to the fed-back net D in the loop, the later of D's rise
and fall, at half the rate with the same clock edges. tsu is the master's
setup time at D, with D driven from a source and the feedback inverter moved
to a net of its own: the least lead of D's edge before the clock edge at which
Q still follows within 10% of a long lead's delay, bisected in 8 logarithmic
steps between 1 ps and 0.9 ns for both senses of D, the later taken. The two
rates must agree within a factor of 1.5, or ``make rate`` fails. ``make rate``
checks ``ritog_tff2`` and ``ritog_tspc2``.

The loop is opened where the fed-back state enters the master, and the cut is
chosen by the divider's kind, so a placement such as ``ritog_tspc2_rot`` takes
the cut of ``ritog_tspc2``. In ``ritog_tff2`` the inverter that drives D is
moved to a net of its own, as above. In ``ritog_tspc2`` the fed-back node F is
also pulled down through MN4 to the stack node X3, so its drivers cannot be
moved. The slave keeps driving F and the output buffers instead, and the gates
on F of MP1 (on X1) and MN1 (on A) are moved to a net F_MASTER that the source
drives. tCQ then runs from the rising clock edge to F. The devices are found by
their terminals in the extracted netlist, and ``ritog rate`` fails when X1 or A
has no device with its gate on F or when a device line is garbled. A setup run
starts with the clock low, as the start nets take it, and ends on the active
edge at 1.5 ns, which for ``ritog_tff2`` follows a rising edge at 0.5 ns.
Where every lead on the grid still serves, the search gives its lowest point
(1.03 ps) and ``ritog rate`` prints that tsu is at most that.

Each delay is paired with the setup of the same sense of the data (a rising
fed-back net with the setup of a rising input), and the sense whose sum is the
longer gives the second path. The table below gives the figures at the
typical corner with 25% edges. Those of ``ritog_tff2`` come from ``make rate``
at commit f99ff39 on 8 cores, and those of the TSPC from ``ritog rate`` on the
extracted netlists of commit 3c59979, which holds the keeper, run four at a
time on 8 cores beside other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ritog_tff2``
     - ``ritog_tspc2``
     - ``ritog_tspc2_rot``
   * - Maximum toggle rate, 7-step search
     - 4.793 GHz
     - 6.298 GHz
     - 6.210 GHz
   * - tCQ, active CLK edge to the fed-back net
     - 161.5 ps
     - 137.5 ps
     - 138.6 ps
   * - tsu of the same sense
     - 11.2 ps
     - 1.0 ps, the bottom of its search
     - 1.0 ps, the bottom of its search
   * - Second path, 1/(tCQ + tsu)
     - 5.789 GHz
     - 7.221 GHz
     - 7.162 GHz
   * - Ratio of the two rates
     - 1.208
     - 1.147
     - 1.153
   * - Wall time of the run
     - 49 s
     - 87 s
     - 82 s

In the TSPC the longer sum is that of F rising, whose setup at F_MASTER lies
at the bottom of the search: the master still takes a rising F_MASTER 1.03 ps
ahead of the clock's mid-swing, because the clock buffer delays CKI behind
CLK, so that tsu is at most 1.03 ps and may be negative. F falls about 30 ps
sooner than it rises (103.3 against 131.7 ps in the run of case 66 of the
design review), and its setup of 5.1 ps does not make up the difference. The
second path therefore lies about 15% above the search, which is also held
back by the outputs' level windows (case 61 of the design review).

``ritog powerup ritog_tspc2`` checks that a TSPC divider comes out of power-up
in state 0 and divides from its first clock edge. The supply ramps linearly
from 0 V to the corner's VDD over the given time with every node at 0 V, and
CLK is held at 0 V through the ramp and for 2 ns after it. A 50% clock at
250 MHz with straight 40 ps edges then gives four active edges, with 10 fF on Q
and on QN and a longest time step of 20 ps. Under ``signoff`` the bench reads
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_VDD``, ``$SIGNOFF_DIR``
and the ramp from ``$SIGNOFF_RAMP``, and a missing or unreadable value fails
the run. A divider without the loop node F, such as ``ritog_tff2``, is
refused. The bench prints the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``f_level``
     - F as a share of VDD where the first clock edge begins
   * - ``q_level``
     - Q as a share of VDD at the same moment
   * - ``transitions_1`` to ``transitions_3``
     - Crossings of VDD/2 by Q in either sense over one input period from the
       start of the first, second and third active edge

A runt that passes VDD/2 and returns counts as two crossings. The limits
(``f_level`` at least 0.9, ``q_level`` within 0.1 of 0, exactly one crossing in
each period) are rows of ``signoff/ritog.toml`` at ramps of 0.3, 10 and 200 ns.

6 Results
=========

6.1 ritog_tff2
--------------

The Liberty figures below were those of the committed files, made by ``make
refresh`` on the tree that commit 9987bea holds (the files named ``make lib at
commit 9538c38 with changes``, the changes being the resize of Section 6.4) on
8 cores. Delays and slews are given at the smallest grid point (10 ps, 1 fF)
and the largest (120 ps, 10 fF).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - CLK to Q, rise (smallest / largest)
     - 174.5 / 236.9 ps
     - 281.3 / 355.6 ps
   * - CLK to Q, fall
     - 182.2 / 242.2 ps
     - 290.1 / 364.4 ps
   * - CLK to QN, rise
     - 218.8 / 273.5 ps
     - 348.3 / 413.8 ps
   * - CLK to QN, fall
     - 209.6 / 267.1 ps
     - 337.4 / 404.6 ps
   * - ``min_pulse_width`` high at 10 ps (40 / 120 ps)
     - 86.1 ps (86.1 / 140.0 ps)
     - 140.0 ps (140.0 / 170.0 ps)
   * - ``min_pulse_width`` low at 10 ps (40 / 120 ps)
     - 78.2 ps (90.4 / 158.0 ps)
     - 127.0 ps (133.3 / 191.9 ps)
   * - ``min_period``
     - 237.35 ps (4.213 GHz)
     - 394.20 ps (2.537 GHz)
   * - Leakage, mean of the states (least / most)
     - 1376 pW (1313 / 1434 pW)
     - 7932 pW (7038 / 8493 pW)
   * - CLK capacitance
     - 14.5 fF
     - 14.0 fF
   * - Energy a clock cycle at 40 ps and 4 fF, free-running / from the tables
     - 145.4 / 145.3 fJ
     - 117.6 / 117.6 fJ

The divide bench and the 7-step search of ``ritog/characterise/divide.py`` on
the extracted netlist of commit 9987bea gave the maximum toggle rates in the
table below. Each rate is the last passing point of the search. The second
path comes from ``make rate`` in the ``make test`` run at commit 7718233.

.. list-table::
   :header-rows: 1

   * - Start and edge
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - Power-up, 5%
     - 4.860 GHz
     - 2.980 GHz
   * - Power-up, 25%
     - 4.793 GHz
     - 2.938 GHz
   * - Power-up, 50%
     - 4.167 GHz
     - 2.519 GHz
   * - State 0 and state 1, 25%
     - 4.793 GHz
     - 2.938 GHz
   * - Second path at 25%, 1/(tCQ + tsu)
     - 5.816 GHz (tCQ 160.7 ps, tsu 11.2 ps), ratio 1.214
     -

QN is slower than Q by one inverter, since S4 lies one stage after S3. Both
outputs are off the loop. The CLK pin carries 14.5 fF, more than the stated
10 fF load of an output, so one ``ritog_tff2`` cannot clock another within
its ``max_capacitance`` (case 31 of the design review).

6.2 ritog_tspc2
---------------

The Liberty figures below are those of the committed files, made by ``make
lib at commit 3f7b4be with changes`` (the files name it, the changes being the
table runs of three toggles of Section 2) on 8 cores, where ``ritog lib`` took
143 s for the four dividers and both corners. Delays are given at the
smallest and the largest grid point.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - CLK to Q, rise (smallest / largest)
     - 240.1 / 298.6 ps
     - 390.0 / 460.2 ps
   * - CLK to Q, fall
     - 235.8 / 295.4 ps
     - 377.3 / 449.8 ps
   * - CLK to QN, rise
     - 186.9 / 246.8 ps
     - 298.7 / 370.6 ps
   * - CLK to QN, fall
     - 184.8 / 247.8 ps
     - 300.3 / 377.6 ps
   * - ``min_pulse_width`` high at 10 ps (40 / 120 ps)
     - 74.5 ps (80.1 / 143.4 ps)
     - 124.0 ps (127.0 / 174.1 ps)
   * - ``min_pulse_width`` low at 10 ps (40 / 120 ps)
     - 86.1 ps (88.3 / 143.4 ps)
     - 140.0 ps (140.0 / 174.1 ps)
   * - ``min_period``
     - 162.48 ps (6.155 GHz)
     - 269.17 ps (3.715 GHz)
   * - Leakage with CLK low, state 0 / state 1
     - 0.83 / 0.94 nW
     - 4.59 / 4.54 nW
   * - Leakage with CLK high, state 0 / state 1
     - 0.77 nW / 23.4 uW
     - 3.82 nW / 9.44 uW
   * - CLK capacitance
     - 4.81 fF
     - 4.65 fF
   * - Energy a clock cycle at 40 ps and 4 fF, free-running / from the tables
     - 99.89 / 99.54 fJ
     - 80.31 / 79.92 fJ

The keeper on F (``doc/frame.rst``, Section 5) and the later-toggle tables
changed the cell's figures against the Liberty of commit bb571ac. The keeper
loads F, and the later toggles add the charge that X2 shares with B (Section
3), so in both placements the edges that follow a fall of F (Q rising, QN
falling) are 5.6 to 10.1% later than before, against 2.6 to 4.5% for the
other edges. The first edge after the start nets, which signoff's check arcs
simulates, lies within 3.0% of the tables in the sign-off run of this
change.

``ritog rate`` (the divide bench and the 7-step search) on the extracted
netlists of commit 3c59979 gave the maximum toggle rates in the table below,
against the specification's 5.0 GHz typical and 3.0 GHz slow. The second path
is ``ritog rate``'s own, at 25% edges. The searches from state 0 and state 1
were not run again after the keeper.

.. list-table::
   :header-rows: 1

   * - Cell, start and edge
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - ``ritog_tspc2``, power-up, 5% and 25%
     - 6.298 GHz
     - 3.941 GHz
   * - ``ritog_tspc2``, power-up, 50%
     - 6.124 GHz
     - 3.674 GHz
   * - ``ritog_tspc2_rot``, power-up, 25%
     - 6.210 GHz
     - 3.941 GHz
   * - ``ritog_tspc2``, second path, 1/(tCQ + tsu)
     - 7.221 GHz (tCQ 137.5 ps), ratio 1.147
     - 4.474 GHz (tCQ 222.5 ps), ratio 1.135
   * - ``ritog_tspc2_rot``, second path
     - 7.162 GHz (tCQ 138.6 ps), ratio 1.153
     - 4.438 GHz (tCQ 224.3 ps), ratio 1.126

Each setup of the second path lies at the floor of its search (1.0 ps), so
the second path is a bound. Before the keeper the search gave 6.568 GHz
typical and 4.052 GHz slow at 25% edges.

The leakage of a dynamic divider depends on where the clock stops. With CLK
low the keeper holds F, so both states are static. With CLK high in state 1
(F low), nothing drives A and B, and at the operating point A sits at 0.02 V
and B at 0.64 V, where the cell draws 23 uW through devices that are half on.
That state dominates the mean in the Liberty (5.85 uW typical). The state with
CLK high and state 0 is lost at the operating point, and its leakage is taken
with B held (Section 3). The state with CLK low and state 0 is lost at the
first operating point too, where gmin stepping turns the keeper's latch over,
and is solved by Newton's method from its nodesets. Signoff compares only the
states that its own operating point holds. A clock stopped high loses the
state within 10 us to 1 ms, so the figures of a stopped clock hold only for
that long (case 39 of the design review).

6.3 Refresh with the grid searches
----------------------------------

``make refresh`` at commit 3ca2967 was the first run with the searches of
Section 2. Against the files of the bisections before it, every pulse width
and every leakage figure came out the same. Delays moved by less than 0.03%,
energies by less than 0.1% and output slews by up to 0.8%, the last from the
step limit of 50 ps. The ``min_period`` figures lie on the grid of Section 3.
They were 270.27 ps typical and 447.97 ps slow for ``ritog_tff2`` before the
resize of Section 6.4, and 161.50 ps typical and 263.32 ps slow for
``ritog_tspc2`` before its keeper.

6.4 Mismatch and the resize of ritog_tff2
-----------------------------------------

Each divider has a row of the project's own in ``signoff/ritog.toml`` that
holds it to the corner's rate at 50% input edges from power-up in 16 mismatch
samples at the typical corner (``tff2_divides_mismatch`` at 3.7 GHz and
``tspc2_divides_mismatch`` at 5.0 GHz). Signoff runs the divide bench once a
sample with the kit's ``mos_tt_mismatch`` section and seeds 1 to 16, and every
sample must divide. The levels in the table below are the bench's
``high_level`` and ``low_level`` over the 16 samples, the least and the
greatest over both outputs.

.. list-table::
   :header-rows: 1

   * - Divider and run
     - Samples that divide
     - Least level in a high window
     - Greatest level in a low window
   * - ``ritog_tff2`` before the resize (``signoff sim`` at commit 68962a1)
     - 9 of 16 (seeds 2, 7, 8, 10, 11, 12 and 14 fail)
     - 0.694 of VDD (seed 14)
     - 0.642 of VDD (seed 14)
   * - ``ritog_tff2`` after the resize (``make test`` at commit 7718233)
     - 16 of 16
     - 0.985 of VDD
     - 0.004 of VDD
   * - ``ritog_tspc2``, unchanged (``make test`` at commit 7718233)
     - 16 of 16
     - 0.966 of VDD
     - 0.033 of VDD

``ritog_tspc2`` holds every sample with 0.066 of VDD to spare above the 90%
bound and 0.067 below the 10% bound, so it was not resized.

Before the resize, Q of ``ritog_tff2`` was an inverter of S1 and QN an
inverter of S2. At a 50% input edge the slave's transmission gate closes
before S1 has fallen to 0 V, and in that cell S1 rested at 0.2 to 0.4 V until
the next transparent phase. Q then rose slowly and sat low in its high window
in six failing samples, and in seed 14 an output period came out 801.5 ps
long instead of 540.5 ps. Q and QN are now buffered
from S2 alone (the frame document, Section 4), which leaves S1 with the
forward inverter only and S2 with one two-finger inverter in place of the
three-finger QN inverter. The table below compares the cell before (commit
68962a1, the figures of the committed Liberty and LEF) and after (commit
9987bea).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Width and area
     - 61 sites, 110.68 um2
     - 66 sites, 119.75 um2
   * - ``min_period``, typical / slow
     - 270.27 / 447.97 ps
     - 237.35 / 394.20 ps
   * - Maximum toggle rate at 50%, typical / slow
     - 3.673 / 2.221 GHz
     - 4.167 / 2.519 GHz
   * - CLK to Q rise at 10 ps and 1 fF, typical
     - 116.8 ps
     - 174.5 ps
   * - CLK to QN rise at 10 ps and 1 fF, typical
     - 165.0 ps
     - 218.8 ps
   * - CLK capacitance, typical
     - 14.5 fF
     - 14.5 fF
   * - Energy a clock cycle at 40 ps and 4 fF, typical (free-running)
     - 135.8 fJ
     - 145.4 fJ
   * - Leakage, mean of the states, typical
     - 1222 pW
     - 1376 pW

The typical ``min_period`` now lies 12.2% inside the specification's period
of 270.27 ps, and the slow one 21% inside 500 ps. The price is a delay from
CLK about 58 ps longer to Q and 54 ps longer to QN, 8% more area and 7% more
energy a cycle. For comparison, the kit's ``sg13g2_dfrbp_1`` gives 189.9 ps
from CLK to Q rise at the smallest grid point of its typical Liberty (18.6 ps,
1 fF).

6.5 The four dividers after the placements
------------------------------------------

The rotated placements brought two changes to the row cells. The master
keeper's NMOS of ``ritog_tff2`` is 0.5 um wide, so that both placements settle
in state 0 as VDD ramps at both corners (case 56 of the design review), and the
output straps of ``ritog_tspc2`` reach a third Metal1 track and carry a Metal2
port (cases 43 and 64). The Liberty of all four dividers at that point was
made by ``make lib at commit 505ab64 with changes`` (its files named it) on 8
cores. Its main figures are given in the table below, with delays at the
smallest grid point (10 ps, 1 fF) and the energy of a free-running clock cycle
at 40 ps edges and 4 fF from the characteriser's log of the same run. Areas
are those of the outline.

.. list-table::
   :header-rows: 1

   * - Figure, typical / slow
     - ``ritog_tff2``
     - ``ritog_tff2_rot``
     - ``ritog_tspc2``
     - ``ritog_tspc2_rot``
   * - Area
     - 119.75 um2
     - 159.67 um2
     - 78.02 um2
     - 97.98 um2
   * - ``min_period``
     - 238.30 / 394.98 ps
     - 232.19 / 384.09 ps
     - 161.50 / 263.32 ps
     - 161.18 / 261.68 ps
   * - CLK to Q, rise
     - 175.4 / 282.7 ps
     - 174.9 / 282.1 ps
     - 223.9 / 360.7 ps
     - 226.2 / 364.0 ps
   * - CLK to Q, fall
     - 183.0 / 291.5 ps
     - 182.1 / 290.1 ps
     - 227.5 / 364.0 ps
     - 229.6 / 367.3 ps
   * - CLK capacitance
     - 14.53 / 14.05 fF
     - 14.53 / 14.05 fF
     - 4.81 / 4.65 fF
     - 4.82 / 4.66 fF
   * - Energy a clock cycle
     - 146.0 / 118.2 fJ
     - 144.5 / 117.0 fJ
     - 97.36 / 78.20 fJ
     - 98.40 / 79.08 fJ

The wider keeper moved the row cell's ``min_period`` from 237.35 to 238.30 ps
typical and from 394.20 to 394.98 ps slow, and its energy from 145.4 to 146.0
fJ. Between the placements the delays differ by less than 1.5% and the
``min_period`` of the static divider by 2.6% typical and 2.8% slow, in favour
of the block. The design review found that this ``min_period`` is set by the
outputs' levels more than by the loop (case 61), so the comparison of the
placements, with the loop's own figures, is made in ``doc/placements.rst``.

7 Run time
==========

``ritog lib`` prints the CPU time of its ngspice runs by kind of run, from the
resource use of each process. The table below gives the sum over both dividers
and both corners of two runs on 2 cores (``taskset -c 0,1``) of this machine.
The first is ``ritog lib`` at commit 73dda95, the last with the bisections and
the walked starts of every run, and the second is the ``make test`` of
``.ci/run`` on a fresh clone at commit a5ed4ba.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time before (s)
     - CPU time after (s)
   * - Walk
     - in leakage
     - 5.4
   * - Table
     - 82.0
     - 58.2
   * - Pulse width
     - 595.5
     - 109.7
   * - Shortest period
     - 397.6
     - 77.4
   * - Leakage
     - 18.3
     - 13.7
   * - Energy check
     - 26.6
     - 27.6
   * - Power-up
     - 85.7
     - 4.7
   * - All ngspice runs
     - 1205.4
     - 296.7
   * - ``ritog lib``, wall time on 2 cores
     - 646
     - 154

The cost of a cell for both corners fell from 10.1 to 2.6 CPU minutes,
counted as twice the wall time of the 2-core run. ``ritog_tff2`` is the
dearer of the two, at 2.6 CPU minutes of ngspice time against 2.3 for
``ritog_tspc2``. Most of the gain is in the searches, which now take two divide
runs for ``min_period`` and two processes for each pulse width where the
committed figures still hold. A cell without committed figures costs more. A
run of ``ritog lib`` with an empty ``--prior`` folder at commit 0b64762 on 2
cores took 5.9 CPU minutes for ``ritog_tff2`` and 6.4 for ``ritog_tspc2``, so
a new cell should be refreshed once it is drawn. Each ngspice process spends
about 0.55 s reading the kit's models and expanding the cell, and the second
run made 200 runs in 86 processes.

The resize of Section 6.4 added eight devices and two nets to ``ritog_tff2``.
In the ``make test`` of ``.ci/run`` on a fresh clone at commit 94400c0 on 2
cores, its ngspice runs took 192.8 CPU s for both corners (96.1 typical and
96.7 slow), over the budget of 3 CPU minutes a cell, and those of
``ritog_tspc2`` took 143.9 s. ``ritog lib`` took 177 s on the 2 cores.

With the rotated placements the library characterises four dividers. In the
``make test`` of ``.ci/run`` on a fresh clone at commit c72cdef on 2 cores,
with the Liberty of all four committed as the searches' starting figures,
their ngspice runs for both corners took the CPU times in the table below,
each under the budget of 3 CPU minutes a cell, and ``ritog lib`` took 140 s on
the 2 cores.

.. list-table::
   :header-rows: 1

   * - Cell
     - Typical (s)
     - Slow (s)
     - Both corners (s)
   * - ``ritog_tff2``
     - 37.1
     - 37.6
     - 74.7
   * - ``ritog_tff2_rot``
     - 37.9
     - 36.4
     - 74.3
   * - ``ritog_tspc2``
     - 27.5
     - 27.0
     - 54.5
   * - ``ritog_tspc2_rot``
     - 27.6
     - 27.0
     - 54.6

Why ``ritog_tff2`` fell from 192.8 s to 74.7 s between the two runs was not
looked into; the run time of each cell is read again at every landing.

8 Verilog model
===============

``verilog/ritog.v`` holds a model of every slice. A divider is one state bit
that starts at 0 and inverts on its clock edge, with Q and QN buffered from it.
The bit is a user-defined primitive (``ritog_toggle_fall`` or
``ritog_toggle_rise``) whose table inverts it only when CLK goes from 1 to 0 or
from 0 to 1. A step of the clock out of or into x or z leaves it, because a
testbench clock declared as ``reg clk = 0`` steps from x to 0 at time 0 and an
``always @(negedge CLK)`` block would toggle there.
Its ``specify`` block gives the delays of CLK to Q and to QN at the middle grid
point (40 ps, 4 fF) of the typical Liberty, the high and low pulse widths at
10 ps as ``$width`` checks and ``min_period`` as a ``$period`` check. The tap,
end cap and fill slices are empty modules, as the kit's fill cells are.

9 Open items
============

The tap, end cap and fill slices have no Liberty, since they have no pins but
the supplies and the block flow places them from their LEF. The clock energy
of the edge that switches no output is checked only by the cross-check of
Section 4.
