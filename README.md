# PILAR - Parity-checked Interlocked Latch ARray

A radiation-tolerant standard-cell library and register macro for SkyWater SKY130 (sky130A),
drawn by our own generators in Python on the PDKMaster rule values of c4m-pdk-sky130.

## Set-up and use (fresh machine)

    make          # builds the library: venv, every cell's GDS in build/gds/pilar.gds
    make test     # runs every check, prints a per-stage timing table, then pytest's verdict

Needs on PATH: magic, netgen, klayout, ngspice, iverilog, openroad, sta, yosys, and the kit at
`$PDK_ROOT/sky130A`. `make` stops at once with a list of whatever is missing. The Makefile makes
its own venv (.venv) from the pinned requirements.txt with python3 (3.11).

Single verbs, each over every cell, results in build/signoff/<cell>/:
`make gds`, `make drc`, `make lvs`, `make pex`, `make sim`, `make copycheck`, `make seu`,
`make report` (reports/signoff.md and reports/seu.md).

## Layout of the repository

| folder | what |
|---|---|
| pilar/cells.py | the cell list: every cell declared once (pins, kind, width, rows, generator) |
| pilar/tech.py | rule values from c4m.pdk.sky130.tech, plus the few PILAR chooses (row, grid, rails) |
| pilar/layout/ | canvas + row template, device helpers, one generator module per cell family: wellcells (tap, fill, decap), gates (inv, buf, nand, nor, tie), latches (ISC, C-elements, DNUL) on matrix.py (gate-matrix placement + router) |
| cells/<cell>/ | the hand-written SPICE schematic (LVS reference) and Verilog model of each cell |
| flows/ | Magic Tcl scripts and the per-cell sign-off Makefile |
| pilar/signoff/ | DRC, LVS, extraction, simulation, copy check, report, stage runner |
| tests/ | pytest; tests/cases/ holds the damaged inputs that every check must reject |
| reports/signoff.md | one row per cell: size, area, DRC counts, LVS, sim at tt and ss, copy check |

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
charge with its stack. All are double height (SITE pilar_dbl), drawn by the gate-matrix
generator (pilar/layout/matrix.py): nmos 0.42 / pmos 0.69 um, a split-gate template with two
poly-contact levels, and a negotiated-congestion maze router on met1 (pins), met2 and met3.
The loop nodes are labelled N0..N5 in the layout, so the extracted netlist keeps their names.

`make seu` strikes the extracted netlist (reports/seu.md): single-node critical charges of
N0..N5 and Q at both stored values, then every pair at 3x the largest one, at tt, ss and ff;
damaged copies with one ISC's P or N input cut (tests/cases/seu_*.json) must be flagged.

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

## Cells and checks

Cells: tap_1, fill_1/2/4/8, decap_4, conb_1, inv_1, inv_2, buf_2, nand2_1, nor2_1, the
double-height test cell dhbuf_1 (a buffer over two rows), the latch family above and cmp4_1. Every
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
4. Copy check: KLayout XOR of diff, poly, li1, met1 (as drawn and mirrored) against every cell of
   the kit's sky130_fd_sc_hd GDS read from $PDK_ROOT at run time: no cell within 5% XOR/union,
   no kit cell name in our hierarchy.
5. Every check rejects a damaged input of tests/cases/ (tests/test_checks_fail.py).

## Notes and deviations

- c4m-flexcell is installed (pinned) but the cells are drawn by our own generator on the same
  PDKMaster rule values: flexcell cannot make the double-height cells or cells with several poly
  rows at 2.72 um (see ../shared/NOTES.md), and one generator for every cell keeps the row
  template (nwell edge, implant split, contact row) identical everywhere, which is what lets any
  two cells abut.
- PDKMaster does not model npc, and its licon-in-diffusion enclosure (0.12) is stricter than the
  kit's licon.5c (0.06): those values are named in pilar/tech.py with their rule numbers.
- pmos devices are sky130_fd_pr__pfet_01v8 (no hvtp), nmos sky130_fd_pr__nfet_01v8.
- The latch-family cells use met2 and met3 inside the cell (the router needs two free layers
  above the pin layer); their LEF will carry those as obstructions.
