# pilar__cmp4_1: 4-bit magnitude comparator

EQ = (A == B), GT = (A > B), unsigned, pins A0..A3, B0..B3, EQ, GT, VPWR, VGND. Plain pin names
(no `A[3:0]` bus) because Magic labels, netgen ports, Verilog ports and LEF pins all take them
as they are. Single height (SITE pilar_row), gate-matrix generator (pilar/layout/comparators.py
on pilar/layout/matrix.py, which is unchanged: the other 19 cells' GDS are identical by XOR),
hand-written schematic and Verilog model in cells/pilar__cmp4_1/. All numbers were measured on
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

**Target missed:** 60 um2 (48 tracks). The cell needs 141 matrix slots (0.215 um each): 49 gate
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
| tt 1.80 V 25 C | 540.7 (A3 -> EQ rise) / 559.2 (B2 -> EQ rise) | 495.4 (A0 -> GT rise) / 629.1 (B2 -> GT fall) | 540.7 / 629.1 |
| ss 1.60 V 100 C | 823.8 (A3 -> EQ rise) / 950.4 (B2 -> EQ rise) | 752.5 (A0 -> GT rise) / 1065.4 (B2 -> GT fall) | 823.8 / 1065.4 |

Faster on both outputs at both corners; worst arc 14% faster at tt, 23% at ss. Only a sample
of the 2048 single-pin arcs is simulated (the side settings above).

## Rise / fall balance (tt, 5 fF, 50 ps): target 0.9..1.1 not met everywhere

Worst sample per arc, rise / fall:

| arc | delay (ps) | ratio | transition (ps) | ratio |
|---|---|---|---|---|
| A3 -> EQ (worst arc) | 540.7 / 494.7 | 1.09 | 152.9 / 79.8 | 1.92 |
| A2 -> EQ | 525.3 / 472.4 | 1.11 | 152.7 / 79.9 | 1.91 |
| B0 -> GT (worst delay ratio) | 474.8 / 346.0 | 1.37 | 195.7 / 107.5 | 1.82 |
| A0 -> GT | 495.4 / 386.9 | 1.28 | 195.6 / 107.5 | 1.82 |
| A3 -> GT | 367.8 / 404.0 | 0.91 | 100.8 / 105.7 | 0.95 |

EQ delays are within 1.05..1.11 on all eight inputs but its transition is 1.9x slower rising
(three pmos in series, two chains). GT rises through two series pmos of the OAI21 when the low
half decides (bits 0, 1): 1.10..1.37; from bits 2 and 3 it is 0.91..1.10. Device widths are the
matrix template's; balancing needs more fingers (a second W23/H01n pmos chain in the OAI21, a
third NOR3 chain), which cost slots: written per gate in comparators.py so that it stays local.
