# PILAR - Parity-checked Interlocked Latch ARray

A radiation-tolerant standard-cell library and register macro for SkyWater SKY130 (sky130A),
drawn by our own generators in Python on the PDKMaster rule values of c4m-pdk-sky130.

## Set-up and use (fresh machine)

    make          # builds the library: venv, every cell's GDS in build/gds/pilar.gds
    make test     # runs every check, prints a per-stage timing table, then pytest's verdict

What PILAR does not reach yet (figures missed, cells and parts of the brief not built) is in
one place, `unmet.toml`: `make unmet` prints it, .ci/run prints it at its end under
`UNMET FIGURES (n rows)`. Each row names the test that judges it: that test passes while the
row is listed with what the test measures now, and fails once the target is met until the row
is deleted. Nothing in tests/ is skipped or marked as an expected failure (a skip fails the
run). `make release` tags HEAD and copies lib/ and reports/ to build/release/<tag>/; it refuses,
naming the rows, while the list holds one.

Needs on PATH: magic, netgen, klayout, ngspice, iverilog, openroad, sta, yosys, and the kit at
`$PDK_ROOT/sky130A`. `make` stops at once with a list of whatever is missing. .ci/run installs
first, from Debian (`apt-get update` once, then `apt-get install -y`), the package of every
command of .ci/packages that is not on PATH (make, git, python3 and its venv, iverilog, ngspice,
yosys, klayout); magic, netgen, openroad, sta and the kit have no usable Debian package and are
named when absent. It passes with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`). PILAR is
drawn on sky130A only: a PDK variable naming another variant (`make PDK=nokit`, or PDK=nokit
in a flow's environment) is refused with its name.

Runs repeat: the mutation run and the interpolation draw take their seeds from the repository
(printed), every ngspice run has one thread (`set num_threads=1` in the .spiceinit beside its
deck), every job that can run beside another writes in a run folder of its own
(build/<verb>/<cell or corner>/), and no tool run is limited in seconds: the tools' own counts
bound them (detailed-route iterations, bisection rounds), and CI's wall clock bounds the whole. The Makefile makes
its own venv (.venv) from the pinned requirements.txt with python3 (3.11).

`make test` (pilar/signoff/stages.py) runs the stages in order, each a `make -j$(nproc)` over
every cell, with the longest characterizations started first; the stages that are one or a
few long processes (mutants, compare, logic, kitcmp, macro, block) run together as goals of one
make, sharing its job server, so no core idles and no more than nproc jobs run. .ci/run prints
the stage table again as its last lines. `make gds` draws each slow cell (the routed matrix
cells) in a process of its own, the slowest first, and the quick rest in one process (a process
pays about 6 CPU s to load the PDKMaster technology); every cell is written atomically to
build/gds/cells/<cell>.gds with its build cost beside it (CPU seconds and the cell router's
negotiation rounds), then joined into build/gds/pilar.gds, so the stage takes about as long as
its slowest cell, not the sum.

`make bench-ci` prints what the last `make test` cost: wall and CPU seconds per stage, and per
cell the gds build CPU seconds and the wall seconds of each lib and seu run (.ci/run prints it
at its end, before the list of unmet figures).

CI time, measured on clean clones with an empty HOME by .ci/run, wall / CPU seconds per stage
(`make bench-ci`). Issue 15 cut the work (a cell router that routes each cell once, the copy
check's one boolean per layer, characterization decks holding only the model bins their devices
select and a deck per latch constraint case, the SEU suite's strikes as runs of one copy in an
ngspice session, KLU for the big report benches, one OpenROAD thread). The host of 2026-12-17
is slower than that of 2026-12-16: the drc stage, whose code did not change, took 540 against
252 CPU s on 2 cores, and the old code's pilar__cmp4_1 characterization 1050 against 580-600 CPU
s a corner (on a busy machine); compare CPU within one day's columns, or the side-by-side
figures of the issue's closing note.

| stage | 12-16, 8 cores, old | 12-16, 2 cores, old (issue 15) | 12-17, 6 cores, new | 12-17, 2 cores, new |
|---|---|---|---|---|
| gds | 362 / 589 | 804 / 804 | 45 / 145 | 63 / 118 |
| drc | 33 / 193 | 132 / 252 | 101 / 486 | 281 / 540 |
| lib | 383 / 1874 | 1303 / 2563 | 1074 / 3997 | 1334 / 2539 |
| sim | 84 / 124 | 137 / 160 | 206 / 304 | 210 / 277 |
| copycheck | 94 / 182 | | 104 / 201 | 104 / 146 |
| seu | 237 / 1031 | 666 / 1272 | 135 / 643 | 261 / 497 |
| group (macro, mutants, kitcmp, block, logic, compare) | 399 / 1915 | 880 / (no macro route) | 1314 / 3610 | 1575 / 3117 |
| whole .ci/run | 1739 | 4125 | 3416 | 4165 |

The 6-core run of 12-17 shared the machine with a 2-core run for its first 10 minutes (drc,
part of lib). Only a 2-core run proves the 2-core targets (rows ci-2core-60min and
ci-2core-45min of unmet.toml; tests/test_ci.py): `make record-2core CLONE=<clone>` after a
passing 2-core .ci/run in a clean clone keeps its figures in reports/ci_2core.json, which a run on more cores
then takes as the proof, as long as its own least 2-core time is within the target too.

Single verbs, each over every cell, results in build/signoff/<cell>/:
`make gds`, `make drc`, `make lvs`, `make pex`, `make sim`, `make copycheck`, `make seu`,
`make logic` (reports/logic.md), `make report` (reports/signoff.md and reports/seu.md), `make mutants`
(the seeded damage table, build/mutants/), and the library views: `make lef`,
`make char` (characterization), `make lib`, `make views` (regenerates lib/ and checks it).

## Layout of the repository

| folder | what |
|---|---|
| pilar/cells.py | the cell list: every cell declared once (pins, kind, width, rows, generator) |
| pilar/tech.py | rule values from c4m.pdk.sky130.tech, plus the few PILAR chooses (row, grid, rails) |
| pilar/layout/ | canvas + row template, device helpers, one generator module per cell family: wellcells (tap, fill, decap), gates (inv, buf, nand, nor, tie), latches (ISC, C-elements, DNUL) on matrix.py (gate-matrix placement + router) |
| pilar/macro/ | the register macro: netlist (structure, models), place (rows and routing channels), layout (tiled GDS with power, DRC), route (fixed-placement DEF, OpenROAD), signoff (merge, routed DRC, rails, LVS), access (pin-access search), sim (bench), views (Liberty), report |
| macros/pilar_regs4x8/ | the macro's behavioural Verilog model |
| cells/<cell>/ | the hand-written SPICE schematic (LVS reference) and Verilog model of each cell |
| flows/ | Magic Tcl scripts and the per-cell sign-off Makefile |
| pilar/signoff/ | DRC, LVS, extraction, simulation, copy check, report, stage runner |
| tests/ | pytest; tests/cases/ holds the damaged inputs that every check must reject |
| reports/signoff.md | one row per cell: size, area, DRC counts, LVS, sim at tt and ss, copy check |
| lib/ | the views: pilar.lef, pilar__tt_025C_1v80.lib, pilar__ss_100C_1v60.lib, pilar__ff_n40C_1v95.lib, pilar.v, and the register macro's pilar_regs4x8.lef (generated: `make views`) |
| pilar/views/ | LEF writer and check, characterizer, Liberty writer, Verilog join, view checks |

## The row

- SITE `pilar_row` 0.46 x 2.72 (CLASS CORE, SYMMETRY Y): VGND met1 rail at y = 0, VPWR at
  y = 2.72, each 0.48 wide centred on the edge; nwell from y = 1.305 to 0.19 past the VPWR edge,
  so rows flipped about their VPWR edge share one nwell; nsdm below y = 1.36, psdm above;
  poly contacts of the inputs in one row at y = 1.075 (npc strip full width).
- SITE `pilar_dbl` 0.46 x 5.44: row 0 upright, row 1 mirrored: VGND on both outer rails, VPWR
  and one merged nwell in the middle. Signals cross the middle rail on met2.
- No taps inside cells: pilar__tap_1 ties nwell to VPWR and substrate to VGND. Its implants stay
  off the logic cells' nsdm/psdm split so that any cell abuts it.

## The hardened latch (pilar__dnul_1)

The DNU-tolerant latch of ../shared/references/000_849797e5b44ddb7e.txt: six input-split
C-elements in a loop (ISC1/3/5 clocked), TG0-TG2 writing D onto N0/N2/N4, TG3 as the fast D-to-Q
path, and a clocked three-input C-element on N1/N3/N5 driving Q in hold (clocked so that it
never fights TG3 while transparent). Pins D, GATE, Q like sky130_fd_sc_hd__dlxtp_1; GATE_N is
made inside. Its parts are cells too: pilar__isc_1, iscc_1, ce2_1, cec_1, tcec_1. Clock devices
of the clocked parts sit next to the output, so an off part holds its output without sharing
charge with its stack. In the latch every ISC has its C device next to the rail: the rail end
of each part is then a through gate, and two parts share a rail contact with no spacer column
(21 tracks, 52.55 um2). All are double height (SITE pilar_dbl), drawn by the gate-matrix
generator (pilar/layout/matrix.py): nmos 0.42 / pmos 0.69 um, a split-gate template with two
poly-contact levels, and a negotiated-congestion maze router on met1 (pins), met2 and met3.
The loop nodes are labelled N0..N5 in the layout, so the extracted netlist keeps their names.

Pin access (issue 6): the latch cells' own met2/met3 routing boxes their ports in, so
pilar__dnul_1 and pilar__dnulk_1 are drawn with `matrix_cell(..., m3_pins=True)`: every port net
ends on met3 with nothing above it, and the LEF pin is that met3 (see Library views). A port net
with no met3 of its own gets an additive landing: a met3 pad (grown up to 1.4 x 0.7 um, clear
of every other met3 by 0.3 and of the cell edges by 0.15) over a via2, reached from the net's
met1/met2 by new met1/met2 wires and via1s where the net's own metal has no room for it; nothing
drawn before moves. dnulk_1's D has such a landing. A port that its cell's routing boxes in is
declared by the generator (`matrix_cell(..., land=...)`) and taken to met3 by the cell router in
the one routing, planned from the start: dnul_1's Q (met1 only, under other nets' met2 and
met3), and in the XOR family and cmp4_1 the ports named in their generators. A port with no
room for a landing is an error that names it. Each generator also names the seed whose
negotiation converges (dnulk_1: seed 4, 140 rounds), so no cell routes twice.

pilar__dnulk_1 is the same latch with an output keeper for long storage (the paper's
DNUL_keeper): after some double upsets one of N1/N3/N5 stays wrong until the next write, the
output C-element is off and Q would float. The keeper is QB = !Q and, on each stack, a device
gated by QB in series with three in parallel gated by N1, N3, N5: whenever the output
C-element is on, the keeper's path to the other rail is open, so minimum devices do not fight
it (no long-L or stacked weak devices needed), and while it is off the keeper holds Q.
26 tracks (65.1 um2), the keeper after row 0's devices.

`make seu` strikes the extracted netlist (reports/seu.md) of both latches: single-node critical
charges of N0..N5 and Q at both stored values, then every pair at 3x the largest one, at tt, ss
and ff; then every pair at the ss charge followed by 1 ms of hold at ss (100 C) with D at the
opposite value (build/signoff/<cell>/hold_ss.json): pilar__dnulk_1 must hold Q after every
pair, pilar__dnul_1's losses are reported. Damaged copies with one ISC's P or N input cut
(tests/cases/seu_*.json) must be flagged. Each strike of the intact latches is one run of a
latch copy alone in an ngspice session (pipe mode) that reads the deck once per stored value:
ngspice's cost per copy grows with the copies in a deck (3.5 ns: 0.67 CPU s for one copy, 33 s
for 28), most of one copy's deck is reading and expanding it (0.41 s), which a session does
once, and a run in it gives the same numbers as a deck of that copy alone. The damaged
copies run each pair as a fresh deck of one copy per stored value: their floating gate's
operating point depends on what is in the matrix, and this gives the one of a deck of every pair.

## The XOR family (pilar__xor2_1/2, xnor2_1/2, xor3_1)

Single height, on the gate-matrix generator (one half-row). Every cell is the four-NAND XOR
(n = !(A.B), p = !(A.n), q = !(B.n), X = !(p.q)): each stage has one pmos up and two nmos in
series down, which the template's 0.42 / 0.69 um devices balance at tt, so every arc rises and
falls alike. The XNORs end in an inverter of one nmos and two pmos per finger (also balanced
with the template's widths); xor3_1 is two XORs (P = A ^ B, X = P ^ C); xor2_2 has a two-finger
output NAND.

Why NAND2s only: in this row (2.72 um, two poly-contact levels between the diffusions) a pmos
is at most 0.69 um and the kit's nmos model starts at 0.42 um, so a stage with two pmos in
series (NOR, AOI/OAI, the kit's 10- and 12-transistor XORs) rises about 1.4 to 2 times slower
than it falls. A pmos-only pull-up with two-nmos stacks (NAND2, or the 1 nmos : 2 pmos
inverter) is the one balanced stage, and a NAND network's nmos side needs more diffusion
breaks than its pmos side (every NAND output is an odd end of the nmos diffusion).

Compact layout (pilar/layout/xors.py): two NAND2s share a rail contact (a NAND pair: nmos
y1 a1 . b1 VGND b2 . a2 y2, pmos VPWR ... VPWR), and neighbouring pairs are kept apart by one
nmos held off (gate VGND, joined to the VGND rail by a met2 strap) instead of a two-column
diffusion break; in the XNORs one nmos diffusion gap holds two of the inverter's pmos. For
this the generator (pilar/layout/matrix.py) has, opt-in (`flex=True`): one-sided gates that
alternate pad levels like through gates, two neighbouring gates of one net joined by a poly
bar (one pad), and the VGND straps; the latch cells do not use them and their GDS is
unchanged. Every XOR-family port lands on met3 (`m3_pins`, as in the latches), so the LEF pins
are met3 with nothing above, which a block router reaches (issue 6; see The block).

| cell | tracks | area um2 | kit area | columns |
|---|---|---|---|---|
| xor2_1 | 10 | 12.51 | 8.76 | 2 pairs + 1 off nmos |
| xor2_2 | 13 | 16.27 | 16.27 | four-NAND with breaks (unchanged) |
| xnor2_1 | 13 | 16.27 | 8.76 | XOR + inverter, 1 off nmos, 1 gap with 2 pmos |
| xnor2_2 | 13 | 16.27 | 16.27 | XOR + two-finger inverter, 1 gap with 2 pmos |
| xor3_1 | 19 | 23.77 | 23.77 | 4 pairs + 3 off nmos |

xor2_1 and xnor2_1 stay above their kit neighbours (rows xor2_1-area and xnor2_1-area of
unmet.toml): with NAND2 stages the XOR needs 16 devices on 9 columns (10 tracks) and
the XNOR 19 on 12 (13 tracks) at the least; the kit's 7-track cells use series pmos and rise
up to 2.6 times slower than they fall (reports/logic.md).

`make logic` (pilar/signoff/logic.py)
measures every arc (each input with each sensitizing value of the others) on the extracted
netlist at tt and ss, 50 ps input edges, the cell's declared load (Cell.load: 5 fF for _1, 10 fF
for _2): delays 50%-50%, transitions 20%-80%, rise/fall ratios, and puts each cell beside the
kit cells it declares (Cell.kit), extracted from the kit GDS at run time: area, worst delay,
energy per transition, leakage (reports/logic.md). tests/test_logic.py asserts every ratio in
[0.9, 1.1] at tt and each cell no larger than its kit neighbour.

## The comparator (pilar__cmp4_1)

4-bit unsigned magnitude comparator, single height (SITE pilar_row), 67 tracks (30.82 x 2.72 um):
inputs A0..A3, B0..B3 (plain names, no bus brackets: Magic, netgen, Verilog and LEF all take
them), outputs EQ = (A == B) and GT = (A > B). Static CMOS on the gate-matrix generator
(pilar/layout/comparators.py): per bit an inverter and a NAND2/NOR2 pair (g = A & !B and
nl = A | !B), GT in two levels (two AOI21 of bit pairs, one OAI21: four stages from any
input), EQ by per-pair NAND2/NOR2, a NAND2 and a NOR3 with two pmos chains; 95 devices at nmos 0.42 / pmos 0.69. The cell is wider than
the latch-up reach allows between outside taps when two copies abut, so it carries its own tap
column in the middle and, like pilar__tap_1, has no separate VPB / VNB pins (bodies tied to
VPWR / VGND). `make kitcmp` maps the same Verilog with yosys + abc onto sky130_fd_sc_hd
(flows/cmp4_kit.tcl, Liberty from $PDK_ROOT) and simulates both extracted netlists in one
bench (reports/cmp4.md). A copy with the A and B pin labels exchanged
(tests/cases/cmp4_swap_ab.json) fails LVS and the extracted simulation (on GT).

## The register macro (pilar_regs4x8, issues 7 and 14; routed, DRC and LVS clean)

4 words x (8 data + 1 parity) of pilar__dnul_1 with per-word parity check and an 8-bit compare,
generated by pilar/macro/ (reports/macro.md has the numbers and what is missing):

- Storage: pilar__dnul_1, not dnulk_1: the macro is a register file that is rewritten often, and
  dnul_1 is 23 tracks against 28 (57.6 against 70.1 um2 per bit, 36 bits). Its known weakness
  (a floating Q after some double upsets until the next write) is what the per-word parity
  flags.
- Write: word address A1 A0 and strobe WE, decoded by inv_1 / nand2_1 / nor2_1 into four word
  enables, each driving the latches' GATE through two buf_2 (nine GATE pins are 134 fF: the
  nor2_1 alone reached only 1.0 V in a 1.5 ns strobe). The parity bit written with a word is
  D0 ^ ... ^ D7 ^ PINJ, one shared tree of four pilar__xor3_1 on D and a buf_2 onto the four
  parity latches; PINJ = 1 writes the inverted parity bit (error injection).
- Read: no read mux; every word's Q is an output (Q<w>_<b>). PERR<w> = ^Q<w> ^ QP<w> from a
  tree of four pilar__xor3_1 per word: 1 when a stored word and its parity disagree.
- Compare: word 0 against word 1 (unsigned): two pilar__cmp4_1 (low and high nibble),
  GT = NAND(!GTH, NAND(EQH, GTL)), EQ = !NAND(EQH, EQL).
- Placement (pilar/macro/place.py, by rule): word w on row pair w (pilar_dbl, R0), then four
  single rows (all MX) with the write tree and decode, the PERR trees of words 0-1 and of words
  2-3, and the compare; taps as in the DRC arrays (tap columns around at most two latches' width
  of cells), a 3.68 um power column at both ends of every row. Horizontal routing channels, in
  whole met3 pitches (0.68 um): one below each word pair (its two GATE nets share the one met3
  track end to end), then 1.36 / 0.68 / 1.36 / 0.68 / 0.68 um below the four logic rows and above
  the last. The gate-matrix cells leave no free horizontal track on met1-met3, so every
  horizontal wire runs in a channel and met4 crosses the rows. A logic cell sits at the mean x of
  the latches it shares a net with (a parity leaf under the three latches it reads, a write leaf
  under the latches whose D it reads; roots between their leaves, the decode block between the
  two halves of the GATE nets), placed by least squares in order, at the x parity (met4 tracks
  are two placement tracks apart) that leaves every narrow met3 pin a via3 spot within 0.305 um
  of a met4 track. 97.06 x 40.12 um (the tiling without channels was 97.06 x 32.64).
- Routed (pilar/macro/route.py, flows/macro/route.tcl): a fixed-placement DEF (every instance
  FIXED, a ROW per single row, the rails, met4 straps and via stacks as special nets, every net
  of pilar/macro/netlist.py), I/O pins on met4 at 1.84 um (every second met4 track) between the
  power columns: inputs on the bottom edge, outputs on the top, each over the latches its net
  reaches (order in route.py and reports/macro.md). OpenROAD global and detailed route on
  met1-met4 (met5 is left to a chip's power grid), detailed routing capped at 20 iterations: 0
  violations after 13 with pilar__cmp4_1 as rerouted in issue 15 (989 CPU s on this machine
  on 2026-12-17, a host about twice as slow as the day before, when the old cmp4_1 took 17
  iterations, 294 s wall and 460 s CPU with -threads 2; a placement that differed only in 7 tap
  columns, now fill_1, needed 15 iterations and 502 s). Every OpenROAD
  run now has one thread (pilar/signoff/tools.py OPENROAD_THREADS): the same DEF, byte for byte,
  and less CPU time beside the other jobs of the stage group. With 0.68 um
  instead of 1.36 um between the two parity rows (39.44 um high) 11 violations were left after
  20. flows/macro/merge.py adds the routed wires and the pins (met4 shape and label) to the
  tiled GDS: build/macro/pilar_regs4x8.gds. Sign-off (pilar/macro/signoff.py): Magic drc(full)
  0, KLayout deck 0 (feol, beol, offgrid), 36 of 36 double-height instances on VGND-VPWR-VGND
  rails read from the routed DEF, netgen LVS of the Magic extraction against the structural
  netlist: Circuits match uniquely, no property errors.
- `make` builds the tiled GDS (build/macro/pilar_regs4x8_tiled.gds), the structural netlist and
  the routed GDS (build/macro/pilar_regs4x8.gds, 5 to 9 minutes for the route);
  `make macro` (stage "macro" of `make test`, asserted by tests/test_macro.py) adds: Magic and
  KLayout DRC and the cells-and-power LVS of the tiling, the routed macro's DRC, rails and LVS
  (build/macro/route.json, routed_drc.json, routed_lvs.json), the structural netlist on the
  library's Verilog against the
  behavioural model (macros/pilar_regs4x8/pilar_regs4x8.v) in iverilog, ngspice at tt and ss on
  our cells' extracted netlists wired ideally against the model (writes, read-back, injection,
  compare cases, per-bit parity-tree delays), and a scalar Liberty per corner derived from that
  simulation (build/macro/*.lib). `make macro` simulates 16 steps per corner (no skew steps);
  `make macro-full` the whole 52-step sequence with the parity-tree skew steps and the Liberty.
  ngspice per corner on this machine (load average about 20 on 8 cores, tt and ss in
  parallel): 312-323 s for the 16 steps, 823-856 s for the 52 (2500 transistors with their
  extracted capacitance); DRC of the tiling about 30 s, its LVS 30-60 s.
- LEF: lib/pilar_regs4x8.lef (`python -m pilar.macro.views lef`, pilar/views/lef.py block_lef),
  written from the routed GDS: CLASS BLOCK, SIZE 97.060 BY 40.120, the 48 signal pins (met4,
  0.30 x 1.00 um at the edges) and VPWR / VGND (the 1.2 um met4 straps of each net, with their via
  stacks to met4), OBS the whole outline on li1-met3 and the drawn met4 (gaps under a track
  closed) less the pins on met4; met5 is free above the macro for a chip's power grid. Checked
  (build/macro/lef.json) as the cell LEF is: every pin rectangle on GDS metal of its layer and
  net, every top-level pin label a LEF pin, SIZE the prBoundary; OpenROAD reads it after the
  kit's technology LEF and lib/pilar.lef without a warning. `make views` copies it to lib/, and
  a test checks the committed one is what the routed GDS gives now.
- Damaged copies the checks must reject (tests/test_macro.py): the routed DEF with one segment of
  EQ's wire removed and merged again (LVS fails), the routed GDS with the EQ and GT labels
  exchanged (LVS fails), the LEF with EQ's rectangle moved onto GT's shape (the LEF check names
  it).
- In a block (`make macro`: build/macro/in_block.json, pilar/macro/inblock.py, flows/macro_block/,
  blocks/pilar_macro_top.v): OpenROAD reads lib's cell LEF and the macro LEF (no warning), places
  pilar_regs4x8 FIXED in a 129.26 x 97.92 um die with rows cut around it (3 um halo), drives
  D0, D7, WE, A0 and reads Q0_0, Q1_7, EQ, GT, PERR0 through buf_2 / inv_1, ties A1, PINJ and
  D1-D6 with a conb_1 (17 of its 50 signal pins routed, across both edges), joins its met4 straps
  to the block's met4/met5 ring on met4, routes (0 violations after 1 iteration); the merged GDS
  is Magic drc(full) 0, KLayout 0, and netgen LVS (hierarchical: the macro and the top each
  "Netlists match uniquely") matches. The macro has no Liberty yet: that block is not timing
  driven. Over the macro the block draws met5 stripes as a chip's power grid would: they drop
  22 via4s on the macro's straps (VGND 12, VPWR 10), which are 1.2 um wide for that (a via4
  with its met4 enclosure needs 1.18 um; the first 1.0 um straps took none: PDN-0110).
- Not built yet (rows of unmet.toml): extraction of the routed wires with its ratios and skew,
  and a characterized Liberty (the simulation and the Liberty below use ideal wires). The earlier pin-access search (pilar/macro/access.py: a via
  stack from each used pin to a met4 pad) is not what the route uses: OpenROAD reaches the
  cells' met3 pins itself.

## Cells and checks

Cells: tap_1, fill_1/2/4/8, decap_4, conb_1, inv_1, inv_2, buf_2, nand2_1, nor2_1, the
double-height test cell dhbuf_1 (a buffer over two rows), the latch family (with dnulk_1),
the XOR family and cmp4_1 above. Every
cell, every check:

1. Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid on; the test
   asserts that those sections ran) on the cell between two taps and in an abutment array (cell,
   mirrored cell, cell, between taps; three rows with the middle one flipped; row pairs for
   double-height cells): zero errors.
2. netgen LVS with the kit's setup against cells/<cell>/<cell>.spice: "Circuits match uniquely"
   and no property errors. Cells with no devices (tap, fill) cannot be compared by netgen; for
   them the extracted netlist must have no devices and exactly the schematic's ports.
3. Magic extraction with parasitic capacitance, ngspice at tt (1.80 V, 25 C) and ss (1.60 V,
   100 C): logic cells on every input combination against their Verilog model run in iverilog;
   conb_1 outputs within 5% of their rails under 10 fF + 1 MOhm to the opposite rail; tap, fill,
   decap: leakage VPWR to VGND below 1 nA, decap capacitance measured.
   Magic's script refuses (exit 2, no report) a cell that is not in the GDS, a cell with no
   shapes and a style other than drc(full): Magic would load a missing cell as a new empty one
   and count 0 errors.
4. Copy check: KLayout XOR of diff, poly, li1, met1 (as drawn and mirrored) against every cell of
   the kit's sky130_fd_sc_hd GDS read from $PDK_ROOT at run time, with the kit cell at every
   whole-track shift along the row that keeps the narrower outline inside the wider one: no
   cell within 5% XOR/union at any of them, no kit cell name in our hierarchy. The result
   counts the kit cells compared (or bounded by area); a kit with none fails.
5. Every check rejects a damaged input of tests/cases/ (tests/test_checks_fail.py).
6. Mutation run (`make mutants`, a stage of `make test`; see below): damages at places drawn
   from the repository's seeds, each caught by the checks meant for it (tests/test_mutants.py).

## The damage table (`make mutants`)

pilar/signoff/mutants.py damages copies under build/mutants/ (never the sources) at places drawn
from seeds written in the repository (mutants.SEEDS = 1, 2, 3, printed with the table): every
kind runs at each seed, so one run tries three places per kind and every run tries the same
ones (two runs in a row give the same table). `MUTANT_SEED=n make mutants` runs seed n alone
and `MUTANT_SEED=random` a new one, for exploring. Candidates come from the cell list and the layout (KLayout connectivity of the
cell), never from typed coordinates; a draw that changes nothing the check could see (no new
violation of the rule in KLayout's own spacing check, no node split, the same function per the
Verilog model, a LEF rectangle still on its shape) is drawn again from the same stream.

| damage | where it is drawn | caught by (all must) |
|---|---|---|
| 1 spacing below rule | a box extends one li1 or met1 shape towards a neighbour in the same cell, gap 0.05 um .. rule - 0.02, touching nothing else | Magic drc(full) (li.3 / met1.2) and the KLayout deck (li.3 / m1.2), cell between taps |
| 2 only contact removed | a licon1 (diff or poly, not tap) or mcon whose removal splits its node | LVS |
| 3 inputs swapped | two input pin labels of a logic or state cell whose exchange changes the model's outputs (cmp4_1 left to 6) | LVS and extracted simulation (at ss) |
| 3 inner node cut | a wire shape (li1..met3) of an unlabelled node removed so that a piece drives only gates (hardened latches left to 7: their redundancy masks one stuck node); a cut takes wire only, every contact keeps its metal (Magic joins a contact's two layers even where one is missing) | LVS and extracted simulation (at ss) |
| 4 LEF pin moved | a signal pin RECT of build/views/pilar.lef moved 0.1-1 um inside the cell, off its shape | the LEF check (pilar/views/lef.py) |
| 5 Liberty delay halved | one arc's cell_rise or cell_fall table, in a copy of the corner's Liberty (build/views/, else lib/); the point is drawn among those where even the halved delay is more than a tenth of the transition, so the relative check applies | re-simulation at that point (pilar/views/check.py), which must also pass on the intact table |
| 6 cmp4 A/B swapped | a random nonempty subset of bit pairs | extracted simulation (at ss) and LVS |
| 7 ISC input cut | pilar__dnul_1, ISC 0..5, P or N gate | SEU suite (damaged run at tt) |

Damage 5 replays the characterization's timeline (its settle time, from
build/signoff/<cell>/char_<corner>.json, as the interpolation check does), so it runs after
`make char`; cells a Liberty lacks (pilar__cmp4_1 in the committed lib/) or without a
characterization result are left out and named in the row, and the point must also pass on the
intact table (a stale Liberty shows up there, not as a caught damage). Each kind and seed is one make job (JOBS in parallel, slowest first), in its own folder build/mutants/<kind>_<seed>/; the rows are joined into
build/mutants/mutants.json and printed as a table; tests/test_mutants.py asserts every row was
caught by every check meant for it. The damaged copies are simulated at one corner (ss, every
vector against the model): a broken connection is a logic fault, and the comparator's 256
vectors are the run's longest job (with the SEU damaged run). An example:

    $ make mutants
    ...
    mutants: seeds 1 2 3 (MUTANT_SEED=n runs seed n alone)
    damage                  seed  cell            where                                                               caught by
    ---------------------------------------------------------------------------------------------------------------------------
    1 spacing below rule    1     pilar__xor3_1   li1 box [4.08, 1.385, 4.525, 1.555], gap 0.085 < 0.17               magic_drc: yes, klayout_drc: yes
    1 spacing below rule    2     pilar__dnul_1   met1 box [0.76, 4.44, 1.14, 4.625], gap 0.050 < 0.14                magic_drc: yes, klayout_drc: yes
    1 spacing below rule    3     pilar__dhbuf_1  li1 box [0.605, 2.805, 0.775, 3.04], gap 0.100 < 0.17               magic_drc: yes, klayout_drc: yes
    2 only contact removed  1     pilar__dnulk_1  mcon at [2.55, 1.395, 2.7, 1.545]                                   lvs: yes
    2 only contact removed  2     pilar__xnor2_2  licon1 at [0.4, 0.855, 0.55, 1.005]                                 lvs: yes
    2 only contact removed  3     pilar__xnor2_2  licon1 at [2.55, 1.395, 2.7, 1.545]                                 lvs: yes
    3 inputs swapped        1     pilar__isc_1    pin labels C <-> P                                                  lvs: yes, sim: yes
    3 inputs swapped        2     pilar__tcec_1   pin labels A <-> CK                                                 lvs: yes, sim: yes
    3 inputs swapped        3     pilar__isc_1    pin labels C <-> N                                                  lvs: yes, sim: yes
    3 inner node cut        1     pilar__xor3_1   met3 cut at [4.662, 0.365, 4.672, 0.685] (3 shapes)                 lvs: yes, sim: yes
    3 inner node cut        2     pilar__xor2_2   met2 cut at [3.587, 0.865, 3.597, 0.995] (2 shapes)                 lvs: yes, sim: yes
    3 inner node cut        3     pilar__xor2_2   met2 cut at [2.055, 1.88, 2.12, 1.89] (2 shapes)                    lvs: yes, sim: yes
    4 LEF pin moved         1     pilar__cec_1    B met1 (1.15, 0.815, 1.52, 1.045) -> (1.69, 0.32, 2.06, 0.55)       lef_check: yes
    4 LEF pin moved         2     pilar__nor2_1   B li1 (0.945, 1.075, 1.275, 1.245) -> (0.64, 0.215, 0.97, 0.385)    lef_check: yes
    4 LEF pin moved         3     pilar__inv_2    A li1 (0.105, 1.075, 0.435, 1.245) -> (0.815, 1.075, 1.145, 1.245)  lef_check: yes
    5 Liberty delay halved  1     pilar__dnulk_1  ff GATE->Q cell_rise x0.5, at 0.2117 ns, 0.01342 pF                 interp: yes
    5 Liberty delay halved  2     pilar__xor3_1   ff B->X cell_fall x0.5, at 0.4733 ns, 0.01342 pF                    interp: yes
    5 Liberty delay halved  3     pilar__xnor2_2  ss A->Y cell_rise x0.5, at 1.025 ns, 0.02828 pF                     interp: yes
    6 cmp4 A/B swapped      1     pilar__cmp4_1   bits 0 (A<->B)                                                      lvs: yes, sim: yes
    6 cmp4 A/B swapped      2     pilar__cmp4_1   bits 3 (A<->B)                                                      lvs: yes, sim: yes
    6 cmp4 A/B swapped      3     pilar__cmp4_1   bits 0,2,3 (A<->B)                                                  lvs: yes, sim: yes
    7 ISC input cut         1     pilar__dnul_1   ISC4 P gate mcon at [0.475, 3.97]                                   seu: yes
    7 ISC input cut         2     pilar__dnul_1   ISC5 P gate mcon at [1.765, 1.47]                                   seu: yes
    7 ISC input cut         3     pilar__dnul_1   ISC3 N gate mcon at [2.625, 4.51]                                   seu: yes

## The block (`make block`)

blocks/pilar_block.v is a small register that uses every cell of pilar/cells.py: eight
pilar__dnulk_1 latches and a pilar__dnul_1 parity latch on the enable g, the C-element family
(ce2, cec, tcec, isc, iscc) voting on inputs, the double-height pilar__dhbuf_1 and buf_2 as the
enable buffers, and synthesized logic (parity, a 4-bit adder) on inv/nand2/nor2/xor2 (yosys +
abc on the tt Liberty). Cells abc does not choose here (inv_2, xor2_2, xnor2_1, xnor2_2, xor3_1,
and pilar__cmp4_1, which compares the stored nibbles: eq = (q[3:0] == q[7:4]), gt = (q[3:0] >
q[7:4])) are instantiated by hand; conb_1 comes from yosys `hilomap`, tap_1 from `tapcell`, fill_* and
decap_4 from `filler_placement`. A cell added to pilar/cells.py and not used in the block fails
tests/test_block.py.

The flow is a plain OpenROAD Tcl flow (flows/block/: synth.tcl, pnr.tcl, pdn.tcl, route.tcl,
sta.tcl, merge.py; driven by flows/block.mk and pilar/signoff/block.py), results in build/block/:

- floorplan `-site pilar_row -additional_sites pilar_dbl`, 70 x 70 um die, 18 rows; the kit's
  routing tracks; taps every 14 um; placement (dbl cells land on even row pairs); then the power
  grid: met1 followpins on the cells' rails, joined at the row ends to a met4/met5 ring (no via
  stack over a cell: the latches route inside on met2/met3). pdngen runs after placement with
  the pilar_dbl rows removed: it takes each followpin's net from the rows' orientation, and the
  double-height rows (N, FS, N, ...) put VPWR on every 5.44 um boundary, where the single rows
  have VGND (a VGND-VPWR short that LVS showed);
- placement, `repair_design`, global and detailed route on met1-met4, fill, then DEF, Verilog
  (plain and with power pins), SPEF (OpenROAD's extractor, the RC rules of the flow's sky130hd
  platform read from $FLOW_HOME);
- KLayout merge: the DEF read with the kit's tech LEF and our LEF (the one written from the same
  GDS, build/views/pilar.lef), every cell taken from build/gds/pilar.gds, layers by the kit's
  sky130A.map;
- checks (each build/block/<check>.json): every cell used (coverage), double-height instances
  with VGND on both outer rails (rails: from the DEF rows), Magic drc(full) and the kit's KLayout
  deck on the merged GDS (drc), netgen LVS of the Magic extraction against the powered netlist
  with our cells' schematics, tap and fill ignored (lvs), OpenSTA at tt and ss with the SPEF at a
  10 ns period (sta), and the bench blocks/pilar_block_tb.v on the RTL and on the routed netlist
  with lib/pilar.v, compared sample by sample (gls: both traces must hold all 2 x NVEC samples
  the bench prints; a trace cut short fails). The report step ends with
  `python -m pilar.signoff.block check`, which exits non-zero naming every failed or missing
  check and any route violation, so the block stage fails with it. reports/block.md has the numbers. `make block` from
  scratch took 2 min 56 s on 2 cores (`taskset -c 0,1`) before pilar__cmp4_1 was in the block,
  162 s of it detailed routing. Detailed routing is capped at 20 iterations: with cmp4_1 placed,
  5 iterations left 12 met3 spacing violations (between signal wires and latch pins, none at
  cmp4_1) and the 6th reached 0 (170 to 200 s of detailed routing on this loaded machine).
  With cmp4_1 in the block, `taskset -c 0,1 make block` on a clean clone (while another CI run
  used the machine's 8 cores) took 230 s from Verilog to the last check (218 s detailed
  routing), after 16 min of building the library GDS it needs (the serial gds stage).

State (see reports/block.md): every check passes: coverage (every cell of pilar/cells.py,
pilar__cmp4_1 included), rails, STA, the gate-level simulation, LVS, and DRC of the merged GDS
(OpenROAD's detailed router leaves 0 violations, Magic drc(full) 0, KLayout 0). Pin access
(issue 6): every port of the XOR family (xor2_1, xor2_2, xnor2_1, xnor2_2, xor3_1) and of
pilar__cmp4_1 lands on met3 (`m3_pins`), so the LEF pins are met3 with nothing above; the 5 met1
spacing violations at A of pilar__xnor2_1 (a via on its 0.23 um met1 bar) went with its met3
pins. A landing's lone via2 pad grows to met3 min area away from other nets' met3 (the usual
growth along x came 0.11 um from a neighbour in xor2_1 and xnor2_2: met3.2). cmp4_1's inputs
(inverter gates under other nets' met2/met3) have no room for an added landing: the cell router
takes A0-A3 and B0-B3 to met3 in its one routing, and each A input's two inverter gates share one
pad through a poly bar over the An contact between them (flex pads), so that A and An do not
cross in a bit: 41 negotiation rounds (seed 3), about 25 CPU s, where taking A0-A3 to met3 in
a reroute of the old layout needed 400 rounds and 6 to 13 minutes; same devices, same width
(67 tracks), new wiring. pnr.tcl places pilar__cmp4_1 fixed at
the left end of the second row and removes the tap cells under it (its own tap column serves
it; Magic's LU rules are clean with it in the block). The 6 psdm.1/psdm.2 errors (and the nsdm.1/.2 ones a later placement
showed) where two cells met only at a corner across a row edge are gone: fill cells and the
empty half-row of the single-stage double-height parts now carry the row's nsdm/psdm.

The cell LEF change this needed (pilar/views/lef.py): a signal pin whose net goes on to met2 or
met3 inside the cell is that net's metal on the highest of them, and the lower metal of the net
is an obstruction. With the labelled met1 pad as the pin (and the net's met2 above it as OBS) the
router had no way onto the latches' pins and still left over 100 violations after 10 iterations.

Pointing the tools at lib/ (paths relative to the repository):

    # yosys
    read_liberty -lib lib/pilar__tt_025C_1v80.lib
    read_verilog my.v ; synth -top top -flatten ; abc -liberty lib/pilar__tt_025C_1v80.lib
    hilomap -singleton -hicell pilar__conb_1 HI -locell pilar__conb_1 LO
    # OpenROAD
    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef lib/pilar.lef ; read_liberty lib/pilar__tt_025C_1v80.lib
    initialize_floorplan -site pilar_row -additional_sites pilar_dbl -die_area ... -core_area ...
    tapcell -distance 14 -tapcell_master pilar__tap_1
    filler_placement {pilar__fill_8 pilar__fill_4 pilar__fill_2 pilar__fill_1}
    # OpenSTA
    read_liberty lib/pilar__ss_100C_1v60.lib ; read_verilog routed.v ; link_design top
    read_sdc top.sdc ; read_spef top.spef ; report_checks

See flows/block/pnr.tcl for tracks and flows/block/pdn.tcl for a power grid that matches the
rails (VGND at y = 0, VPWR at 2.72 of each R0 row).

## Notes and deviations

- c4m-flexcell is installed (pinned) but the cells are drawn by our own generator on the same
  PDKMaster rule values: flexcell cannot make the double-height cells or cells with several poly
  rows at 2.72 um (see ../shared/NOTES.md), and one generator for every cell keeps the row
  template (nwell edge, implant split, contact row) identical everywhere, which is what lets any
  two cells abut.
- PDKMaster does not model npc, and its licon-in-diffusion enclosure (0.12) is stricter than the
  kit's licon.5c (0.06): those values are named in pilar/tech.py with their rule numbers.
- pmos devices are sky130_fd_pr__pfet_01v8 (no hvtp), nmos sky130_fd_pr__nfet_01v8.
- The gate-matrix cells (latch family, XORs, cmp4_1) use met2 and met3 inside the cell; their
  LEF carries those as obstructions. pilar__dnul_1 / dnulk_1, every XOR cell and pilar__cmp4_1
  expose each port as met3 with met4 free above (`m3_pins`), which is what lets the block
  router reach them.

## Library views (lib/)

All generated by `make views` from the cell list, the layout and the extracted netlists; none
is typed per cell. `make test` regenerates them under build/views/ and fails if lib/ differs.
That equality holds across machines because every ngspice run is pinned to glibc's baseline
x86-64 maths (GLIBC_TUNABLES in pilar/signoff/tools.py): left to pick AVX2/FMA variants of exp
and log by host CPU, a CI host's run differed from ours in the 4th digit of some tables.
Every ngspice run is also single-threaded (`set num_threads=1` in the .spiceinit that
tools.spiceinit writes): ngspice ignores OMP_NUM_THREADS and evaluated devices on two OpenMP
threads, which gave the same numbers to the last digit but cost 1.4-1.5x the CPU time (more
under make -j, where the threads contend with the other jobs: a damaged pilar__cmp4_1 bench hit
the 600 s tool time-out at a load average of 19 and runs in 58 s single-threaded).

- **lib/pilar.lef** (pilar/views/lef.py, from build/gds/pilar.gds): SITEs pilar_row and
  pilar_dbl; per cell CLASS CORE (tap: CORE WELLTAP, fill and decap: CORE SPACER), SIZE from the
  prBoundary, SYMMETRY X Y, its SITE; a signal pin whose net goes on to met2/met3 inside the
  cell is that net's metal on the highest of them (the XOR and latch cells), otherwise the
  labelled shape (li1 or met1) with its net's met1; power pins the met1 rails, VPB the nwell, VNB
  the pwell pin box; OBS is everything else on li1, met1, met2, met3 (the latch cells' met2/met3
  routing included). Use it
  with the kit's technology LEF, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`
  (different basename, as OpenROAD requires). Not written: antenna data.
- **lib/pilar__*.lib** (pilar/views/char.py, liberty.py): NLDM, 7 input slews (0.01-1.5 ns,
  20%-80%) x 7 loads (0.5-80 fF); cell_rise/fall, rise/fall_transition (20%-80%), internal
  power (supply energy of the step above leakage, less C_load*VDD^2 for a rising output),
  leakage per visited input state and its mean, pin capacitance (input charge of a 0.14 ns edge /
  VDD), area, pg_pins (VPWR, VGND, VPB nwell, VNB pwell). Corners: tt 1.80 V 25 C, ss 1.60 V
  100 C, ff 1.95 V -40 C, each with the kit's combined model section.
  - State cells: pilar__dnul_1 is recognised from its model as a D latch and written as a
    Liberty `latch` group (enable GATE, data_in D): D->Q combinational, GATE->Q rising_edge,
    setup_falling / hold_falling of D (2 x 2 tables at slews 0.01 and 1.5 ns, bisection to
    16 ps; pass = Q holds the new (setup) / old (hold) value 1.5 ns after), and
    min_pulse_width_high of GATE. The C-elements (isc, iscc, ce2, cec, tcec) are written as a
    `statetable` (one row per input vector: H, L or N = hold) with `state_function` on the
    output and combinational arcs from each input. A latch group (enable = the forcing input
    states, data_in = the setting ones) would be exact too, but OpenSTA 3.1 warns on every arc
    of such a cell ("no latch enable found"); it reads the statetable with no warning, and yosys
    reads both (abc maps only the combinational cells).
  - isc_1 and iscc_1 leave their output floating in some hold states (inside pilar__dnul_1 the
    loop holds it), and charge sharing lifts it to about 0.38 V at tt before the arc: where the
    output starts past the first slew threshold, the transition is taken as twice the time from
    50% to the second threshold (counted as half_swing_points in the result: 5 of 196 for isc_1
    at tt). Each step lasts its input ramp plus a settle time, found by a probe: the first slew on the
    largest load alone (a seventh of a full run), from 3 ns, doubled until every output is
    within 2% of its rail at each step's end and crosses no threshold after it (tcec_1 at ss:
    24 ns, its four-high pmos stack into 80 fF); a full run that still fails doubles again. Quiet
    time is not free under Gear steps (cmp4_1: 142 s at 12 ns, 120 s at 6 ns), hence the
    probe. The settle time is recorded per slew as settle_ns. Measuring a crossing only inside
    its own step is
    what keeps a late crossing out of the table (an earlier fixed 8 ns step let tcec_1's
    A->Y rise at 80 fF read 15.5 ns instead of 3.9).
  - Internal power of pilar__dnul_1's D->Q and GATE->Q rising arcs is negative (about
    -0.03 pJ at 9 fF, tt): Q is charged through the transmission gate TG3 from the D driver,
    not from VPWR, so the supply energy is less than the C_load*VDD^2 the convention subtracts.
  - Everything is derived from the cell's Verilog model (iverilog): next-state table, arcs
    (the first context in a fixed order in which the input flips the output), unateness.
  - Characterization is our own ngspice runs, not CharLib: CharLib 1.0.0 (the PyPI release)
    drives ngspice through PySpice with one simulation per table point (the 4.5 s model load
    each time: hours for 27 cells x 3 corners), and its sequential support is edge-triggered
    flip-flops only; it has no latch or C-element model. Ours drives 7 copies (one per load) in one deck, each with its own supply and
    sources, re-run per slew with `alterparam`/`reset`, saving only the measured vectors. One
    walk of single-pin steps measures every arc (pilar/views/char.py, plan()): from each state
    it toggles a pin that gives an arc not yet measured (one toggle can give an arc on each
    output: cmp4_1's 32 arcs take 24 measured steps and 1 set-up step, where a walk to a fixed
    context per arc took 32 and 30), else it takes the cheapest path to one. A step that gives
    arcs on several outputs shares its internal energy among them. Time steps are set by
    ngspice's error control with Gear integration (reltol 1e-4, trtol 0.5, at most 400 ps):
    against fixed 1 ps steps (xor2_1, tt, 0.01 ns slew, every load) the 20/50/80% crossings
    agree within 1.29 ps (mean 0.21), the supply charge of a step within 0.43 fC and the
    leakage within 0.04 nA. The trapezoidal rule was as fast and as close in time, but its
    supply current rings on long steps: 2 fC per step and a leakage read as -230 nA against
    -3 nA, which had put negative leakage and energy into the Liberty. Leakage is not read
    from the arc runs at all (a transient's current at one instant, or even its mean over
    the last 4 ns of a 12 ns step, read xor2_1 3-10x above its DC value, and dnul_1 still
    2-3x above after a 1 us hold: slow nodes creep). It is a DC operating point per state the
    walk measures an arc into, each copy held at its input vector: such a state is forced by
    its inputs (the arc's output moved), so the point is unique, and each copy's outputs are
    checked against the model anyway (xor2_1 at tt: 0.52 nW; dnul_1: 0.32 / 0.28 nW with D = 0 / 1,
    as hand-run `op`s give). The step energy is the
    supply energy less that state's leakage over the step, less C_load*VDD^2 per rising
    output; at 80 fF the remainder is within the 0.4 fC charge error of the step (ce2_1's
    B->Y rise reads -1.1 fJ out of 259 fJ drawn). The benches include the kit's tt/ss/ff models cut to the
    1.8 V fets (build/models/, written from $PDK_ROOT at run time by tools.models(): ngspice
    reads it in 0.07 s instead of 7 s for the whole combined library, same results).
    Numbers are written to 4 significant digits, and regeneration on another machine gives
    the same file: ngspice's maths is pinned (above) and Magic's parasitic capacitors, which it
    writes in a different order each run, are sorted (pilar/signoff/extract.py; a test extracts
    a cell twice and compares).
- **lib/pilar.v**: cells/<cell>/<cell>.v joined (pilar/views/verilog.py), power pins under
  `ifdef USE_POWER_PINS`. The extracted simulation compares against the same files, and a test
  checks that lib/pilar.v contains each of them unchanged.

Checks (build/views/*.json, asserted by tests/test_views.py):
- LEF: every pin rectangle lies on GDS metal of the same layer whose net (KLayout connectivity
  li1-mcon-met1-via-met2-via2-met3, named by the labels) is that pin; every GDS pin label has a
  LEF pin; SIZE equals the prBoundary; a LEF with a pin moved onto another net fails.
- Interpolation: for every cell with arcs, one arc, corner and a (slew, load) point between
  index points (geometric means) are drawn from the seed in pilar/views/check.py
  (INTERP_SEED, printed), so every run draws the same points (`SEED=n make views` or
  `SEED=random` draws others); ngspice on the extracted netlist must agree with the Liberty's bilinear
  interpolation within 10% for delay and transition. Where the interpolated delay is within
  a tenth of the output transition of zero (a slow input edge into a fast output; the delay
  changes sign across the table), a relative error is meaningless: there the delay error is
  taken relative to the transition (seen: inv_2 at ff, 1.02 ns slew, 6 fF: -2.1 ps simulated,
  -5.1 ps interpolated, a 3 ps bilinear error on a 134 ps edge). The result names which.
  A sweep of every midpoint of inv_1, inv_2, nand2_1 and buf_2 at the three corners once found
  points above 10% only at ff in the top slew interval (0.7-1.5 ns), rising input into falling
  output; that region is swept on every run (`sweep`: every arc at every load midpoint of the
  top slew interval at ff for those four cells) and the points above 10% of the draw and the
  sweep are the row interp-10pct of unmet.toml. The tolerance stays.
- OpenSTA reads each Liberty with no warning and reports a path through every cell with arcs
  in a netlist that uses every cell (build/views/sta/); yosys maps a small design with abc onto
  the tt Liberty using only pilar cells, and the mapped netlist (with lib/pilar.v) is
  simulated beside the design on all 512 input vectors with no difference (build/views/yosys/).

Using lib/ in a flow:

    # OpenSTA
    read_liberty lib/pilar__tt_025C_1v80.lib
    read_verilog my_netlist.v ; link_design top
    # yosys
    read_liberty -lib lib/pilar__tt_025C_1v80.lib
    synth -top top ; abc -liberty lib/pilar__tt_025C_1v80.lib
    # OpenROAD
    read_lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef lib/pilar.lef
    read_lef lib/pilar_regs4x8.lef          ;# the register macro (CLASS BLOCK), if used
    read_liberty lib/pilar__tt_025C_1v80.lib
    initialize_floorplan -site pilar_row -additional_sites pilar_dbl ...
    tapcell -distance 14 -tapcell_master pilar__tap_1

For OpenROAD-flow-scripts, a platform folder of one's own sets SC_LEF=lib/pilar.lef,
LIB_FILES=lib/pilar__tt_025C_1v80.lib, PLACE_SITE=pilar_row, ADDITIONAL_SITES=pilar_dbl,
TAP_CELL_NAME=pilar__tap_1, FILL_CELLS=pilar__fill_1 ... pilar__fill_8,
TIEHI_CELL_AND_PORT="pilar__conb_1 HI", TIELO_CELL_AND_PORT="pilar__conb_1 LO".

Measured on this machine (8 cores, a clean clone run by .ci/run, nothing else running): the `lib`
stage (characterization of 26 cells x 3 corners at -j8, then the three Liberty files) took
603 s wall and 3019 CPU s, with ngspice single-threaded; the run before, with ngspice's two
OpenMP threads, took 1188 s and 8100 CPU s for the same tables (every cell whose layout had not
changed came out equal to the digit). The per-run times sum to 3037 s, of which pilar__cmp4_1
takes 584 / 583 / 602 s at tt / ss / ff (32 arcs, 665 devices per deck, the 7 slews one after
another), pilar__dnulk_1 189 / 189 / 191 s and pilar__dnul_1 137 / 136 / 127 s (most of it the
setup/hold search).

pilar__dnul_1 against the kit's sky130_fd_sc_hd__dlxtp_1 at tt, both from their Liberty files
(bilinear at 0.06 ns slew, 5 fF): D->Q rise / fall 54.4 / 44.9 ps (kit 340.3 / 239.1 ps),
GATE->Q rise / fall 152.9 / 65.8 ps (kit 323.2 / 281.3 ps); in line with the one-bench
comparison of reports/dnul.md (47.6 / 35.0 and 142.4 / 54.7 ps at 50 ps edges). Leakage
(DC, transparent): 0.30 nW; reports/dnul.md has 166 pA against the kit latch's 20 pA.
pilar__xor2_1 A->X rise / fall 160.2 / 159.6 ps, B->X 149.5 / 156.1 ps (kit xor2_1 177.6 / 74.1
and 159.0 / 70.5 ps); leakage 0.52 nW.
