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
make test      # run the tests (this is what CI runs, via .ci/run)
```

Both create the virtualenv `.venv/` and install busizer into it when missing. Everything
they generate goes under `build/` (git-ignored). `make library`:

1. derives every PFAL cell's tree and writes the CDL (`build/cdl/`), with a table of
   function, tree transistors, total transistors and tree depth;
2. `busizer check`: draws every cell and signs each off in parallel (table below);
3. `busizer block tests/cases/pnr/bz_demo.v`: places and routes the demo block in
   OpenROAD and signs off the merged GDS;
4. `busizer views`: characterises every cell at tt, ss and ff and rewrites the committed
   views: `lib/busizer.lef`, `lib/busizer__{tt,ss,ff}_027C_1v80.lib`, `lib/busizer.v`,
   `datasheets/*.md` (+ PNGs) and `reports/characterisation.md` (also `make views`).

Tools driven in batch (found on `PATH`, kit under `$PDK_ROOT/$PDK`, default `sky130A`):
ngspice 45, netgen, Magic 8.3, KLayout 0.30, Yosys, OpenSTA, OpenROAD. A missing tool is
a test failure with a one-line message, never a skip.

## Command line

```
busizer tree "EXPR"     # derive the PFAL tree of EXPR, print it, its switch-level
                        # expression, transistor count, depth and the checked truth table
busizer cells           # the library's cells and their functions
busizer cdl [-o DIR]    # every PFAL cell's CDL (default build/cdl)
busizer check [CELL..]  # draw the cells and run every sign-off check (-j N workers)
busizer block FILE.v    # place, route and sign off a block of busizer cells
busizer views           # characterise every cell (tt/ss/ff) and write lib/, datasheets/,
                        # reports/characterisation.md (--render-only: reuse build/charz)
```

`busizer check` prints, and writes to `build/reports/harness.md`, one row per cell:

| column | what runs | pass means |
|---|---|---|
| Magic DRC | Magic 8.3, `sky130A.magicrc`, style `drc(full)`, counted with `drc listall why` on the flattened cell, placed between two `tap` cells in an R0 row and an MX row | 0 errors |
| KLayout DRC | the kit's `sky130A_mr.drc` with `feol beol offgrid seal floating_met` all on, plus the kit's pin-label deck; report databases parsed | 0 items |
| LVS | Magic extraction of the lone cell, netgen with `sky130A_setup.tcl` against the CDL written from the algebra / the static netlist (never from the layout) | "Circuits match uniquely." and no bad nets/elements/properties in the JSON |
| extracted sim | Magic extraction with coupling capacitance and `extresist`, ngspice 45 with `combined/sky130.lib.spice` at tt and ss | static cells rail to rail; PFAL rails follow the inputs in hold, low in reset |
| not a kit cell | KLayout XOR of diff, poly, li1, met1 against every `sky130_fd_sc_hd` cell of the same width, in four orientations | no equal cell |

plus one row for the abutment array (every cell beside every other and itself in R0, MX
and MY, between taps) in both DRC decks. Each check has a damaged-copy test that proves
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
netlist (the demo block routes a `busizer_pfal_nand2` that way).

**CDL port order**: inputs as dual-rail pairs (`A A_N B B_N …`), outputs as pairs
(`Y Y_N`; the full adder `SUM SUM_N COUT COUT_N`), then `PC VPWR VGND VPB VNB`. Devices are
X-instances with the kit's full model names and W/L in µm from the sizing record
(`sizing.py`: tree 0.84 µm, latch nFETs 0.42 µm, load pFETs 0.84 µm, L 0.15 µm).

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

## Place and route

`busizer block FILE.v` (`pnr/flow.py`, `pnr/flow.tcl`) draws the cells, renders LEF (from
the GDS: pins on their drawn shapes, OBS for the rest, checked back against the GDS) and a
placeholder Liberty, then runs plain OpenROAD Tcl with the sky130hd tech LEF and track
definitions: floorplan on `busizer_site`, taps every 14 µm in every row, met1 followpins
and met4 straps, global and detailed placement, fillers and decaps, global and detailed
route. The routed DEF is merged with the cell GDS in KLayout, and the merged block goes
through Magic DRC, the KLayout deck and netgen LVS against a SPICE netlist made from the
routed Verilog and our CDL.

## Power clock and characterisation

`python -m busizer.charz [--cells ..] [--corners tt ss ff]` (`charz/`) simulates each
extracted cell (Magic R+C) in ngspice under a trapezoidal four-phase power clock:
evaluate, hold, recover and wait each one ramp long (period = 4 × ramp), phases a quarter
period apart, so a stage evaluates exactly while its driver holds. Ideal sources drive a
PFAL buf on the previous phase, which drives the cell; each output pair loads a PFAL buf
on the next phase. One ngspice session per cell and corner walks every input vector at
every ramp. It measures energy per cycle (the signed ∫ v·i of the cell's PC and VPWR over
whole cycles: drawn minus returned), settling (evaluate start to 90 % of the swing),
swing, the residue left in reset, input capacitance and leakage, and checks every vector
against the model (1-rail ≥ VDD/2 through the hold and ≥ 0.9 VDD in its second half,
0-rail ≤ 0.1 VDD, both rails ≤ VDD/2 at the end of wait). A second session per cell and
corner repeats the specified ramps with 10 fF more on every output rail (the Liberty's
second load point). It also records PC-to-output delays and transitions, PC's
capacitance and the setup/hold margins kept. Results go to `build/charz/*.json` for the
Liberty writer; `reports/characterisation.md` is the committed summary.

Ramps are fixed at 1, 3.16 and 10 ns. **Measured limitation**: at 1 ns the rail left near
|Vtp| by the previous reset fights the next evaluate in the deeper trees — pfal_maj3 and
pfal_fa fail the functional check at tt, and2, ao21 and xor3 also at ss (measured during
development; the library run now simulates 1 ns at tt only, to keep CI inside its hour,
and the report shows "–" for ss and ff there). Every cell passes
at 3.16 and 10 ns at tt, ss and ff, so the library is specified for ramps of 3.16 ns and
slower until the sizing loop fixes the deep trees. With 10 fF more on every output rail,
pfal_maj3 and pfal_fa also fail at ss at 3.16 ns (a 0-rail rises to 0.2–0.6 V in hold;
maj3 already with +3 fF), so their ss Liberty stops at the load stage. The harness's extracted-sim column
runs the 3.16 ns ramp at tt and ss. Energy per cycle falls at every slower ramp for every
PFAL cell (tested).

## Views

Everything in `lib/` and `datasheets/` is rendered by `busizer views` from the drawn and
simulated cells; nothing there is typed by hand.

- **LEF** (`lib/busizer.lef`, `views/lef.py`): SITE, MACROs with SIZE/SYMMETRY/CLASS (tap
  WELLTAP, fills SPACER, ties TIEHIGH/TIELOW), pins on their exact shapes (PC on met1),
  OBS; checked against the GDS (every pin shape lies on a labelled shape of its net).
- **Liberty** (`lib/busizer__<corner>_027C_1v80.lib`, `views/liberty_charz.py`), one file
  per corner (tt, ss, ff; 1.80 V, 27 °C) from our ngspice runs of the extracted cells:
  - PFAL cells and conv: PC is `clock : true`; outputs have `rising_edge` arcs from PC.
    `cell_rise` = PC at 50 % to Y at 50 %; `cell_fall` = PC at 50 % to Y_N at 50 % (the
    dual-rail output says 0); Y_N pins the same with rise/fall exchanged; transitions
    20–80 %. Tables over PC's transition (0.6 × ramp: 1.9 and 6 ns, the specified ramps)
    × output load (one PFAL buf's measured input, and that + 10 fF per rail). A cell that
    fails its functional check with the heavier load at a corner has, at that corner, a
    one-column table and `max_capacitance` at the load stage alone (today pfal_maj3 and
    pfal_fa at ss).
  - Data rails have `setup_rising` / `hold_rising` against PC: the margins the pipeline
    bench kept and verified (input rail at 50 % before/after PC at 50 %), not a searched
    minimum — conservative.
  - Energy per cycle (PC + VPWR, drawn minus returned, mean over vectors) is the PC pin's
    `rise_power` (pJ); `fall_power` is 0 because the recovery is already netted out. Pin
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
  the tt run, and beside PFAL xor2, mux2, maj3, fa, and2, or2, buf the kit's static
  `sky130_fd_sc_hd` equivalent with its area, delay and energy from our own ngspice run
  of the kit's netlist at the same load and a period equal to the PFAL cycle
  (`hd_compare.py`; comparison only, no kit file is copied).
- **Consistency checks** (`views/consistency.py`, `tests/test_views_release.py`, in CI):
  the committed LEF equals the regenerated one byte for byte; the committed Liberty,
  Verilog, datasheets and report equal the regenerated ones after one stated
  normalisation — the text with the numbers taken out is identical, and every number
  agrees within 1 % (or 1e-4 in the file's units), which absorbs ngspice's last digits
  between machines. One arc per cell (15 cells) is simulated afresh in a bench of its
  own and must be within 10 % of its table entry. A copy of the tt Liberty with one
  delay halved fails both. OpenSTA reads every Liberty with the demo netlist, four PC
  clocks, and reports paths with no warning.

## Deviations from the request, and kit facts that override it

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
- Magic 8.3.629 crashes in `extresist` on cells without devices; the parasitic netlist is
  extracted from a flattened copy, skipped for device-less cells (tap, fill), and a crash
  counts as a failure.
- PFAL's high rail does not fall to 0 V in reset: it follows PC down through its pFET
  until the pFET turns off and stays near |Vtp| (0.72–0.83 V, tt–ss, extracted). The
  extracted check asks for both rails below VDD/2 in reset and reports the levels.

## Folder map

```
src/busizer/     algebra, expr, slx, trees, pfal, evaluate, cdl, cells: the algebra to CDL
                 rules.py, template.py, layout/: design-rule table, template, generator
                 signoff/: Magic, KLayout, netgen, ngspice drivers; harness.py: busizer check
                 charz/: four-phase characterisation; views/: LEF, Liberty, Verilog,
                 datasheets, consistency; pnr/: OpenROAD flow; hd_compare.py
lib/             committed LEF, Liberty per corner, Verilog (rendered, never hand-edited)
datasheets/      one page per cell, with layout and waveform PNGs
reports/         short committed reports (area.md, characterisation.md)
tests/           pytest; tests/cases/ inputs we wrote (the papers' V4 tables as CSV),
                 tests/fixtures/ files taken from elsewhere, with their origin
build/           everything generated (GDS, netlists, reports) — never committed
.ci/run          calls `make test`
```
