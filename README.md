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
they generate goes under `build/` (git-ignored). `make library` today derives every PFAL
cell's tree and writes its CDL (`build/cdl/`), printing a table of function, tree
transistors, total transistors and tree depth.

Tools driven in batch (found on `PATH`, kit under `$PDK_ROOT/$PDK`, default `sky130A`):
ngspice 45, netgen, Magic 8.3, KLayout 0.30, Yosys, OpenSTA, OpenROAD. A missing tool is
a test failure with a one-line message, never a skip.

## Command line

```
busizer tree "EXPR"     # derive the PFAL tree of EXPR, print it, its switch-level
                        # expression, transistor count, depth and the checked truth table
busizer cells           # the library's cells and their functions
busizer cdl [-o DIR]    # every PFAL cell's CDL (default build/cdl)
```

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

**CDL port order**: inputs as dual-rail pairs (`A A_N B B_N …`), outputs as pairs
(`Y Y_N`; the full adder `SUM SUM_N COUT COUT_N`), then `PC VPWR VGND VPB VNB`. Devices are
X-instances with the kit's full model names and W/L in µm from the sizing record
(`sizing.py`: tree 0.84 µm, latch nFETs 0.42 µm, load pFETs 0.84 µm, L 0.15 µm).

## Deviations from the request, and kit facts that override it

- `sky130_fd_pr__nfet_01v8_lvt` needs W ≥ 0.42 µm (model bins and Magic rule diff/tap.2);
  W = 0.36 µm is legal only for plain nfets inside `areaid.sc`, which extract as
  `sky130_fd_pr__special_nfet_01v8`. Trees therefore use lvt at W ≥ 0.42 µm. No rule is
  waived.
- netgen cannot compare against the kit's CDL (unprefixed M-cards); our CDL uses
  X-instances with full model names, which netgen and ngspice both read.
- `liberty-parser` is installed from the package index as named (0.0.29).

## Folder map

```
src/busizer/     the package (algebra, expr, slx, trees, pfal, evaluate, cdl, cells, cli, ...)
tests/           pytest; tests/cases/ inputs we wrote (the papers' V4 tables as CSV),
                 tests/fixtures/ files taken from elsewhere, with their origin
build/           everything generated (GDS, netlists, reports) — never committed
.ci/run          calls `make test`
```
