# busizer

Adiabatic (charge-recovery) standard cells for SkyWater SKY130. busizer derives each
cell's dual-rail nMOS evaluation tree from the switch-level algebra, writes the cell's
transistor netlist (CDL, the LVS reference), draws the layout with gdstk from one
design-rule table, and — as the library grows — signs it off (Magic and KLayout DRC,
netgen LVS, extracted simulation), characterises it under a four-phase power clock and
emits LEF, Liberty, Verilog and a datasheet per cell. The first logic family is PFAL
(positive-feedback adiabatic logic).

## The two commands

On a fresh machine (Python 3.11, and the EDA tools listed below on `PATH`):

```sh
make library   # build and check the library: the main job
make test      # make library, then the tests on what it measured (what CI runs, via .ci/run)
```

Both create the virtualenv `.venv/` and install busizer into it when missing. Everything
they generate goes under `build/` (git-ignored). `make library`:

1. `busizer cdl`: derives every PFAL cell's tree, prints function, tree transistors, total
   transistors and tree depth, and writes every drawn cell's CDL (`build/cdl/busizer.cdl`
   and one file per cell);
2. `busizer check`: draws every cell and signs each off in parallel (table below); for the
   clocked cells it reads the committed characterisation record (next section) instead of
   characterising again, refuses an entry that is missing, garbled or stale, and checks the
   record against fresh runs: every clocked cell's function at tt and ss, and one arc per cell;
3. `busizer block tests/cases/pnr/bz_demo.v` and `busizer block tests/cases/rtl/add8_pfal.v`:
   place and route the demo block and the 8-bit ripple adder that `busizer synth` made
   of `tests/cases/rtl/add8.v` in OpenROAD, and sign off each merged GDS (`make adder`
   runs the adder from its RTL);
4. `busizer views --check`: renders every view from the drawn cells and the committed
   record under `build/views/` (`lib/busizer.lef`, `lib/busizer__<pvt>.lib` per corner,
   `lib/busizer.v`, `datasheets/*.md` + PNGs, `reports/characterisation.md`,
   `reports/unmet.md`) and fails if the committed ones differ (LEF byte for byte, the rest
   after the normalisation of `views/consistency.py`), or if a failing measurement is not in
   the committed unmet list. `make views` rewrites the committed views (commit them after
   reading the diff).

Each step leaves a record under `build/records/` stamped with what made it: the package
sources, the tool versions (as each tool prints them), the kit files the flow reads and the
test inputs the library builds from (`tests/cases/pnr`, `tests/cases/rtl`). `make test` runs
`make library` first and the tests then check those records
(every harness row, the routed block, the check's runs, the views comparison) instead
of computing them again; a record made from any other of these fails the test that reads
it, with one line naming the part that differs (`busizer.records`). So the
tests fail whenever the main command fails. The tests add
what the main command does not do: the damaged copies that prove each check can fail,
OpenSTA, Yosys and Icarus runs.
pytest runs one worker per CPU the process may use (`pytest-xdist`, `-n $(JOBS)`).
Every ngspice run is started by one helper (`signoff.spice.ngspice_batch`) that gives it
one thread (`set num_threads=1` in its `.spiceinit`: this ngspice otherwise runs two OpenMP
threads, whatever `OMP_NUM_THREADS` says); every sign-off run works in
`build/signoff/<check>/<top>/<key>`, the key a digest of its input files and options, so a
damaged copy and the real cell never share a folder; KLayout's thread count follows the CPUs the
process may run on (`os.sched_getaffinity`). Every ngspice run loads the kit's combined
model file (`libs.tech/combined/sky130.lib.spice`) without the legacy discrete models
(RF devices, vpp capacitors, SONOS, SRAM; `corners/*`) and rescap tables that each corner
section ends with, which no busizer or hd netlist instantiates (`signoff.spice.lean_model_lib`,
written under `build/models/` named by the kit file's digest): parsing them was 3.5 of the
3.6 s each run spent before its first time step, and the same decks simulate to the same
bits at every corner (`tests/test_spice_models.py`; a legacy device such as
`special_nfet_01v8` stops the run instead of passing unnoticed).
`.ci/run` runs `make test` and then prints the unmet list as this run rendered it
(`build/views/reports/unmet.md`), or says that it prints the committed one when the run
rendered none.

**CI budget: 30 minutes on 2 cores**, measured on a fresh clone (`taskset -c 0,1 bash
.ci/run`, `../shared` beside it, an empty `HOME`) by `benchmarks/ci_time.py --write`, which
keeps each measurement with its commit in `reports/ci_time.csv`; the last one over the
budget, failed or missing is a row of the unmet list. At c234168, the other six cores
idle: **17.9 min** (1076 s, exit 0, 1142 passed, the tests 276 s); at d6c5e1d 20.1 min
(1209 s, the tests 305 s, the additivity test's damaged block still a switch of the product). At 2dd9dea, the same
sources: 21.4 min (1282 s, exit 0, 1142 passed), of which the venv 15 s, `busizer check` 696 s (its function and arc
runs about 620 of the two workers' seconds each, the DRC, LVS and extraction of 31 cells and
the abutment array the rest), the two blocks 118 s, the views 86 s and the tests 343 s on two
pytest workers; the other six cores ran `make library` and the tests of the same tree for
part of it. The commit before the check's accuracy and the additivity tests moved to the
record (c87bc00) took 33.3 min (check 1146 s, tests 527 s, 355 worker-seconds of them the
additivity block's two 32-cycle runs). Both figures are those `benchmarks/ci_time.py` printed,
kept in `reports/ci_time.csv`. `make library` on six cores of this machine took 7 min 45 s
at 2dd9dea (check 295 s on six workers) and the tests 126 s on six workers, beside the
2-core CI run; the library's whole characterisation is `make characterise`, above.

### Characterise once, check on every landing

The library's whole characterisation is a release step, not part of every landing:

```sh
make characterise   # busizer characterise -j $(nproc): rewrites src/busizer/charz_record/
make views          # renders lib/, datasheets/, reports/ from the record (commit both)
```

`make characterise` (`charz/library_run.py`) runs every clocked cell (PFAL, conv, sense) at
every corner, every ramp at tt and the specified ramps elsewhere, the load stage alone and
with 10 fF more per rail where the load stage works, both contexts, every ordered pair of
input vectors; the static cells' tables at every corner; and the mixed additivity block at
tt. One job per cell and corner on a pool of one worker per core, a line per finished job
and a summary table at the end. It writes the committed record,
`src/busizer/charz_record/<cell>.json` (one file per cell, and `additivity.json`): the
measured numbers only, no waveforms and no netlists. Each entry (a cell at a corner)
carries what made it (`charz/record.py`, `MADE_WITH`): the digest of the cell's drawing
(the GDS bytes the generator writes) and of the bench's driver and load cell
(`pfal_buf_1`), the extraction flow's sources and Magic's version, the bench and
measurement sources, the kit's model files, ngspice's version and the simulation options.
Extraction is not bit-reproducible, so an entry is keyed on the extraction's inputs, as the
setup/hold record is. The record runs at `charz.bench.RECORD_ACCURACY`: reltol 1e-4 and a
largest step of the ramp / 400 (one deck per ramp), where the delays have converged (see
"Speed of the bench"); `benchmarks/record_convergence.py --write` compares it with a finer
run (reltol 5e-5, the ramp / 800, extresist's whole network) at every corner and keeps the
table in `reports/record_convergence.csv`, and every figure more than 1 % apart is a row
of the unmet list. The committed record (6143854) was made by `busizer characterise -j 6`
on the bench sources of cfc8c2b: 3311 s wall on six workers, 19,426 CPU-seconds (the same
table took 6,858 at the ramp / 100 and reltol 2e-4 at 8adc2fd). `benchmarks/record_convergence.py
-j 2 --write` on it (c28d8ac): 174 figures (every worst delay and transition and the
dissipation of pfal_fa_1, pfal_xor2_1, pfal_buf_1, pfal_and2_2 and pfal_maj3_1 at tt, ss and
ff, 3.16 and 10 ns, the load stage), largest change 0.79 % (pfal_buf_1's rise delay at ff
and 10 ns, 14.75 against 14.87 ps), none past 1 %, the same verdicts; the finer decks took
11-398 CPU-seconds each. `busizer check` at `FAST_ACCURACY` (c28d8ac's sources) read its
arcs within 0.44 % of the record's (pfal_maj3_2), every function verdict the record's. The additivity block's entry was written again at 2dd9dea from the
same two block runs (their stored waveforms, the decks unchanged), to keep each cell's
dissipation and the conservation figure beside the block's total.

**Why the ff delays at 3.16 ns read higher than a bench of one context.** A bench written
apart from `charz/` measured the ff Liberty's worst delays 12-56 % lower (pfal_xor2_1
0.073 / 0.071 ns against 0.105 / 0.097, pfal_buf_1 0.022 against 0.028, pfal_fa_1 SUM
0.364 against 0.482). Measured on the bench of cfc8c2b (the record's sources): the worst
delays all come from the bench's context 2, the cell behind two driver stages, where the
driver's residue was drained and the cell keeps its own on the rail that must now fall
(ff, -40 C: 0.59-0.61 V on buf, 0.82 V on xor2's Y_N after 00 -> 10, 0.89 V on fa's SUM
after 000 -> 100); the latch then parts the rails late. Worst rise / fall in ps, context 1
against context 2: buf 14.9 / 15.6 against 27.9 / 28.9, xor2 69.5 / 65.0 against 104.6 /
97.3, fa SUM 333 / 483 against 482 / 739. A deck written from scratch (the full kit
model file, one or two buf stages before the cell) reproduces both contexts within 0.1 ps,
and the other bench's three figures lie between them. Stages alternate between the two
cases along a pipeline (a chain of six bufs at ff: 29, 15, 29, 15, 29 ps), so every
other stage of a block meets the slow one, and the Liberty keeps the worst of both, by
design. Neither the model file, `.tnom`, initial conditions nor the thresholds (50 % of the
corner's VDD on PC and on the rail) move these by more than 1.2 %; the ramp / 400 moves them
by at most 1.4 % from the ramp / 100. At 10 ns the residue has drained in both contexts
(buf 14.8 ps in each). No change was made: the figures are the cells' own.

`busizer check` (so `make library` and CI) never runs that table again. It:

- refuses the record where an entry is missing or garbled (a truncated file, a value that
  is not a number, a ramp, load, context or ordered pair of vectors missing) or stale (any
  part of `MADE_WITH` that differs from what this checkout, `PATH` and kit would use): one
  line that names the cell, the corner and the part, and says to run `make characterise`;
- checks every clocked cell's function against its Verilog model at **tt and ss**, at the
  fastest specified ramp (3.16 ns), with the load stage, over every ordered pair of input
  vectors in both contexts (`spotcheck.py`): the verdict must be the record's, a pass where
  it passes and a failure where it fails (pfal_fa_1 at tt and ss, pfal_xor3_1 at ss, each a
  row of the unmet list that the Liberty cuts);
- re-simulates **one arc per cell** and compares it with the record's figure there within
  10 %: the first output's worst rise delay (`cell_rise`, PC to the true rail; A to Q for
  sense_1) at tt, at the first point of the cell's tt tables, the load stage alone: 3.16 ns
  for every clocked cell but pfal_fa_1, whose tt tables start at 10 ns; and inv_1, buf_1 and
  buf_4's rise delay at 0.2 ns input slew and 10 fF;
- runs these at `spotcheck.CHECK_ACCURACY` (reltol 3e-4, the ramp / 40), about five times
  faster than the record's: a verdict or an arc that moves between the two fails. Against
  the bench's `FAST_ACCURACY` (reltol 2e-4, the ramp / 100; the sizing loop's and the
  other tests' runs) on every clocked cell at tt and ss (and pfal_fa_1 at tt, 10 ns), it
  gave the same verdicts and violation counts everywhere, every arc within 1.8 % of the
  record's (pfal_maj3_2), in 59 % of the CPU time (758 against 1279 CPU-s on six workers,
  the sources of c87bc00 and the record of 6143854); the ramp / 50 alone saved 9 %.

Every view is rendered from the record: the Liberty files, the Verilog specify blocks, the
datasheets, `reports/characterisation.md` and the unmet list (the additivity figure sets the
record's block beside the Liberty just rendered; the tests read the block's figures from
the record too, and check its bookkeeping on runs of four cycles). The one simulation
`busizer views` still runs is the comparison with the kit's `sky130_fd_sc_hd` cells at tt
(`hd_compare.py`: the kit cells, not ours), whose figures the datasheets and the unmet
list quote. The datasheets' waveform pictures are
drawn from the check's tt run when the build has one. `tests/test_charz_record.py` compares
the record's keys with cells x corners x ramps x loads x contexts and every entry's
sequence with every ordered pair of its vectors, and plants the damaged copies: a value
doubled at the re-simulated arc's point, an entry made from another drawing (one shape
moved by 5 nm), a cell or a corner missing, a truncated file and values that are not
numbers.

`make release` (after `make library`) tags `v<version>` and packs LEF, the Liberty files,
Verilog, CDL, GDS and the datasheets into `build/release/busizer-<version>.tar.gz`; it
refuses, naming the first row, while `reports/unmet.md` has a row.

What the two commands need on a fresh machine: Python 3.11 with its `venv` module
(`python3.11-venv` on Debian), GNU make, git, and on `PATH` the tools driven in batch:
ngspice 45, netgen 1.5.3, Magic 8.3, KLayout 0.30, Yosys (with `read_slang` built in),
OpenSTA (`sta`), OpenROAD, and Icarus Verilog (`iverilog`, `vvp`); the kit under
`$PDK_ROOT/$PDK` (default `sky130A`, with `sky130_fd_sc_hd`), and `FLOW_HOME` pointing at
OpenROAD-flow-scripts' `flow/` folder (the block flow reads the sky130hd platform's
technology LEF, tracks and RC settings there). The Python packages come from PyPI into
`.venv/` (`pyproject.toml`). `.ci/run` installs what Debian ships of this when it is missing
(make, git, Icarus, `python3.11-venv`), prints one line for each tool or variable still
missing and stops before running anything, and then runs `make test` with a `HOME` of its
own that starts empty (`build/ci-home`): nothing the build needs may live in a user's
home, and matplotlib keeps its cache under `build/cache/`. A missing tool is a test
failure with a one-line message, never a skip.

## Names and corners

Cells are named as the kit names them, `<library>__<cell>_<drive>`, with one library name
for every cell: `busizer`. One LEF, one Liberty per corner and one Verilog file hold the
whole library, as `sky130_fd_sc_hd`'s do. The logic family is the first word of the cell
part (`busizer__pfal_xor2_1`, `busizer__pfal_buf_2`; phase 2 adds `busizer__ecrl_*`),
static and interface cells have none (`busizer__inv_1`, `busizer__conv_1`,
`busizer__tap_1`), and every cell carries a drive suffix (fillers and decaps their width
in sites, as the kit's `fill_1` and `decap_4`). `busizer/names.py` holds the rule.
Every PFAL function comes in two drives: `_1`, characterised and sized with one PFAL
input on each output pair, and `_2`, with four (the fan-out a synthesised block needs);
their complements by name (`busizer__pfal_nand2_1`, `busizer__pfal_nand2_2`, …) come
with them.

The library is characterised and shipped at the corners a team signs off with
`sky130_fd_sc_hd`, named like the kit's Liberty files: `tt_025C_1v80`, `ss_100C_1v60`,
`ff_n40C_1v95` (`charz/clock.py`, `PVT`). Every bench runs at its corner's temperature and
supply, and the power clock swings from 0 to the corner's VDD. The earlier 027C set at
1.80 V everywhere is gone: no kit library matches it.

## The one list of unmet figures

`reports/unmet.md` is generated by `busizer views` (`views/unmet.py`) and never edited.
It has one row per figure the library promises and has not met, with what, target,
measured number, cell, corner and where it is measured:

- a specified ramp (3.16 or 10 ns) at which a cell fails with the load stage alone at a
  corner: that ramp leaves the cell's PC-transition axis in that corner's Liberty;
- the Liberty's second load point (+10 fF per rail) failing at a tabled ramp: that load
  leaves the cell's tables and its `max_capacitance`;
- the 1 ns ramp at tt, which the sizing issue promises;
- the sizing loop's promises: every PFAL cell sized by the loop, its chosen point better
  than its start (`reports/sizing/`), and a post-layout point evaluated in at most 10 s:
  that row quotes the figure `benchmarks/size_point.py --write` committed in
  `reports/sizing/benchmark.csv` while it reads above 10 s; it is a benchmark, not
  re-measured in CI, and nothing passes or fails on seconds;
- the sizing issue's energy targets (post-layout, tt, 10 ns: buf 0.8, xor2 2.5,
  fa 10 fJ);
- a PFAL cell spending no less energy per operation than its static `sky130_fd_sc_hd`
  equivalent, extracted with our flow, at random data (half the operations toggle), the
  same period and the same load;
- a two-input PFAL cell (and2, or2, xor2, mux2, ao21) less than 2x below that static cell
  (the energy floor the library exists for; a promised cell with no static reference is a
  row too);
- every item of the product that this build does not show built, with what is missing.
  `src/busizer/product.json` states the product once: every family (PFAL, and phase 2's
  2N-2N2P and ECRL), cell and drive, view, corner, block and figure, each with the
  evidence that decides it (a harness row that passed and the cell named in every view;
  a record's keys, such as a block's `antenna_violations` or its STA at three corners; a
  committed file). `views/product.py` reads that evidence from the build and the views
  just rendered; a missing or stale record is no evidence. Building an item removes its
  row; the statement is never edited to do it. `busizer release` checks the statement
  again against what it packs.

A failing measurement the Liberty cannot leave out fails the build instead: a clocked
cell with no specified ramp that works with the load stage alone at some corner, or a
static cell that fails. A failure that the committed list does not have fails `make
library` too, so a new unmet figure is never absorbed silently.

## Every gate, just past its limit

A gate is any check that decides pass or fail on a threshold, tolerance, count or pitch.
`tests/gate_table.py` lists every one (about sixty: the records' inputs, ngspice's thread
count, the tie level, the unmet rows and the release, Magic's and KLayout's width and spacing
one grid step under the rule on a generated cell, the abutment array and a routed block,
netgen's W and L tolerance and each `BAD_TEXT`, every level of the extracted-simulation
limits at two supplies, the re-simulation and view tolerances, every branch of the balance
checker, the block's route, merge, DRC, LVS, tap-pitch and antenna counts), each with the
place in the code that holds the limit and the tests just inside (must pass) and just
outside it, on each side and for each kind of fault (must be rejected). The cases are built
from synthetic or damaged inputs, never from the library's current numbers.
`tests/test_gate_table.py` checks that every named place exists and every named case is
defined and collected, so a gate renamed or a case removed breaks the table.

## Command line

```
busizer tree "EXPR"     # derive the PFAL tree of EXPR, print it, its switch-level
                        # expression, transistor count, depth and the checked truth table
busizer cells           # the library's cells (busizer__<cell>_<drive>) and their functions
busizer cdl [-o DIR]    # every drawn cell's CDL (default build/cdl)
busizer check [CELL..]  # draw the cells and run every sign-off check (-j N workers)
busizer block FILE.v    # place, route and sign off a block of busizer cells
busizer synth RTL.v --top TOP -o OUT.v   # combinational RTL -> balanced dual-rail PFAL netlist
busizer balance OUT.v   # prove a PFAL netlist phase-balanced (the checker synth runs itself)
busizer characterise [CELL..]  # the whole characterisation, written into the committed
                        # record src/busizer/charz_record/ (-j N; `make characterise`)
busizer views           # render lib/, datasheets/, reports/ from the drawn cells and the record
                        # (--check: under build/views, compared with the committed;
                        # --render-only: without checking that the record is fresh)
busizer release         # tag and pack a release; refused while reports/unmet.md has a row
busizer size [CELL..]   # the sizing loop: widths searched on post-layout energy, settling
                        # and area (-j N, --max-points N, --write-record; see below)
busizer constraints [CELL..]  # search setup/hold of the clocked cells against PC at every
                        # corner and tabled ramp (-j N, --write-record; `make constraints`)
```

`busizer check` prints, and writes to `build/reports/harness.md`, one row per cell:

| column | what runs | pass means |
|---|---|---|
| Magic DRC | Magic 8.3, `sky130A.magicrc`, style `drc(full)`, counted with `drc listall why` on the flattened cell, placed between two `tap` cells in an R0 row and an MX row | 0 errors |
| KLayout DRC | the kit's `sky130A_mr.drc` with `feol beol offgrid seal floating_met` all on, plus the kit's pin-label deck; report databases parsed | 0 items |
| LVS | Magic extraction of the lone cell, netgen with `sky130A_setup.tcl` against the CDL written from the algebra / the static netlist (never from the layout) | "Circuits match uniquely." and no bad nets/elements/properties in the JSON |
| extracted sim | the same Magic extraction with coupling capacitance and `extresist`, each node's capacitance counted once (see Deviations); static cells: a transient at tt and ss, and one arc against the record; clocked cells (PFAL, conv, sense): the function at tt and ss, every ordered pair of vectors, both contexts, and one arc, against the committed record | the record fresh and its verdicts and arc matched; static cells rail to rail; clocked cells `pass`, or `unmet N` when N promised points of the record fail and are rows of the unmet list; `FAIL` when a corner has no working specified ramp |
| not a kit cell | KLayout XOR of diff, poly, li1, met1 against every `sky130_fd_sc_hd` cell of the same width, in four orientations | no equal cell |

plus one row for the abutment array (every cell beside every other and itself in R0, MX
and MY, between taps) in both DRC decks, and one for the characterisation record as a whole
(the additivity block's entry). Each check has a damaged-copy test that proves
it can fail (a spacing cut, a removed contact, swapped gate inputs, a LEF pin moved off
its shape, a wrong phase in the routed block).

Expressions: `!A` `~A` `A'` (not), `&` `*` (and), `^` (xor), `|` `+` (or), `S ? B : A`,
`MAJ(A,B,C)`, `MUX(S,A0,A1)`, `XOR(..)`, `AND(..)`, `OR(..)`, constants `0` `1`.
Bad input gets one line on stderr naming the position and what was expected, exit
status 2, and nothing is written.

## How a cell is derived

1. `algebra.py` — Pedram–Wu's switching variables, signals, high/low threshold
   comparisons, transmission `c * α` and union `#`; Hu–Smith's four-valued V4 = {U, L, H, Z}
   with its connect and switch tables. The Pedram–Wu union of two conflicting sources is
   undefined in the paper; it is mapped onto V4's connect, which gives U.
2. `expr.py` parses the user's Boolean function; `cells.py` holds each cell's functions,
   the only place they are written.
3. `trees.py` — Shannon expansion to a reduced ordered decision diagram, then the
   switch-level expression `F = F|x=1 * x # F|x=0 * !x` (Hu–Smith Rule 2, Rules 3 and 4
   implied), then the tree: the switch network of that expression read backwards, its
   output node becoming the power clock PC, its H source the true rail Y and its L source
   the false rail Y_N. Identical sub-expressions share one net, so decision nodes are
   shared between the two rails. **Variable order**: all permutations are tried (≤ 6 per
   output) and the fewest switches wins, then the shallowest stack, then the declared
   input order: switch count sets the tree capacitance that PFAL energy scales with, depth
   the series stack that must pass the swing during the evaluate ramp.
4. `pfal.py` adds the PFAL latch (two cross-coupled `pfet_01v8` from PC to the rails, two
   cross-coupled `nfet_01v8` from the rails to VGND) and gives a `netlist.Circuit`;
   `cdl.py` prints it. `evaluate.py` runs the circuit on V4 (nfet = switch, pfet = negative
   switch): first the tree alone, then the latch to a fixed point, which is how the tree
   wins the race that both pFETs start at the beginning of the evaluate ramp. Every cell,
   every valid vector: hold gives `Y = F`, `Y_N = NOT F`, no U, no Z; reset gives both L.

| cell | function | tree | total | depth | reference count (single-rail pass network) |
|---|---|---|---|---|---|
| buf | Y = A | 2 | 6 | 1 | – |
| and2 | Y = A & B | 4 | 8 | 2 | 2 (Pedram–Wu Fig. 9b) |
| or2 | Y = A \| B | 4 | 8 | 2 | 2 (Pedram–Wu Fig. 9c) |
| xor2 | Y = A ^ B | 6 | 10 | 2 | 2 (Pedram–Wu Fig. 9a) |
| mux2 | Y = S ? A1 : A0 | 6 | 10 | 2 | – |
| ao21 | Y = A1 & A2 \| B1 | 6 | 10 | 3 | – |
| maj3 | Y = MAJ(A,B,C) | 8 | 12 | 3 | – |
| xor3 | Y = A ^ B ^ C | 10 | 14 | 3 | – |
| fa | SUM, COUT | 18 | 26 | 3 | 12 (Hu–Smith Fig. 5), 14 (Pedram–Wu Fig. 10a) |

The papers' networks are single-rail, use variable sources (an input passed as data) and
need inverters for complements; a PFAL tree has only the two rails as sources and must
produce both polarities, so its counts are higher. `trees.expand_sources` turns a variable
source into a constant-source network, which is how the papers' own expressions
(Hu–Smith Examples 1, 3, 4, 5) are built into trees in the tests.

**Complements by name.** A dual-rail gate computes its complement for free, so NAND2,
NOR2, XNOR2, AOI21, XNOR3 and a PFAL inverter are not drawn again: `cells.COMPLEMENTS`
names them, the Verilog view gives each a module that instantiates its base cell with `Y`
and `Y_N` exchanged, and the Liberty gives each a cell (same area and pins, functions
exchanged) for synthesis. They have no LEF macro; `busizer block` rewrites every such
instance to its base cell with the output rails exchanged before OpenROAD sees the
netlist (the demo block routes a `busizer__pfal_nand2_1` that way).

**CDL port order**: inputs as dual-rail pairs (`A A_N B B_N …`), outputs as pairs
(`Y Y_N`; the full adder `SUM SUM_N COUT COUT_N`), then `PC VPWR VGND VPB VNB`. Devices are
X-instances with the kit's full model names and W/L in µm from the sizing record
(`sizing.py`, `sizing_record.json`: the point `busizer size` chose for each cell and
drive; the starting point before the loop was tree 0.84 µm, latch nFETs 0.42 µm, load
pFETs 0.84 µm, L 0.15 µm, doubled for x2).

## The cell template

```
 y = 5.44 ─┬──────────────────────────────┬─  VPWR: met1 0.48 + li1, centred on the edge
           │  n-well band (5 tracks,      │     (shared with the MX row above)
           │  1.70 µm): pfet_01v8 loads   │   psdm over the band
 y = 3.74 ─┤ - - - - - - - - - - - - - - -│   nsdm below
           │  p-well: one or two rows of  │   lvtn over the tree's nfet_01v8_lvt,
           │  nfet_01v8_lvt (tree) and    │     kept 0.19 µm inside the edges
           │  nfet_01v8 (latch) devices   │   PC: its own horizontal met1 pin
           │                              │   signal pins: li1 stubs
 y = 0    ─┴──────────────────────────────┴─  VGND: met1 0.48 + li1, centred on the edge
            x = 0      sites of 0.46 µm      areaid.sc = the cell outline
```

- **Height** 16 tracks × 0.34 µm = 5.44 µm; **site** `busizer_site`, 0.46 µm × 5.44 µm,
  declared in our LEF (CLASS CORE, SYMMETRY Y); cells are whole sites wide.
- **Rail plan A**: VGND on the bottom edge, VPWR on the top, a narrow n-well band under
  VPWR, the rest p-well. A PFAL gate has two pFETs against four or more nFETs (two latch
  nFETs plus the tree), so plan A gives the nMOS side 3.7 µm — room for two nMOS rows —
  while plan B (VPWR across the middle, rows aligned with `sky130_fd_sc_hd`) would spend
  half the height on n-well that PFAL cells cannot use. The cost: our rows do not
  interleave with hd rows; a block uses our static cells (inv, buf, tie, tap, fill,
  decap) instead.
- **Pins on the router's grid**: every signal pin is a vertical li1 stub centred on an
  li1 track (x = 0.23 + 0.46k µm, the sky130hd li1/met1 access pitch) covering at least
  two horizontal met1 track crossings (y = 0.17 + 0.34k µm), at one of which a router
  via clears the cell's own met1. Internal met1 and the PC pin lie only on those met1
  tracks; the edge tracks belong to the rails. A test checks every pin of every cell.
  The demo block, which holds every cell, routes with every pin reached.
- **Measured under plan A**: the PFAL full adder (26 transistors, SUM and COUT in one cell)
  is 36 sites = 16.56 µm wide (90.1 µm², 4.5× `sky130_fd_sc_hd__fa_1`); `reports/area.md`
  has every cell. The gate pitch is 0.72 µm (one 0.36 µm column per terminal); a
  0.46 µm contacted pitch is the next area lever.
- **Wells and implants** are drawn so that any two cells abut clean in R0, MX and MY: the
  n-well band extends 0.19 µm beyond the left, right and top edges in every cell (even a
  one-site fill carries a legal ≥ 0.84 µm well and neighbours merge); nsdm and psdm are
  full-width bands split at the well edge; lvtn stays half its spacing rule inside the
  edges; the tap cell matches those bands at all four edges.
- **Taps** are separate one-site `tap` cells (p-tap to VGND, n-tap to VPWR in the well).
  LU.2/LU.3 allow 15 µm from any diffusion to a tap, so taps may be at most 29.08 µm apart
  (`TAP_MAX_PITCH`); the P&R flow places them every 14 µm in every row, and checks the
  routed DEF against that limit.
- **The power clock** enters each PFAL cell on its own horizontal met1 pin, never on the
  shared rails. It is a short pin that the router connects to one of four phase nets
  `PC0..PC3`, so cells of any phase sit in any row and successive pipeline stages can be
  neighbours; a row-long PC by abutment would force one phase per row. The demo block
  proves it: two PFAL chains walk PC0 → PC1 → PC2 → PC3 → PC0 and route clean. In LEF, PC
  is `USE CLOCK`; nothing may buffer it (it is an AC supply), so the flow runs no
  repair_design or clock-tree synthesis. Known gap: PC is routed as a minimum-width
  signal; real power-clock current needs wider wires or straps.
- **Devices**: trees `sky130_fd_pr__nfet_01v8_lvt` (W ≥ 0.42 µm, L 0.15 µm, lvtn drawn with
  its rules); latch pull-downs `sky130_fd_pr__nfet_01v8`; loads `sky130_fd_pr__pfet_01v8`.
  Wide devices are split into fingers by the generator.
- **Rule table**: `rules.py` holds every dimension with the kit's rule name (`poly.1a`,
  `licon.5a`, `li.3`, `m1.6`, `difftap.2`, `nsd.x`, `lvtn.x`, …) in integer nanometres on the
  5 nm grid, and the kit's layer numbers; `template.py` derives the template from it; the
  generator names rules, never numbers (a test enforces it).
- **Generator** (`layout/generator.py`): Euler-path diffusion strips with shared
  source/drain, poly gates, licon/li1 straps, met1 channel routing on horizontal tracks,
  rails, wells, implants, pins and labels; deterministic (the same source draws the same
  bytes). `reports/area.md` has every cell's width and area against `sky130_fd_sc_hd`.
- **Speed**: the placement search answers its questions from bitmasks and memoised,
  position-free facts, so the whole library draws in 6–10 s on one core (it took about
  170 s; `taskset -c 0 python benchmarks/draw_library.py` prints the figures), with the
  same bytes: `tests/cases/gds_sha256.txt` holds every cell's GDS sha256 and
  `tests/test_layout_speed_hashes.py` draws every cell afresh against it. Placements are
  cached under `build/cache/layout/` keyed by the generator's sources and the cell's
  circuit, and extractions under `build/charz/netlists/` keyed by the cell's GDS bytes,
  so the processes of one run place and extract each cell once
  (`BUSIZER_LAYOUT_CACHE=0` places afresh).

## Place and route

`busizer block FILE.v` (`pnr/flow.py`, `pnr/flow.tcl`) draws the cells, renders LEF (from
the GDS: pins on their drawn shapes, OBS for the rest, checked back against the GDS) and a
placeholder Liberty, then runs plain OpenROAD Tcl with the sky130hd tech LEF and track
definitions: floorplan on `busizer_site`, taps every 14 µm in every row, met1 followpins
and met4 straps, global and detailed placement, fillers and decaps, global and detailed
route. The routed DEF is merged with the cell GDS in KLayout, and the merged block goes
through Magic DRC, the KLayout deck and netgen LVS against a SPICE netlist made from the
routed Verilog and our CDL.

## Synthesis

`busizer synth RTL.v --top TOP -o OUT.v` (`synth/`) turns combinational RTL into a flat
netlist of busizer cells that `busizer block` routes:

1. **Yosys** reads the RTL (`read_verilog -sv`, or `read_slang` with `--slang`), flattens it
   and refuses state (flip-flops, latches, memories: a PFAL stage holds its value for one
   phase, so the pipeline needs none), combinational loops, undriven outputs and syntax
   errors, each with one line and exit status 2; nothing is written (the output is written
   to a temporary file and renamed at the end). Arithmetic (`$alu` after `alumacc`, the
   carry-save rows `maccmap` makes of a multiplier) becomes one `fa` per bit chained
   through the carries, so `a + b + ci` on 8 bits is 8 fa; a fa with a constant input goes
   back to logic. ABC maps the rest onto the single-output cells (buf, and2, or2, xor2,
   mux2, ao21, maj3, xor3) from a genlib written from `cells.py`: one unit of delay per
   cell (one stage), its LEF width as area, and an inverter of zero delay and area.
2. **Dual rail**: every gate is matched, up to inverted inputs and output, onto one
   library cell; an inversion is the two rails exchanged, no cell and no stage. The
   complements (nand2, ...) are written as their base cells with exchanged rails.
3. **Balancing**: stage 0 is conv (or the dual-rail input ports), a gate on stage k reads
   only stage k-1, and every output leaves from the same stage D, the fewest the network
   allows. Each gate's stage within that depth is chosen by an integer program (scipy's
   HiGHS) that minimises the buffers counted as one `pfal_buf_1` chain per signal, shared
   by all its readers (a reader on stage j taps the chain at j-1).
4. **Fan-out**: a dual-rail output drives at most `FANOUT_MAX = 4` input pairs
   (`synth/balance.py`). The Liberty's heavier load point is the load stage (1.8 fF) plus
   10 fF a rail, tabled at tt and ff: four inputs of buf, and2, or2, mux2 or ao21 (1.3-2.0
   fF a rail) and their wire fit under it; four of the larger inputs (xor2's B, xor3,
   maj3's B, sense: 2.7-3.5 fF) come to 11-14 fF, at or a little beyond it; a fa's B and
   CIN (5.4-7.2 fF) weigh like two to four inputs. The count does not model these
   differences. At ss most cells are tabled at the load stage alone, so any fan-out above
   one is beyond what ss promises. A signal with more readers gets a buffer tree (fewest
   nodes per stage); when the source cannot drive its readers and first nodes, the nearest
   readers move outward a stage at a time, those with the most slack first, and the stages
   are solved again.
5. **Phases and boundary**: stage k runs on `PC(k mod 4)`; static inputs enter through
   `busizer__conv_1` on PC0, outputs leave through `busizer__sense_1`; ports keep the RTL's
   names (bit i of bus `a` is `a_i`) plus `PC0..PC3`. `--dual-rail-ports` keeps `x`/`x_n`
   pairs instead, for blocks that feed other PFAL blocks (inputs are expected from a stage
   on PC0; outputs leave on `PC(D mod 4)`). Constant outputs come from tiehi/tielo;
   constants inside the logic are folded away.
6. **Check**: the written netlist is first read back by the balance checker
   (`synth/check.py`, also `busizer balance FILE.v`), which knows nothing of the
   synthesis: every input pair must be the two rails of one cell, one port pair or a tie
   pair; every cell's drivers on one stage and the cell on the next phase; conv on PC0;
   every sense latch on the last stage; fan-out within the limit; no loops. It counts the
   paths and their shortest and longest stage counts. It fails, naming the instance, on a
   copy with one buffer removed, with one PC net swapped, with one rail from another
   signal, or with the limit set below the fan-out used.

Measured (`tests/cases/rtl/`, static ports; `busizer synth` prints these figures):

| block | cells | PFAL stages | latency (periods) | buffers | full path balancing | area (um2) |
|---|---|---|---|---|---|---|
| add8 | 8 fa, 84 buf, 17 conv, 9 sense | 8 | 3 | 84 | 84 | 2893 |
| add32 | 32 fa, 1488 buf, 65 conv, 33 sense | 32 | 9 | 1488 | 1488 | 31570 |
| mul4 | 7 fa, 23 and2, 8 xor2, 1 or2, 57 buf, 8 conv, 8 sense | 9 | 3 | 57 | 62 | 2870 |

"Full path balancing" pads every edge on its own on ASAP stages and ignores the fan-out
limit. The ripple adders gain nothing from sharing (each input bit has one reader, so a_i
and b_i wait i stages and s_i 7-i or 31-i: 3 x 28 and 3 x 496 buffers, the fewest a ripple
allows); buffers are 92 % of add32's instances and 83 % of its area. mul4 saves 5 of 62
(8 %); one shared chain per signal on ASAP stages alone would give 60. The 4x4 multiplier's
final adder is a ripple too, which is where most of its 9 stages go.

The committed `tests/cases/rtl/add8_pfal.v` is `busizer synth` of `add8.v` (a test
re-synthesises it byte for byte). `tests/cases/rtl/add8_tb.v` runs it in Icarus with
`lib/busizer.v` (`-gspecify`) under the four phases against the RTL itself: all 2^17
vectors, a new one every period, each output compared with the vector applied three periods
(the latency) earlier: 0 errors in 17 s on one core, and a copy with one fa on the next
phase net fails. mul4 (all 256 vectors), add32 (2000 random vectors), a mixed block (mux,
xor trees, inversions, constants, an input straight to two outputs and read by 12 cells, an
adder-subtractor; all 2048 vectors, static and dual-rail ports, and a copy with one gate on
the wrong phase that fails) and one input read by 16 or 20 gates run in the same kind of
bench, written by the test. `busizer block` on add8_pfal.v (2 cores, 91 s): 0
detailed-route violations, 0 unrouted nets, Magic DRC 0, KLayout 0, LVS "Circuits match
uniquely".

Open: arithmetic becomes ripple chains, so an adder or comparator takes as many stages as
it has bits (a 32-bit `a < b` is 32 stages) and its balancing buffers grow with the square
of the width; a prefix carry network would cut both. The fan-out limit counts inputs, not
their capacitance. `--dual-rail-ports` expects its inputs from a stage on PC0; a block
whose driver ends on another phase needs its own offset, which synth does not take yet.

## Power clock and characterisation

`busizer characterise` (`make characterise`) runs it for the library and writes the
committed record; `busizer check` runs its function and arc checks against that record (see
"Characterise once, check on every landing"). It simulates each
extracted cell (Magic R+C) in ngspice under a trapezoidal four-phase power clock:
evaluate, hold, recover and wait each one ramp long (period = 4 × ramp), phases a quarter
period apart, so a stage evaluates exactly while its driver holds. Each output pair loads
a PFAL buf on the next phase (four, for an x2 cell: `bench.FANOUT`). The inputs come
from PFAL bufs on the previous phase, in
**two contexts side by side in one deck** (`charz/bench.py`): driven by ideal sources
(context 1), or through one more buf (context 2). In a pipeline a stage's |Vtp| residue
is drained through its own tree during its wait when its driver's rails still carry
theirs, and survives when they do not, so neighbouring stages alternate between a cheap
and a dear cycle (`benchmarks/pipeline_energy.py`: the sized pfal_buf_1 at 10 ns with
alternating data, 1.15 and 2.47 fJ stage by stage). Ideal sources carry no residue: context 1 puts
the cell on the cheap side, context 2 on the dear one. A cell's energy is the mean of the
two, and every limit must hold in both. The **sequence** (`bench.sequence`) is a de
Bruijn cycle of order 2 over the cell's input vectors: every ordered pair of vectors (a
vector after itself included) follows once, 4 cycles for buf, 16 for a two-input cell, 64
for mux2, ao21, maj3, xor3 and fa, plus a warm-up with the last vector, in both contexts,
at every ramp, load and corner. A stage's function, delay and energy depend on the cycle
before through the residues its own rails and its drivers' rails keep: the eight-cycle
order-3 sequence this replaced applied every vector but not every transition, and missed
a transition at which pfal_fa_1 fails at tt and 3.16 ns (100 -> 000 in context 2: SUM
still holds 0.75 V from the 1 before and wins the latch race against the depth-3 SUM_N
tree); `tests/test_charz_coverage.py` plants that transition and the bench catches it.
With every pair once, each output toggles in exactly the share of cycles uniform random
data gives it, and the mean over the cycle is the random-data mean; the worst delay and
transition are the worst over every pair in both contexts.
One ngspice session per cell, corner and ramp walks the sequence, at the corner's
temperature and VDD (the power clock swings to that VDD), with its largest time step a
hundredth of that ramp (`charz.bench.STEP_DIV`) and ngspice's KLU solver (the same steps,
energies within 0.015 %; a single deck on an idle core in 40 % less time, the whole
library run beside other jobs in about the same). The step matters for the delays: a
PFAL output rail rises with PC until the latch parts the two rails, and where that stall
sits near VDD/2 (pfal_fa_2 at ss and 10 ns: within 20 mV) the 50 % crossing moves with
any small error in the rail. pfal_fa_2's worst SUM fall delay there read 1.518 ns at a
largest step of the ramp / 20, 1.516 at / 50, 1.546 at / 100, 1.549 at / 200 and 1.550 at
/ 400. At / 20, one deck for all ramps, two builds of the same sources (Magic writes a few
capacitances one unit apart in the last digit from run to run) disagreed by 1.1 % on
that delay and CI's check of the committed views failed; at / 100 per ramp, two such
extractions agree within 0.2 % on every worst delay and transition.
It measures the cell's **dissipation per cycle**: the signed ∫ v·i of its own PC and
VPWR (drawn minus returned), plus the energy that flows in through its input pins, minus
what flows out through its output pins, every term over the same whole cycle, with 0 V
ammeters between the cell and its drivers and loads (conv's window starts at the start
of its wait, where its static D changes, so every D change is measured). That is the heat
the cell makes: it is never negative and adds up exactly over any partition of a block.
What the cell's own PC draws is not a property of the cell: about 2 fJ per buf input pair
and 9–10 fJ per fa input flows back to the driver every cycle through the trees'
gate-channel capacitance, so an x2 cell's own net read −1.4 fJ (pfal_and2_2 at 10 ns)
while it dissipates +3.8 fJ; the own figure is kept beside it for information. It also
measures settling (evaluate start to 90 % of the swing), swing, the residue left in
reset, input capacitance and leakage, and checks every vector against the model (1-rail
≥ VDD/2 through the hold and ≥ 0.9 VDD in its second half, 0-rail ≤ 0.1 VDD, both rails
≤ VDD/2 at the end of wait). A second session per cell, corner and specified ramp repeats
it with 10 fF more on every output rail (the Liberty's second load point), at the
ramps where the load stage alone works (a ramp the load stage fails is cut from the
Liberty whatever a heavier load does). It also records PC-to-output delays and
transitions, PC's capacitance and the setup/hold margins its own stimulus kept (the Liberty
takes the searched ones instead, see Views). Results go to the committed record
(`src/busizer/charz_record/`) for the Liberty writer; `reports/characterisation.md` is the
committed summary.

**Does the Liberty's energy add up over a block?** (`charz/additivity.py`, run by `busizer
views` on the Liberty it renders; `tests/test_additivity.py`). A mixed block — xor2_1,
and2_2 driving four PFAL loads, buf_1, fa_1, xor2_1 and bufs, ten cells over three stages —
is simulated whole at tt for 32 cycles of seeded random data, with the library bench's
harness around it (inputs from pfal_buf_1 drivers fed by ideal sources, every output into
one pfal_buf_1 load), twice: behind one driver stage and behind two, so that every cell
sits once on each side of the cheap/dear alternation the Liberty's figure averages. Every
pin of every cell is on a 0 V ammeter: the cells' measured dissipation adds up to the
whole deck's supplies to about 1e-16 of the total (energy conservation, tested with a forgotten
pin that breaks it). Against the sum of the cells' Liberty dissipation at their actual
loads, at 10 ns: **98.63 against 91.58 fJ per cycle, +7.7 %** (the earlier convention, the
PC pin's own energy at the load stage, read −21 % on a first block of one copy ending in
capacitors). Until this release the bench read −6.6 % (85.57): its last measured cycle
had no next vector, so its window missed the driver charging the cell's inputs (about
3 fJ per input pair), and the sequence's mean lost that over 4 cycles for a buf, 16 for a
two-input cell and 64 for a three-input one. pfal_buf_1's last window drew −4.67 fJ
through its inputs against about −1.9 in the others, and its dissipation read 0.89 fJ
where every buf of the block that drives one buf dissipates 1.56–1.64 fJ. The bench now
applies the sequence's first vector once more after it, unmeasured (`charz/bench.py`;
`tests/test_charz_pfal.py` checks that every window holds the next charge and that a
bench without that cycle fails): pfal_buf_1 reads 1.66 fJ, pfal_xor2_1 5.32 (4.79),
pfal_fa_1 18.90 (18.51). Most of what is left is the load: the Liberty's load
axis is the load stage and 10 fF more of plain capacitance, and a PFAL input is not a
capacitor (it pushes charge back into its driver each cycle): the two bufs that drive an
fa and an xor2 input (7.9 fF a rail) read 4.54 fJ in the Liberty and dissipate 3.43 and
3.51; the xor2s read 5.32 and 6.33 and dissipate 3.90–5.53. On the bench, pfal_buf_1 at
10 ns dissipates 1.66, 1.88 and 2.52 fJ driving one, two and four buf inputs, about 0.25 fJ
per extra input, where the Liberty's slope (0.47 fJ/fF, from 10 fF of capacitors) charges
0.82 fJ for an input's 1.75 fF; fa_1 reads 22.5 fJ on the
dear side and 16.5 on the cheap one against 18.9 in the Liberty. At 3.16 ns the Liberty has no
fa_1 figure (the ramp is cut: see above) and fa_1 fails in the random data too. A miss is
a row of the unmet list with its number (the issue's target is 5 %), and so is every
stage that fails in a cycle of the random data.

**Speed of the bench.** The sequence of every ordered pair made the three-input cells'
decks eight times longer. Four things pay for part of it: the lean model file (3.5 s of
every run's 3.6 s start, the same bits), no heavier-load session at a ramp the load stage
already fails (the Liberty cuts that ramp whatever a heavier load does), ngspice's
relative tolerance at 2e-4 instead of 1e-4 (`charz.bench.RELTOL`) and every extracted
resistor under 10 ohm shorted (`signoff.pex.R_SHORT_OHM`: half of extresist's cards,
each a node of every Newton step). The largest step costs the most: a three-input cell's deck
walks 65 periods (four ramps each) with a step of at most a hundredth of the ramp, about
26,000 points whatever the ramp, and the step control adds few. Against the slow way (reltol
1e-4, extresist's whole network, the ramp / 400, where the delays have converged: see
below) on five cells at tt over both specified ramps, each change alone and the three
together (`benchmarks/charz_options.py`, one deck per ramp as the library runs them, one
core each, beside other work on the machine: the CPU seconds repeat only to about 20 %
there, the time points exactly; run before the bench's tail cycle, see the additivity
paragraph, which adds one period to every deck of every way):

slow way: reltol 1e-4, extresist's whole network, largest step the ramp / 400; the library:
reltol 2e-4, resistors under 10 ohm shorted, the ramp / 100

| cell | way | points | ngspice CPU s | worst delay or transition change | worst dissipation change | violations (3.16 / 10 ns, slow, way) |
|---|---|---|---|---|---|---|
| pfal_fa_1 | slow | 215191 | 571.6 | - | - | - |
| pfal_fa_1 | reltol | 214242 (-0%) | 459.0 (-20%) | 0.02% (SUM rise_delay, 10 ns) | 0.01% | 9, 9 / 0, 0 |
| pfal_fa_1 | R < 10 ohm shorted | 215193 (+0%) | 401.8 (-30%) | 0.04% (SUM rise_delay, 10 ns) | 0.01% | 9, 9 / 0, 0 |
| pfal_fa_1 | largest step | 67204 (-69%) | 168.1 (-71%) | 0.25% (SUM fall_delay, 10 ns) | 0.02% | 9, 9 / 0, 0 |
| pfal_fa_1 | all three (the library) | 62346 (-71%) | 116.0 (-80%) | 0.33% (COUT fall_delay, 10 ns) | 0.02% | 9, 9 / 0, 0 |
| pfal_xor2_1 | slow | 58384 | 57.9 | - | - | - |
| pfal_xor2_1 | reltol | 58247 (-0%) | 68.4 (+18%) | 0.11% (Y fall_delay, 10 ns) | 0.01% | 0, 0 / 0, 0 |
| pfal_xor2_1 | R < 10 ohm shorted | 58408 (+0%) | 51.4 (-11%) | 0.05% (Y fall_delay, 10 ns) | 0.01% | 0, 0 / 0, 0 |
| pfal_xor2_1 | largest step | 17228 (-70%) | 20.4 (-65%) | 0.59% (Y rise_delay, 10 ns) | 0.03% | 0, 0 / 0, 0 |
| pfal_xor2_1 | all three (the library) | 16282 (-72%) | 17.4 (-70%) | 0.84% (Y rise_delay, 10 ns) | 0.02% | 0, 0 / 0, 0 |
| pfal_buf_1 | slow | 19459 | 11.3 | - | - | - |
| pfal_buf_1 | reltol | 19404 (-0%) | 12.2 (+8%) | 0.02% (Y fall_delay, 3.16 ns) | 0.06% | 0, 0 / 0, 0 |
| pfal_buf_1 | R < 10 ohm shorted | 19457 (-0%) | 12.9 (+14%) | 0.39% (Y rise_delay, 10 ns) | 0.08% | 0, 0 / 0, 0 |
| pfal_buf_1 | largest step | 5567 (-71%) | 5.5 (-52%) | 0.41% (Y rise_delay, 10 ns) | 0.06% | 0, 0 / 0, 0 |
| pfal_buf_1 | all three (the library) | 5332 (-73%) | 5.5 (-52%) | 1.10% (Y fall_delay, 10 ns) | 0.05% | 0, 0 / 0, 0 |
| pfal_and2_2 | slow | 58427 | 84.6 | - | - | - |
| pfal_and2_2 | reltol | 58221 (-0%) | 102.1 (+21%) | 0.00% (Y fall_delay, 10 ns) | 0.02% | 0, 0 / 0, 0 |
| pfal_and2_2 | R < 10 ohm shorted | 58413 (-0%) | 104.5 (+24%) | 0.17% (Y fall_delay, 10 ns) | 0.07% | 0, 0 / 0, 0 |
| pfal_and2_2 | largest step | 17170 (-71%) | 46.5 (-45%) | 0.24% (Y fall_delay, 3.16 ns) | 0.02% | 0, 0 / 0, 0 |
| pfal_and2_2 | all three (the library) | 16288 (-72%) | 35.2 (-58%) | 0.36% (Y fall_delay, 3.16 ns) | 0.05% | 0, 0 / 0, 0 |
| pfal_maj3_1 | slow | 214213 | 343.6 | - | - | - |
| pfal_maj3_1 | reltol | 213562 (-0%) | 338.2 (-2%) | 0.08% (Y fall_delay, 10 ns) | 0.03% | 0, 0 / 0, 0 |
| pfal_maj3_1 | R < 10 ohm shorted | 214205 (-0%) | 264.5 (-23%) | 0.10% (Y rise_delay, 10 ns) | 0.04% | 0, 0 / 0, 0 |
| pfal_maj3_1 | largest step | 64996 (-70%) | 102.1 (-70%) | 0.67% (Y fall_delay, 10 ns) | 0.08% | 0, 0 / 0, 0 |
| pfal_maj3_1 | all three (the library) | 60769 (-72%) | 86.7 (-75%) | 1.16% (Y fall_delay, 10 ns) | 0.11% | 0, 0 / 0, 0 |

Every dissipation is within 0.11 % of the slow way, with the same violations; the delays
of three cells within 0.36 %, but **pfal_buf_1's fall delay at 10 ns is 1.10 % off
(0.0543 against 0.0537 ns: 0.6 ps) and pfal_maj3_1's 1.16 % (0.3723 against 0.3767 ns)**,
past the 1 %: that is why the committed record runs at the slow way's step and tolerance
(`RECORD_ACCURACY`, the ramp / 400 and reltol 1e-4) and only `busizer check`'s function
and arc runs at these (`FAST_ACCURACY`), within 10 % of the record's figure by design. The step sets it. A latch that resolves from two
rails rising together grows its difference with a time constant of tens of picoseconds,
and a coarser step makes it resolve early: pfal_maj3_1's fall delay at 10 ns, every other
setting the library's, reads 0.3723 ns with the largest step at 100 ps (the ramp / 100),
0.3745 at 50 ps, 0.3761 at 32 ps and 0.3767 at 25 ps, the slow way's figure. A cap of
50 ps on the 10 ns decks would bring both cells within 0.6 % (pfal_buf_1: 0.0536 ns) and
double those decks' points (pfal_maj3_1's 10 ns deck: 31,062 points at 100 ps, 55,026 at
50 ps, 83,815 at 32 ps), about 40 % more characterisation in all; forcing small steps
only inside the cell's evaluate (a sine on an isolated node, gated there: 45,732 points,
-0.29 %) saves a little of that. The record takes the ramp / 400 instead (no CI budget
on `make characterise`). The earlier
trials, one deck for all ramps: 3e-4 moved a delay by 2.0 % (pfal_and2_2) and chgtol
1e-16 with 2e-4 one by 3.2 % (pfal_buf_1); shorting up to 100 ohm moved pfal_xor2_1's
rise delay by 1.2 %; Gear integration took 26 % more points (pfal_xor2_1); device bypass,
`vntol` 1e-5 and `abstol` 1e-12 changed neither the points nor the time beyond that noise;
a largest step of the slowest ramp / 20 in one deck for every ramp (the previous bench)
read pfal_fa_2's SUM fall delay at ss and 10 ns 2 % short and let it move 1.1 % between
two builds. ngspice's `m` on a subcircuit instance does not reach the kit's transistors
(their subcircuits drop `mult`), so an x2 cell's four load bufs cannot be one instance.

Ramps are fixed at 1, 3.16 and 10 ns; the library is specified for 3.16 ns and slower.
The 1 ns ramp is simulated at tt only (the sizing issue promises it there; at ss and ff
it is outside every promise). **Measured** (`reports/characterisation.md`, every failure a
row of `reports/unmet.md`), over every ordered pair of vectors in both contexts:

- at 1 ns, tt_025C_1v80, the rail left near |Vtp| by the previous reset fights the next
  evaluate: every three-input cell at drive 1 (mux2, ao21, maj3, xor3, fa), xor2_1, and
  maj3_2, xor3_2 and fa_2 fail (the eight-cycle sequence had found five of these nine);
- at tt and 3.16 ns pfal_fa_1 fails with the load stage alone (100 -> 000 and seven more
  transitions, in the context where it keeps its residue), so its tt Liberty tables the
  10 ns ramp only: the eight-cycle sequence tabled it. At ss_100C_1v60 and 3.16 ns
  pfal_fa_1 and pfal_xor3_1 fail with the load stage alone (their ss Liberty tables
  10 ns only), and xor2_1, maj3_1, maj3_2, xor3_2 and fa_2 with 10 fF more per rail (their
  ss tables stop at the load stage at 3.16 ns). ao21_1 at ss, 3.16 ns and +10 fF reads
  0.161 V on a 0-rail against the 0.16 V limit at reltol 1e-4 and passes at 2e-4: the one
  verdict the tolerance moved;
- dissipation per cycle at tt, 10 ns: pfal_buf_1 1.66 fJ, pfal_xor2_1 5.32 fJ, pfal_fa_1
  18.9 fJ, against the sizing issue's 0.8, 2.5 and 10 fJ (0.89, 4.79 and 18.5 before the
  bench's last window held the next vector's charge; see the additivity paragraph);
- against the static `sky130_fd_sc_hd` cell extracted with our flow at activity 0.5, at
  the 3.16 ns ramp's period and the load stage's 1.8 fF: buf, and2, or2, xor2 and mux2
  below it (and2, or2, xor2, mux2 and ao21 1.23-1.42x below, short of the 2x floor), maj3
  1.21x and fa 1.53x above it: rows of the unmet list.
- everything else works at every corner: every other cell at 3.16 and 10 ns at every
  corner and both loads, and every cell at 10 ns everywhere.

Energy per cycle falls at every slower ramp for every PFAL cell (tested).

**The bench against a pipeline** (the sizing issue's second defect, measured and closed):
`benchmarks/pipeline_energy.py` runs a chain of 8 extracted pfal_buf_1 (the sized buf),
each on a power-clock source of its own, for 64 cycles, and averages the 6 stages with
neighbours on both sides; its last column is the library bench on the same buf (tt):

| ramp | data | pipeline mean fJ/cycle | cheaper / dearer stage | mean after 32 / 64 cycles | library bench |
|---|---|---|---|---|---|
| 10 ns | random | 1.653 | 1.38 / 1.93 | 1.668 / 1.653 | 1.633 |
| 10 ns | alternating | 1.809 | 1.15 / 2.47 | 1.809 / 1.809 | |
| 10 ns | equal | 1.467 | 1.47 / 1.47 | 1.467 / 1.467 | |
| 3.16 ns | random | 2.229 | 1.87 / 2.59 | 2.253 / 2.229 | 2.213 |
| 3.16 ns | alternating | 2.489 | 1.62 / 3.36 | 2.489 / 2.489 | |
| 3.16 ns | equal | 1.948 | 1.95 / 1.95 | 1.948 / 1.948 | |

Neighbouring stages alternate between a cheap and a dear cycle (with random data too), a
rail that toggles costs more than one that repeats, and the random mean moves by 0.9 %
(10 ns) and 1.1 % (3.16 ns) between 32 and 64 cycles. The library bench (two contexts,
the de Bruijn sequence) is 1.2 % and 0.7 % below the 64-cycle random mean; the old
one-context bench with one pass over the vectors was 41 % and 35 % below it (on the
default buf). The column is the own energy the bench measured when this was
run; its dissipation then read 0.89 fJ at 10 ns, and with the tail cycle (see the
additivity paragraph) 1.66 fJ (own 1.67), 0.5 % above the pipeline's random mean.

## The sizing loop

`busizer size [CELL..] [-j N] [--max-points N] [--write-record]` (`sizeloop/`) searches each
PFAL cell's tree width, latch nFET width and load pFET width on post-layout numbers. Every
point is drawn by the generator (which makes its own layout choices for those widths:
fingers, one or two nMOS rows, the row frame), extracted by the library's Magic flow
(capacitance counted once), and simulated by the library's bench: one ngspice session per
corner and load, each walking the bench sequence at every ramp, in both contexts: tt at 1,
3.16 and 10 ns with the load stage and at 3.16 and 10 ns with +10 fF, ss and ff at 3.16
and 10 ns with both loads. Those are every point the library promises.

- **Objective**: fewest failing promised points, then the least dissipation per cycle at
  3.16 ns (tt, load stage: own PC and VPWR + in − out, the Liberty's figure), among points
  no larger in area than the start. Before dissipation was measured it was the cell's own PC and VPWR
  energy plus its bench drivers' and loads': the own figure moves with what the
  neighbours push into the cell, so the loop optimised an artefact (with four loads an x2
  cell's own net reads below zero). A cell whose committed run used that objective is a row
  of the unmet list (`views.unmet.on_dissipation`: a run on the dissipation has every
  point's objective equal to its E at tt, 3.16 ns).
- **Strategy** (`sizeloop/search.py`): the start (the drive's default sizing, never the
  record, so a second run starts where the first did); a coarse grid, every corner of
  tree × latch × load = {0.42, 0.84} µm³ ({0.84, 1.68} µm³ for x2); then local
  refinement, one rung of the ladder 0.42 … 3.36 µm up and down in each parameter from the
  best point, repeated while the best point changes, up to `--max-points` points. A
  point that already fails more promised points than the best one stops simulating
  (it cannot become the best). pfal_buf_1, the bench's driver and load stage, is sized
  first among default bufs; every other cell among the buf the loop chose.
- **Output**: `reports/sizing/<cell>.csv` (every evaluated point: widths, area, energy at
  each tt ramp, settling at 1 ns, failing points, Pareto flag, role), `<cell>.png` (the
  points and the Pareto set over energy at 3.16 ns, settling at 1 ns and area),
  `summary.md` (start against chosen), and with `--write-record` the chosen point in
  `src/busizer/sizing_record.json`, from which the library (CDL, layout, every view) is
  rebuilt.

**Measured** (`busizer size --write-record -j 8 --max-points 18`, every PFAL cell at both
drives on 8 cores: 318 points in 6271 s; `reports/sizing/summary.md`; objective and E in
fJ per cycle at tt, the objective being the cell's energy plus its bench drivers' and
loads'):

| cell | start (tree/latch/load nm) | chosen | failing points start -> chosen | objective start -> chosen (fJ) | E 3.16 ns start -> chosen (fJ) | E 10 ns start -> chosen (fJ) | area start -> chosen (um2) | points | Pareto |
|---|---|---|---|---|---|---|---|---|---|
| pfal_buf_1 | 840/420/840 | 840/420/740 | 0 -> 0 | 10.1538 -> 9.2659 | 2.4926 -> 2.2140 | 1.8487 -> 1.6334 | 17.52 -> 17.52 | 17 | 5 |
| pfal_and2_1 | 840/420/840 | 840/640/840 | 1 -> 0 | 15.3169 -> 15.7380 | 5.5294 -> 6.0028 | 4.7824 -> 5.1781 | 22.52 -> 22.52 | 18 | 3 |
| pfal_or2_1 | 840/420/840 | 840/640/840 | 1 -> 0 | 14.7915 -> 15.1727 | 5.5112 -> 5.9475 | 4.6531 -> 4.9692 | 22.52 -> 22.52 | 18 | 3 |
| pfal_xor2_1 | 840/420/840 | 840/640/840 | 2 -> 0 | 17.0328 -> 17.5655 | 6.5617 -> 7.1807 | 5.7209 -> 6.2846 | 27.53 -> 27.53 | 18 | 1 |
| pfal_mux2_1 | 840/420/840 | 840/640/840 | 2 -> 0 | 22.8568 -> 22.7467 | 8.9318 -> 8.8652 | 8.1382 -> 7.9782 | 27.53 -> 27.53 | 18 | 2 |
| pfal_ao21_1 | 840/420/840 | 640/840/840 | 1 -> 0 | 21.3129 -> 21.5438 | 8.1764 -> 7.4129 | 7.4304 -> 6.3484 | 27.53 -> 27.53 | 18 | 2 |
| pfal_maj3_1 | 840/420/840 | 740/840/840 | 3 -> 2 | 26.1663 -> 26.7976 | 12.3078 -> 12.7184 | 11.1532 -> 11.1385 | 37.54 -> 32.53 | 18 | 5 |
| pfal_xor3_1 | 840/420/840 | 840/420/840 | 3 -> 3 | 27.0023 -> 27.0023 | 11.3282 -> 11.3282 | 10.1545 -> 10.1545 | 37.54 -> 37.54 | 13 | 4 |
| pfal_fa_1 | 840/420/840 | 740/420/740 | 5 -> 4 | 48.5392 -> 43.9995 | 29.7292 -> 28.0821 | 24.7945 -> 24.4539 | 90.09 -> 90.09 | 18 | 1 |
| pfal_buf_2 | 1680/840/1680 | 2100/840/1680 | 0 -> 0 | 19.7572 -> 19.5254 | 1.0700 -> 2.0866 | -0.4571 -> 0.5491 | 25.02 -> 25.02 | 18 | 4 |
| pfal_and2_2 | 1680/840/1680 | 640/840/1680 | 0 -> 0 | 25.8918 -> 25.1973 | 5.4191 -> 0.3709 | 3.6645 -> -1.4478 | 32.53 -> 25.02 | 18 | 3 |
| pfal_or2_2 | 1680/840/1680 | 740/840/1050 | 0 -> 0 | 25.3212 -> 24.7087 | 6.0228 -> 1.1742 | 4.2145 -> -0.7329 | 32.53 -> 22.52 | 18 | 4 |
| pfal_xor2_2 | 1680/840/1680 | 740/740/1680 | 0 -> 0 | 28.7894 -> 26.2322 | 8.0608 -> 2.0631 | 5.9749 -> 0.0683 | 37.54 -> 32.53 | 18 | 8 |
| pfal_mux2_2 | 1680/840/1680 | 840/640/1680 | 0 -> 0 | 32.4707 -> 30.2073 | 10.2362 -> 3.6256 | 8.1580 -> 1.6139 | 40.04 -> 32.53 | 18 | 6 |
| pfal_ao21_2 | 1680/840/1680 | 840/840/1050 | 0 -> 0 | 32.2845 -> 29.9519 | 10.4468 -> 4.1627 | 8.3857 -> 2.2131 | 40.04 -> 27.53 | 18 | 3 |
| pfal_maj3_2 | 1680/840/1680 | 840/1260/840 | 1 -> 0 | 37.6928 -> 32.3709 | 15.9081 -> 7.7382 | 13.8113 -> 4.8456 | 47.55 -> 40.04 | 18 | 4 |
| pfal_xor3_2 | 1680/840/1680 | 1050/1680/1680 | 2 -> 1 | 42.4299 -> 37.5209 | 16.4031 -> 11.0263 | 13.6499 -> 7.8985 | 55.05 -> 52.55 | 18 | 4 |
| pfal_fa_2 | 1680/840/1680 | 640/840/1680 | 3 -> 2 | 79.3861 -> 57.4926 | 44.7999 -> 15.1404 | 36.3180 -> 8.6992 | 110.11 -> 92.59 | 18 | 6 |

- The loop bought function first: and2, or2, xor2, mux2 and ao21 went from 1–2 failing
  promised points to none (their latch nFETs grew to 0.64–0.84 µm), maj3 from 3 to 2, fa
  from 5 to 4; the x2 cells all got smaller than their doubled start and cheaper on the
  objective, and maj3_2 now works everywhere. pfal_buf_1 was already clean and got 11 %
  cheaper (2.49 → 2.21 fJ at 3.16 ns).
- The price: where the latch grew, the cell's own energy rose 7–9 % (xor2 6.56 →
  7.18 fJ at 3.16 ns); mux2 and ao21 fell.
- pfal_xor3_1 found nothing better than its start in 13 points (its best neighbours fail
  as often and cost more): a row of the unmet list, as the rule says.
- With four loads an x2 cell's own net energy is small or below zero (and2_2 −1.45 fJ at
  10 ns): the loads' evaluate pushes charge back into its rails and PC, and the loads pay
  for it in their own figures. That is why the objective adds the neighbours' energy.
- Widths alone bring no cell near the issue's targets: at 10 ns buf 1.63 fJ (target 0.8),
  xor2 6.28 fJ (2.5), fa 24.5 fJ (10). `reports/capacitance.md` shows why: the wiring is
  30–59 % of an output rail's extracted capacitance (fa's SUM 4.25 of 7.17 fF), and the
  drawing is the next lever: the generator changes the sizing issue asks for (shorter
  output straps, no met1 where li1 reaches, less Y–Y_N and Y–PC coupling, shared
  diffusion, the 0.46 µm contacted pitch) are not made yet.
- Seconds per evaluated point (`taskset -c 7 python benchmarks/size_point.py --write`:
  pfal_xor2_1 drawn, extracted and simulated at tt over the three ramps in both contexts,
  one core): 18.6 s (draw 0.4, extract 0.5, simulate 17.8) against the 10 s target, a
  row of the unmet list; the simulation is the whole of it.

**Node capacitance** (`reports/capacitance.md`, rendered with the views): every PFAL
cell's output rails and PC, as the CDL's devices alone, as the Magic C-only extraction and
as Magic's wiring capacitors on the node, each measured in ngspice as the small-signal
capacitance at 1 MHz with every node at 0 V.

**Drawing for less capacitance, so far**: narrow devices are also tried in the row frame
of 0.84 µm devices (`template.FRAME_W_FLOORS`), where their gate contacts and straps land
on tracks that route in fewer columns: pfal_xor2 at 0.42 µm everywhere took 13 sites in
its own frame and 11 in the 0.84 µm one. The default cells draw the same bytes as before
(`tests/cases/gds_sha256.txt`).

## Views

Everything in `lib/` and `datasheets/` is rendered by `busizer views` from the drawn and
simulated cells (the committed characterisation record); nothing there is typed.

- **LEF** (`lib/busizer.lef`, `views/lef.py`): SITE, MACROs with SIZE/SYMMETRY/CLASS (tap
  WELLTAP, fills SPACER, ties TIEHIGH/TIELOW), pins on their exact shapes (PC on met1),
  OBS; checked against the GDS (every pin shape lies on a labelled shape of its net).
- **Liberty** (`lib/busizer__tt_025C_1v80.lib`, `lib/busizer__ss_100C_1v60.lib`,
  `lib/busizer__ff_n40C_1v95.lib`, `views/liberty_charz.py`), one file per corner, each with
  its corner's temperature and voltage, from our ngspice runs of the extracted cells:
  - PFAL cells and conv: PC is `clock : true`; outputs have `rising_edge` arcs from PC.
    `cell_rise` = PC at 50 % to Y at 50 %; `cell_fall` = PC at 50 % to Y_N at 50 % (the
    dual-rail output says 0); Y_N pins the same with rise/fall exchanged; transitions
    20–80 %. Tables over PC's transition (0.6 × ramp: 1.9 and 6 ns, the specified ramps)
    × output load (one PFAL buf's measured input, four for an x2 cell, and that + 10 fF
    per rail). Each cell's
    tables are cut, per corner, to what worked: a ramp that fails with the load stage
    leaves the PC-transition axis, a heavier load that fails leaves the load axis and
    `max_capacitance`; the cut axes are the table's own `index_1` / `index_2`, and every
    cut point is a row of `reports/unmet.md` (a test checks the Liberty against the list,
    and that a copy with the full axes restored is caught).
  - Data rails have `setup_rising` / `hold_rising` against PC from a search
    (`charz/constraints.py`, `make constraints`): the cell's data rails come from ideal
    sources shaped like the bench's drivers (which keeps the cell's own residue: the dearer
    context), every rail's rising edge is moved later (setup) or its falling edge earlier
    (hold) until a vector of the bench's sequence (every ordered pair) breaks the
    functional limits, at every corner and tabled ramp with the load stage; the Liberty
    value is PC at 50 % to the data edge at 50 % at the last passing shift, plus one fine
    step and 2 % of the ramp. All data pins move together (a path of a series/parallel
    pass tree closes with the last of its inputs and opens with the first, so that is the
    worst case of any one pin), and every pin carries the same value. The search is too
    long for CI (18,005 s of ngspice on the netlists with resistors under 10 ohm shorted:
    53 min on six cores beside other work; 16,300 s on the whole network, which gave every
    one of the 222 values the same), so its result is committed
    (`src/busizer/constraints_record.json`, with the digests of the netlists, the search's
    source and the limits it ran on; a stale or missing entry stops the Liberty writer
    with one line naming the command), and `tests/test_constraints.py` re-simulates the
    tabled edge (every vector passes) and the first failing one (a vector fails) on
    pfal_buf_1, pfal_xor2_1, pfal_fa_1 and conv_1. The Verilog `$setup`/`$hold` take the
    largest over the pins (the same value), written as 0 where the search found a
    negative limit. No min (early) delay tables: in the four-phase pipeline a reader's
    hold check is against its PC edge a quarter period after its driver's PC rose, and
    the data it holds fall only with the driver's recovery, one ramp after the reader's
    PC at 50 % (the clock's own margin: the searched hold stays below it), whatever the
    driver's delay; STA's hold check against the reader's previous edge, three quarters of
    a period before the launch, is met by any delay ≥ 0, so a min delay adds nothing that
    hold analysis needs and the worst (max) delay is tabled.
  - The energy is the cell's dissipation per cycle (own PC and VPWR + in − out, see
    "Power clock"), tabled like the delays over PC's transition × the load, as
    `internal_power` on the output pins related to PC: in every cycle exactly one rail of
    each output pair rises, so each rail's `rise_power` is the cell's dissipation over its
    output pairs and a cycle counts it once per pair; `fall_power` is 0 (pJ). PC itself
    carries none (it would count twice). The sense latch's is per change of Q, on its
    preset (A, `rise_power`) and clear (A_N, `fall_power`) arcs: what it spends over the
    bench's sequence over the number of changes of Q. Nothing is printed below zero: the
    writer refuses a negative dissipation. Pin
    capacitances are measured charge over swing; `cell_leakage_power` is the latched hold
    state's. The sense latch has preset (A→Q) and clear (A_N→Q) arcs; inv_1, buf_1, buf_4
    have combinational tables over input slew (0.05/0.2/1 ns) × load (2/10/50 fF)
    (`charz/static.py`). NAND2 and the other complements carry their base cell's data
    with the output rails exchanged.
  - The P&R flow still uses the placeholder Liberty (`views/liberty.py`), rendered with the
    cells: it does not time-drive placement, and it needs no simulation.
- **Verilog** (`lib/busizer.v`, `views/verilog.py`): one model per cell with a `specify`
  block and `USE_POWER_PINS`; PFAL outputs are valid while PC is high and both 0 while it
  is low, the function is sampled when PC rises. Specify delays, setups and holds are the
  tt numbers at 3.16 ns. An Icarus test bench runs conv → fa → buf → buf → sense over four
  phases.
- **Datasheets** (`datasheets/<cell>.md`): function, truth table, pins with measured
  capacitance, area, transistor count, energy / settling / swing / PC-to-output delay /
  leakage at every ramp and corner, a layout PNG drawn from the GDS, a waveform PNG from
  the tt run, and beside PFAL xor2, mux2, maj3, fa, and2, or2, ao21 (`a21o_1`), xor3,
  buf the kit's static
  `sky130_fd_sc_hd` equivalent with its area, delay and energy from our own ngspice runs
  of the kit's netlist and of the kit cell's layout extracted with our Magic flow, at
  activity 1 and 0.5 (a seeded sequence in which the first output toggles in exactly
  that share of the operations), at the PFAL load stage and a period equal to the PFAL
  cycle (`hd_compare.py`; comparison only, the kit's files are read in place, never
  copied). The PFAL figure is the mean over its input vectors, with min and max.
- **Consistency checks** (`views/consistency.py`, `tests/test_views_release.py`, in CI):
  the committed LEF equals the regenerated one byte for byte; the committed Liberty,
  Verilog, datasheets and report equal the regenerated ones after one stated
  normalisation — the text with the numbers taken out is identical, and every number
  agrees within 1 % of the larger of the two (or, outside the Liberty files, which print
  5 significant digits, one unit of its last printed digit: a 0.051 ns delay printed
  from 0.0505 may read 0.050), and no nonzero number changes sign; no absolute
  tolerance, which in pF or pJ hid several per cent. That absorbs ngspice's last digits
  between runs (the views rendered by a build of 02c827a against the committed ones:
  102 of 12 717 numbers printed differently, by at most 0.2 %). Magic writes an extraction's capacitors in an order
  that changes from run to run and ngspice's last digits follow it, so the extracted
  netlists are put in one order (`signoff/pex.py`, `canonical`); the per-node totals are
  still summed in Magic's card order, so two extractions of one layout can differ in the
  last digits (seen on pfal_xor2_1) and so can the simulations: the tolerance above absorbs
  it, a sorted sum would remove it (open). One arc per cell (15 cells) is simulated afresh in a bench of its
  own and must be within 10 % of its table entry. A copy of the tt Liberty with one
  delay halved fails both. OpenSTA reads every Liberty with the demo netlist, four PC
  clocks, and reports paths with no warning; and at each corner it reads our Liberty
  together with the kit's `sky130_fd_sc_hd` Liberty of the same PVT name and times a path
  from an hd flop through an hd inverter into `busizer__conv_1`'s D (setup against PC).

## Deviations from the product statement, and kit facts that override it

- `sky130_fd_pr__nfet_01v8_lvt` needs W ≥ 0.42 µm (model bins and Magic rule diff/tap.2);
  W = 0.36 µm is legal only for plain nfets inside `areaid.sc`, which extract as
  `sky130_fd_pr__special_nfet_01v8`. Trees therefore use lvt at W ≥ 0.42 µm. No rule is
  waived.
- netgen cannot compare against the kit's CDL (unprefixed M-cards); our CDL uses
  X-instances with full model names, which netgen and ngspice both read.
- `liberty-parser` is installed from the package index as named (0.0.29).
- `matplotlib` (3.11.2) is added to the named dependencies: it draws the datasheets'
  layout and waveform PNGs.
- The KLayout deck takes its top cell as `-rd top_cell=NAME` (not `topcell`, which it
  silently ignores); the harness passes it.
- Magic's `extresist`, after a coupling-capacitance extraction, adds every coupling
  capacitor a second time as substrate capacitance on the resistor network's subnodes
  and keeps the original (Magic issue #550): pfal_buf_1's Y carried 2.93 fF in the R+C
  netlist against 1.67 fF in the C-only one, and its energy per cycle at 10 ns read
  1.95 fJ instead of 1.09 fJ. The extraction therefore writes both netlists of the same
  flattened cell in one Magic run, and `signoff/pex.py` keeps Magic's devices and
  resistor network and every capacitor between named nodes, scaling the subnodes'
  substrate capacitors so that each node carries exactly its C-only total (a node that
  extresist replaced entirely gets its coupling capacitors back on its most loaded
  subnode). `tests/test_pex.py` compares the per-node totals of every cell's simulated
  netlist with the C-only ones (and shows Magic's own R+C netlist failing that check).
  Everything characterised since is on the corrected netlists. Then every resistor under
  10 ohm is shorted (`pex.short_small_resistors`, `R_SHORT_OHM`): half of extresist's
  cards (contacts split into parallel cuts, stubs of local interconnect), each in series
  with channels of kilo-ohms and each a node of every Newton step; the per-node
  capacitance is unchanged and the delays, transitions and dissipation stay within 1 % of
  the whole network's (see "Speed of the bench").
- Magic 8.3.629 crashes in `extresist` on cells without devices; the parasitic netlist is
  extracted from a flattened copy, skipped for device-less cells (tap, fill), and a crash
  counts as a failure.
- PFAL's high rail does not fall to 0 V in reset: it follows PC down through its pFET
  until the pFET turns off and stays near |Vtp| (0.72–0.83 V, tt–ss, extracted). The
  extracted check asks for both rails below VDD/2 in reset and reports the levels.

## Folder map

```
src/busizer/     algebra, expr, slx, trees, pfal, evaluate, cdl, cells: the algebra to CDL
                 names.py: busizer__<cell>_<drive>; records.py: what make library measured
                 rules.py, corners.py, template.py, layout/: design-rule table, the PVT
                 corners, template, generator
                 signoff/: Magic, KLayout, netgen, ngspice drivers; harness.py: busizer check;
                 spotcheck.py: its function and arc runs against the record
                 charz/: four-phase characterisation (library_run.py: make characterise;
                 record.py: the committed record); views/: LEF, Liberty,
                 Verilog, datasheets, consistency, unmet list, release, node
                 capacitance; sizeloop/: busizer size; pnr/: OpenROAD
                 flow; synth/: RTL to balanced PFAL netlists and the balance checker;
                 hd_compare.py
src/busizer/charz_record/  the committed characterisation record, one JSON file per cell
                 (written only by make characterise)
lib/             committed LEF, Liberty per corner, Verilog (rendered by busizer views only)
datasheets/      one page per cell, with layout and waveform PNGs
reports/         short committed reports (area.md, characterisation.md, unmet.md,
                 capacitance.md, record_convergence.csv, ci_time.csv; sizing/: the loop's
                 CSV, PNG and summary per cell)
benchmarks/      speed figures that print their numbers (not tests)
tests/           pytest; tests/cases/ inputs written for this project (the papers' V4 tables as CSV,
                 block and STA netlists, RTL for synth with its benches), tests/fixtures/ files taken from elsewhere
build/           everything generated (GDS, netlists, records, reports) — never committed
.ci/run          calls `make test`, then prints the unmet list
```
