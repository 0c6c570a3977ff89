# pilar__cmp4_1: 4-bit magnitude comparator

EQ = (A == B), GT = (A > B), unsigned, pins A0..A3, B0..B3, EQ, GT, VPWR, VGND. Plain pin names
(no `A[3:0]` bus) because Magic labels, netgen ports, Verilog ports and LEF pins all take them
as they are. Single height (SITE pilar_row), gate-matrix generator (pilar/layout/comparators.py
on pilar/layout/matrix.py, unchanged), hand-written schematic and Verilog model in
cells/pilar__cmp4_1/. All numbers below were measured on this machine on 2026-12-16.

## Size

| | cells | devices | area (um2) |
|---|---|---|---|
| pilar__cmp4_1 | 1 | 92 (nmos 0.42, pmos 0.69) | 77.57 (62 tracks x 2.72, includes its own tap column) |
| yosys + abc on sky130_fd_sc_hd (tt Liberty) | 15 | - | 95.09 (Liberty areas, no taps) |

Kit mapping (flows/cmp4_kit.tcl, lpflow cells excluded): 6 nand2b_1, 2 a21oi_1, and one each of
a21bo_1, and4b_1, clkinv_1, nand4_1, nor2_1, nor2b_1, o21a_1.

**Target missed:** 60 um2 (48 tracks). The cell needs 131 slots of the matrix (0.215 um
each): 46 gate columns in 10 diffusions (92 slots plus 10 end contacts), 8 diffusion breaks of
3 slots and the 5-slot tap break. A first try at 41 gate columns in one row (a ripple GT, EQ by
a NAND4/NOR4 over all bits) did not route in a single row (six routing levels): conflicts
stalled at about 100 after 500 rounds. Gathering EQ per bit pair made it routable at 141 slots;
sharing rail contacts and the two-level GT brought it to 131.

## Sign-off (make targets over CELLS="pilar__cmp4_1")

| check | result |
|---|---|
| Magic drc(full), between taps | 0 |
| Magic drc(full), abutment array | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely, no property errors |
| extracted sim, tt 1.80 V 25 C | 256 / 256 vectors match the Verilog model |
| extracted sim, ss 1.60 V 100 C | 256 / 256 vectors match |
| copy check | closest kit cell lpflow_isobufsrc_16 at XOR/union 0.71; no kit names |
| A/B swapped copy (tests/cases/cmp4_swap_ab.json) | LVS: "Top level cell failed pin matching" (all eight A/B pins); sim: GT wrong on all 240 vectors with A != B at tt and at ss, EQ right (it is symmetric) |

The cell is 28.5 um wide: two abutted copies between outside taps put diffusion up to about
28 um from a tap, beyond LU.2/LU.3 (15 um); a first version without a tap gave 336 LU errors in
the array. So the cell carries a tap column (pilar__tap_1's geometry) in a 5-slot diffusion break
in its middle and, like pilar__tap_1, has no VPB/VNB pins.

## Speed beside the kit mapping (make kitcmp, pilar/signoff/kitcmp.py)

Both netlists Magic-extracted with parasitic C (kit cells from the kit GDS, cell by cell: no
wiring between kit cells, which favours the kit), the same sources, 5 fF per output, 50 ps input
edges, 119 single-pin toggles (each pin up and down with its bit partner 0 or 1, higher bits
equal, lower bits equal / A lower / A higher), 1.5 ns per step, delay 50%-50%, transition 20%-80%.

| corner | worst EQ arc ours / kit (ps) | worst GT arc ours / kit (ps) | worst of all ours / kit (ps) |
|---|---|---|---|
| tt 1.80 V 25 C | 567.0 (A3 -> EQ rise) / 559.2 (B2 -> EQ rise) | 502.4 (A0 -> GT rise) / 629.1 (B2 -> GT fall) | 567.0 / 629.1 |
| ss 1.60 V 100 C | 846.0 (A3 -> EQ rise) / 950.4 (B2 -> EQ rise) | 761.6 (A0 -> GT rise) / 1065.4 (B2 -> GT fall) | 846.0 / 1065.4 |

Faster than the kit mapping on the worst arc at both corners (10% at tt, 21% at ss) and on GT,
but **not on EQ at tt** (567.0 against 559.2 ps). A ripple GT (first version, six stages) was
slower than the kit: 740.1 against 629.1 ps at tt; the two-level GT (four stages) replaced it.

## Rise / fall balance (tt, 5 fF, 50 ps; the 0.9..1.1 target is not met)

From the same bench, worst sample per arc (delay rise/fall, transition rise/fall):

| arc | delay rise / fall (ps) | ratio | transition rise / fall (ps) | ratio |
|---|---|---|---|---|
| A3 -> EQ (worst arc) | 567.0 / 416.5 | 1.36 | 268.3 / 63.6 | 4.22 |
| A0 -> GT | 502.4 / 388.1 | 1.29 | 212.2 / 114.0 | 1.86 |
| A2 -> GT | 395.6 / 392.5 | 1.01 | 115.3 / 121.3 | 0.95 |
| A3 -> GT | 354.3 / 400.5 | 0.88 | 109.5 / 110.6 | 0.99 |

EQ comes from a NOR3 (three 0.69 pmos in series): its rise is four times slower than its fall.
GT comes from an OAI21 whose rise depends on the path (one pmos, or two in series). The matrix
template fixes the device widths (0.42 / 0.69), so balancing needs fingers: a second pmos chain
in the NOR3 (p-only gate slots) and a second finger on the OAI21's series pmos; the slot programs
are written per gate so that this is local.
