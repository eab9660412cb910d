# Ritog

Ritog is a library of pitch-matched clock-divider slices for IHP SG13G2. Every
slice is drawn in Python on `klayout.db`, with no PCell, from a rule table whose
values are read from the kit's KLayout DRC deck. A slice is one kit row high,
abuts the kit's own cells and stacks into divider columns.

## 1 Commands

The two commands of the project are given below.

| Command | Does |
|---|---|
| `make` | draws every slice into `build/gds`, writes its LEF to `build/lef`, characterises the dividers into `build/lib` and places and routes the block in `build/block` |
| `make test` | runs the unit tests, rebuilds every slice, its views and its Liberty and the routed block from source, finds the maximum toggle rate of `ritog_tff2` against its second path, runs `signoff run` on each configuration and prints the open items of `signoff/pending`, with the time of each step |

`make rules` regenerates `rules/sg13g2.tsv` from the kit's deck. `make gds`
never does, so that a patched table reaches the layout. `make lib` extracts
each divider with `signoff extract` and characterises it at both core corners
(`doc/characterisation.rst`) where `build/lib` is missing or older than the
netlists, the LEF, the characteriser, the sign-off configuration or the stamp
of the kit's models and ngspice, and `make signoff` does the same first. The searches for `min_period` and
`min_pulse_width` start from the committed Liberty. `make rate` runs the rate searches of
`ritog_tff2` and `ritog_tspc2` at the typical corner and fails when a second
path, 1/(tCQ + tsu), lies more than 1.5 times away. `ritog bench divide_tff2`,
`divide_tspc2`, `divide_tff2_rot` and `divide_tspc2_rot` are the divide benches
that `signoff` runs for the specification's rows, and they run alone as well
(`--rate`, `--slew`, `--from-state`). `ritog powerup ritog_tspc2` and `ritog
powerup ritog_tspc2_rot` are the power-up benches of the TSPC dividers, run by
`signoff` at three supply ramps and alone with `--corner` and `--ramp`. `ritog
running ritog_tff2` (and each other divider) holds the Liberty's delay and slew
tables to the cell on a running clock, under `signoff` at 500 MHz and 1 GHz and
alone with `--rate`. `make refresh` copies the rebuilt LEF and Liberty over the
committed ones and writes `verilog/ritog.v` from the committed typical
Liberty. `make block` places and routes the test block of `doc/block.rst` and
writes the report of the kit reference's feedback wire, and `make docs` copies
that report into `doc/`.
`make placements` writes `doc/placements.rst`, which compares the linear and
rotated placements of both dividers in size, in the drawn length, extracted
capacitance and RC-extracted resistance (`build/extracted_rc`) of each link
between the halves, and in maximum toggle rate at both corners, on 4 workers
and outside `make test`.
`.ci/run` installs the Debian and PyPI packages that the project uses and then
runs `make test`.

## 2 Tools

The project needs the tools below. The machine image provides them, and
`.ci/run` refuses to go on without them.

| Tool | Use |
|---|---|
| `signoff` | sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, Liberty, logic, arcs and the specification's rows |
| KLayout with its Python module | drawing, and the kit's DRC deck under `signoff` |
| Magic, Netgen | extraction and LVS under `signoff` |
| ngspice 45 | characterisation, and simulation under `signoff` |
| OpenSTA, Yosys, Icarus Verilog | reading the Liberty and Verilog models under `signoff` |
| OpenROAD | placement, routing and parasitic extraction of the routed block |
| IHP SG13G2 under `$PDK_ROOT` | rules, models and the kit's cells |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the `ihp-sg13g2` platform's LEF, GDS, power grid and extraction rules |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists every unmet figure and every part of the plan not built yet.

## 3 Layout

| Path | Holds |
|---|---|
| `ritog/rules.py`, `rules/sg13g2.tsv` | the rule table and its generator |
| `ritog/layers.py` | the kit's layer names and GDS numbers |
| `ritog/derived.py` | every drawn dimension, derived from the table |
| `ritog/frame.py` | the slice frame and its routing lanes |
| `ritog/draw/` | primitives and the column compactor |
| `ritog/slices/` | one generator a slice; a divider's as its master and slave halves |
| `ritog/synth.py` | the linear and rotated placements of the dividers' halves |
| `ritog/views/` | the LEF, Liberty and Verilog writers |
| `ritog/characterise/` | corners, ngspice runs, waveform measurements and the divider's characterisation |
| `ritog/wire.py` | the report of a routed net's parasitics against a hand estimate |
| `block/` | the routed block: netlist, OpenROAD flow, power grid and GDS merge |
| `cells/` | hand-written CDL |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, equal to the rebuilt ones |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `doc/` | design notes and the design review |
