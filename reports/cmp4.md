# pilar__cmp4_1: 4-bit magnitude comparator

EQ = (A == B), GT = (A > B), unsigned, pins A0..A3, B0..B3, EQ, GT, VPWR, VGND. Plain pin names
(no `A[3:0]` bus) because Magic labels, netgen ports, Verilog ports and LEF pins all take them
as they are. Single height (SITE pilar_row), gate-matrix generator (pilar/layout/comparators.py
on pilar/layout/matrix.py; every port lands on met3 for a block router, the eight inputs taken
there by the cell router in its one routing, same devices and width), hand-written schematic and Verilog model in cells/pilar__cmp4_1/. All numbers were measured on
this machine on 2026-12-16 (a loaded machine: timings are wall clock).

## Logic

per bit An = !A, g = NOR(An, B) = A & !B, nl = NAND(An, B) = A | !B;
GT = g3 + nl3 g2 + nl3 nl2 (g1 + nl1 g0) in two levels: H01n = AOI21(nl1, g0; g1),
G23n = AOI21(nl3, g2; g3), W23 = NAND(nl2, nl3), GT = OAI21(W23, H01n; G23n) (four stages);
EQ = NOR3(W01, W23, K), W01 = NAND(nl0, nl1), K = NAND(NOR(g0, g1), NOR(g2, g3)), the NOR3 with
two parallel pmos chains. 95 devices, nmos 0.42 / pmos 0.69 (the matrix template), inverters two
fingers.

## Size

| | cells | area (um2) |
|---|---|---|
| pilar__cmp4_1 | 1 (95 devices) | 83.83 (67 tracks x 2.72, includes its own tap column) |
| yosys + abc on sky130_fd_sc_hd (tt Liberty) | 15 | 95.09 (Liberty areas, no taps) |

Kit mapping (flows/cmp4_kit.tcl, lpflow cells excluded): 6 nand2b_1, 2 a21oi_1, and one each of
a21bo_1, and4b_1, clkinv_1, nand4_1, nor2_1, nor2b_1, o21a_1.

The 60 um2 target (48 tracks) is the row cmp4_1-area of unmet.toml. The cell needs 141 matrix slots (0.215 um each): 49 gate
columns (46 nmos + pmos, 3 pmos only) and 2 spacer gate slots in 10 diffusions, 8 diffusion
breaks of 3 slots and a 5-slot tap break. Intermediate versions: a first try at 41 gate columns (ripple GT,
EQ by NAND4/NOR4 over all bits) did not route in one row (six routing levels; conflicts stalled
near 100 after 500 rounds); a routable ripple version was 64 tracks (80.08 um2) but slower than
the kit (740.1 against 629.1 ps at tt); the two-level GT was 62 tracks (77.57 um2) but EQ at tt
was 567.0 against the kit's 559.2 ps, so the NOR3 got its second pmos chain (+5 tracks).

## Sign-off (make targets with CELLS="pilar__cmp4_1")

| check | result |
|---|---|
| Magic drc(full), between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid ran), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely, no property errors |
| extracted sim, tt 1.80 V 25 C / ss 1.60 V 100 C | 256 / 256 vectors match the Verilog model at both |
| copy check | closest kit cell sedfxbp_2 at XOR/union 0.72; no kit names |
| A/B swapped copy (tests/cases/cmp4_swap_ab.json) | rejected by LVS ("Top level cell failed pin matching", all eight A/B pins) and by the extracted sim (GT wrong on all 240 vectors with A != B at tt and at ss; EQ right, it is symmetric) |

The cell is 30.8 um wide: two abutted copies between outside taps put diffusion farther than
LU.2/LU.3's 15 um from a tap (a version without a tap gave 336 LU errors in the array). So the
cell carries a tap column (pilar__tap_1's geometry) in a 5-slot diffusion break near its middle
and, like pilar__tap_1, has no VPB / VNB pins (bodies tied to VPWR / VGND).

## Speed beside the kit mapping (make kitcmp, pilar/signoff/kitcmp.py)

Both netlists Magic-extracted with parasitic C (kit cells from the kit GDS, cell by cell: no
wiring between kit cells, which favours the kit), the same sources, 5 fF per output, 50 ps input
edges, 119 single-pin toggles (each pin up and down, its bit partner 0 or 1, higher bits equal,
lower bits equal / A lower / A higher), 1.5 ns per step, delay 50%-50%, transition 20%-80%.

| corner | worst EQ arc, ours / kit (ps) | worst GT arc, ours / kit (ps) | worst arc, ours / kit (ps) |
|---|---|---|---|
| tt 1.80 V 25 C | 518.6 (A1 -> EQ rise) / 559.2 (B2 -> EQ rise) | 512.8 (A0 -> GT rise) / 629.1 (B2 -> GT fall) | 518.6 / 629.1 |
| ss 1.60 V 100 C | 786.6 (A1 -> EQ rise) / 950.4 (B2 -> EQ rise) | 780.5 (A0 -> GT rise) / 1065.4 (B2 -> GT fall) | 786.6 / 1065.4 |

Faster on both outputs at both corners; worst arc 18% faster at tt, 26% at ss (numbers of the
run after the met3 port rewiring, build/signoff/kitcmp.json). Only a sample
of the 2048 single-pin arcs is simulated (the side settings above).

## Rise / fall balance (tt, 5 fF, 50 ps)

The target 0.9..1.1 for every arc is the row cmp4_1-balance of unmet.toml (judged from
build/signoff/kitcmp.json by tests/test_cmp4.py).

Worst sample per arc, rise / fall:

| arc | delay (ps) | ratio | transition (ps) | ratio |
|---|---|---|---|---|
| A1 -> EQ (worst arc) | 518.6 / 457.5 | 1.13 | 156.5 / 80.9 | 1.93 |
| A3 -> EQ | 513.5 / 464.9 | 1.10 | 156.6 / 81.0 | 1.93 |
| A2 -> EQ | 502.2 / 453.1 | 1.11 | 156.3 / 81.2 | 1.92 |
| B0 -> GT (worst delay ratio) | 492.7 / 360.6 | 1.37 | 207.9 / 115.6 | 1.80 |
| A0 -> GT | 512.8 / 401.3 | 1.28 | 207.9 / 115.6 | 1.80 |
| A3 -> GT | 356.0 / 417.8 | 0.85 | 106.6 / 110.6 | 0.96 |

EQ delays are within 1.07..1.13 on all eight inputs but its transition is 1.9x slower rising
(three pmos in series, two chains). GT rises through two series pmos of the OAI21 when the low
half decides (bits 0, 1): 1.09..1.37; from bits 2 and 3 it is 0.85..1.13. Device widths are the
matrix template's; balancing needs more fingers (a second W23/H01n pmos chain in the OAI21, a
third NOR3 chain), which cost slots: written per gate in comparators.py so that it stays local.
