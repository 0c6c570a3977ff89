"""Structure of the macro pilar_regs4x8: every instance once, as (name, cell, {pin: net}).

Write: one-hot decode of the word address A1 A0 with the strobe WE (G<w> = WE & A == w, the
latches' GATE, driven by two buf_2 per word: G<w>A to bits 0-4, G<w>B to bits 5-7 and parity). The parity written with a word is PD = D0 ^ ... ^ D7 ^ PINJ (one shared tree of
pilar__xor3_1 on D; PINJ = 1 writes the inverted parity bit).
Read: every word's Q is an output (Q<w>_<b>, no read mux). PERR<w> = Q<w>_0 ^ ... ^ Q<w>_7 ^ QP<w>
(a tree of four pilar__xor3_1 per word): 0 while the stored word and its parity agree.
Compare: word 0 against word 1, unsigned: EQ = (W0 == W1), GT = (W0 > W1), two pilar__cmp4_1
(low and high nibble): GT = GTH | EQH & GTL = NAND(!GTH, NAND(EQH, GTL)), EQ = !NAND(EQH, EQL).

  python -m pilar.macro.netlist verilog|spice OUT
"""
import sys

TOP = "pilar_regs4x8"
WORDS, BITS = 4, 8
INPUTS = tuple(f"D{b}" for b in range(BITS)) + ("A0", "A1", "WE", "PINJ")
OUTPUTS = (tuple(f"Q{w}_{b}" for w in range(WORDS) for b in range(BITS))
           + tuple(f"PERR{w}" for w in range(WORDS)) + ("EQ", "GT"))
POWER = ("VPWR", "VGND")

LATCH = "pilar__dnul_1"
XOR3 = "pilar__xor3_1"


def instances():
    out = []

    def add(name, cell, **pins):
        out.append((name, cell, pins))

    # address decode and write enables
    add("inv_a0", "pilar__inv_1", A="A0", Y="A0N")
    add("inv_a1", "pilar__inv_1", A="A1", Y="A1N")
    add("inv_we", "pilar__inv_1", A="WE", Y="WEN")
    for w in range(WORDS):
        a1 = "A1" if w & 2 else "A1N"
        a0 = "A0" if w & 1 else "A0N"
        add(f"sel{w}", "pilar__nand2_1", A=a1, B=a0, Y=f"SN{w}")
        add(f"en{w}", "pilar__nor2_1", A=f"SN{w}", B="WEN", Y=f"GX{w}")
        # nine GATE pins are 134 fF (lib tt): nor2_1 alone reached 1.0 V in a 1.5 ns strobe;
        # two buf_2 per word drive five and four latches
        add(f"gba{w}", "pilar__buf_2", A=f"GX{w}", X=f"G{w}A")
        add(f"gbb{w}", "pilar__buf_2", A=f"GX{w}", X=f"G{w}B")
    # write parity
    add("wp0", XOR3, A="D0", B="D1", C="D2", X="WP0")
    add("wp1", XOR3, A="D3", B="D4", C="D5", X="WP1")
    add("wp2", XOR3, A="D6", B="D7", C="PINJ", X="WP2")
    add("wp3", XOR3, A="WP0", B="WP1", C="WP2", X="PDX")
    add("pdbuf", "pilar__buf_2", A="PDX", X="PD")       # four parity latches' D: 166 fF
    # storage
    for w in range(WORDS):
        for b in range(BITS):
            add(f"l{w}_{b}", LATCH, D=f"D{b}", GATE=f"G{w}{'A' if b < 5 else 'B'}", Q=f"Q{w}_{b}")
        add(f"l{w}_p", LATCH, D="PD", GATE=f"G{w}B", Q=f"QP{w}")
    # parity check per word
    for w in range(WORDS):
        q = [f"Q{w}_{b}" for b in range(BITS)] + [f"QP{w}"]
        for k in range(3):
            add(f"rp{w}_{k}", XOR3, A=q[3 * k], B=q[3 * k + 1], C=q[3 * k + 2], X=f"R{w}_{k}")
        add(f"rp{w}_3", XOR3, A=f"R{w}_0", B=f"R{w}_1", C=f"R{w}_2", X=f"PERR{w}")
    # compare word 0 (A) with word 1 (B)
    for half, name in ((0, "L"), (1, "H")):
        pins = {f"A{i}": f"Q0_{4 * half + i}" for i in range(4)}
        pins.update({f"B{i}": f"Q1_{4 * half + i}" for i in range(4)})
        add(f"cmp{name.lower()}", "pilar__cmp4_1", **pins, EQ=f"EQ{name}", GT=f"GT{name}")
    add("gt_inv", "pilar__inv_1", A="GTH", Y="GTHN")
    add("gt_and", "pilar__nand2_1", A="EQH", B="GTL", Y="GTX")
    add("gt_or", "pilar__nand2_1", A="GTHN", B="GTX", Y="GT")
    add("eq_and", "pilar__nand2_1", A="EQH", B="EQL", Y="EQN")
    add("eq_inv", "pilar__inv_1", A="EQN", Y="EQ")
    return out


def verilog(insts=None, power=False, module=TOP):
    """Structural Verilog (power pins with power=True, as the LVS/PEX reference needs)."""
    insts = insts or instances()
    ports = list(INPUTS) + list(OUTPUTS) + (list(POWER) if power else [])
    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in INPUTS] + [f"  output {p};" for p in OUTPUTS]
    if power:
        lines += [f"  inout {p};" for p in POWER]
    nets = sorted({n for _, _, pins in insts for n in pins.values()} - set(ports))
    lines += [f"  wire {n};" for n in nets]
    for name, cell, pins in insts:
        conn = dict(pins)
        if power:
            conn.update(power_pins(cell))
        lines.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def power_pins(cell):
    from pilar import cells as C
    return {p: ("VPWR" if p in ("VPWR", "VPB") else "VGND") for p in C.get(cell).power}


def spice(insts):
    """The LVS reference: our cells' schematics are included by the caller; instances by
    port order of each schematic's .subckt line."""
    from pilar import cells as C
    ports = list(INPUTS) + list(OUTPUTS) + list(POWER)
    lines = [f".subckt {TOP} {' '.join(ports)}"]
    for name, cell, pins in insts:
        conn = {**pins, **power_pins(cell)}
        order = C.get(cell).pins
        lines.append(f"X{name} {' '.join(conn[p] for p in order)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def model():
    """Behavioural Verilog of the macro (written to macros/pilar_regs4x8/pilar_regs4x8.v)."""
    d = ", ".join(f"D{b}" for b in reversed(range(BITS)))
    L = ["`timescale 1ns / 1ps",
         f"// {TOP}: {WORDS} words x ({BITS} data + 1 parity) transparent latches (pilar__dnul_1).",
         "// Word w is transparent while WE = 1 and {A1, A0} = w; its parity latch takes",
         "// ^D ^ PINJ (PINJ = 1 writes the inverted parity bit). Every word's Q is an output;",
         "// PERR<w> = ^Q<w> ^ QP<w> (1: stored word and parity disagree). EQ, GT: word 0",
         "// against word 1, unsigned (EQ = W0 == W1, GT = W0 > W1).",
         f"// Generated by pilar/macro/netlist.py (model); the structure is {TOP}.struct.v.",
         f"module {TOP} (",
         "    " + ", ".join(INPUTS) + ",",
         "    " + ", ".join(OUTPUTS),
         "`ifdef USE_POWER_PINS", "    , VPWR, VGND", "`endif", ");"]
    L += [f"    input {p};" for p in INPUTS] + [f"    output {o};" for o in OUTPUTS]
    L += ["`ifdef USE_POWER_PINS", "    inout VPWR, VGND;", "`endif",
          f"    wire [{BITS - 1}:0] d = {{{d}}};",
          "    wire [1:0] a = {A1, A0};",
          f"    reg [{BITS - 1}:0] q [0:{WORDS - 1}];",
          f"    reg [{WORDS - 1}:0] qp;",
          "    wire pd = ^d ^ PINJ;",
          "    always @* begin",
          f"        if (WE) begin q[a] = d; qp[a] = pd; end",
          "    end"]
    for w in range(WORDS):
        L += [f"    assign Q{w}_{b} = q[{w}][{b}];" for b in range(BITS)]
        L.append(f"    assign PERR{w} = ^q[{w}] ^ qp[{w}];")
    L += ["    assign EQ = q[0] == q[1];", "    assign GT = q[0] > q[1];", "endmodule"]
    return "\n".join(L) + "\n"


def main(argv):
    from pathlib import Path
    what, out = argv
    text = {"model": model, "verilog": lambda: verilog(), "powered": lambda: verilog(power=True),
            "spice": lambda: spice(instances())}[what]()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
