"""lib/pilar__<corner>.lib: NLDM Liberty of every cell at one corner, written from the
characterization results of pilar/views/char.py (build/signoff/<cell>/char_<corner>.json).

State cells, as found from their Verilog model:
  D latches: a Liberty `latch` group (enable = the clock, data_in = D); D -> Q combinational,
    clock -> Q edge arcs, setup/hold against the closing edge, minimum pulse width.
  C-elements: a `statetable` (one row per input vector: H, L, or N = hold) and the output's
    `state_function`; arcs combinational from each input. A latch group (enable = the forcing
    states, data_in = the setting ones) says the same, but OpenSTA 3.1 warns on every arc of
    such a cell ("no latch enable found"); it reads the statetable without a warning, and
    yosys reads both (it maps only combinational cells with abc).

  python -m pilar.views.liberty CORNER OUT.lib CHAR.json...
"""
import itertools
import json
import sys
from pathlib import Path

from pilar import cells as C
from pilar.views import write_atomic
from pilar.views.char import CON_SLEWS, CORNERS, LOADS, SLEW_HI, SLEW_LO, SLEWS

CON_T = f"constraint_{len(CON_SLEWS)}x{len(CON_SLEWS)}"
PG = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def nums(v):
    return ", ".join(f"{x:.6g}" for x in v)


def table(name, template, rows, ind="        "):
    body = f",\\\n{ind}    ".join(f'"{nums(r)}"' for r in rows)
    return [f"{ind}{name} (\"{template}\") {{", f"{ind}  values ({body});", f"{ind}}}"]


def sop(inputs, combos):
    """A sum of products over `inputs` for the given input vectors (Liberty syntax)."""
    if not combos:
        return "0"
    terms = ["(" + "&".join(p if v else f"!{p}" for p, v in zip(inputs, combo)) + ")" for combo in combos]
    return " | ".join(terms)


def sense(arcs):
    same = {a["in_edge"] == a["out_edge"] for a in arcs}
    return "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"


def cell_lines(c, r):
    L = [f'  cell ("{c.name}") {{', f"    area : {c.area:.6g};",
         f"    cell_leakage_power : {r['leakage']:.6g};"]
    if c.kind in ("tap", "fill", "decap"):
        L.append("    dont_use : true;")      # physical only: not for synthesis
    for s in r.get("leakage_states", []):
        when = "&".join(p if v else f"!{p}" for p, v in s["when"].items())
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {s['value']:.6g};", "    }"]
    for p in c.power:
        L += [f'    pg_pin ("{p}") {{', f'      pg_type : "{PG[p]}";', f'      voltage_name : "{p}";', "    }"]
    model = r.get("model")
    if model and model[0] == "latch":       # a C-element: statetable, next state per input row
        rows = []
        for combo in itertools.product((0, 1), repeat=len(c.inputs)):
            nxt = "H" if list(combo) in model[1] else "L" if list(combo) in model[2] else "N"
            rows.append(" ".join("H" if v else "L" for v in combo) + f" : - : {nxt}")
        body = ", \\\n               ".join(rows)
        L += [f'    statetable ("{" ".join(c.inputs)}", "IQ") {{', f'      table : "{body}";', "    }"]
    elif model and model[0] == "dlatch":
        _, clk, en, d = model
        L += ['    latch ("IQ", "IQN") {', f'      enable : "{clk if en else "!" + clk}";',
              f'      data_in : "{d}";', "    }"]
    related = ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    for p in c.inputs:
        cap = r["pin_cap"].get(p, 0.0)
        L += [f'    pin ("{p}") {{', '      direction : "input";', f"      capacitance : {cap:.6g};", *related]
        if model and model[0] == "dlatch" and p == model[1]:
            L += ["      clock : true;",
                  f"      min_pulse_width_{'high' if model[2] else 'low'} : {pulse_width(r):.6g};"]
        if model and model[0] == "dlatch" and p == model[3]:
            L += constraint_lines(r, model)
        L.append("    }")
    for o in c.outputs:
        L += [f'    pin ("{o}") {{', '      direction : "output";']
        if c.kind == "tie" or c.kind == "logic":
            L.append(f'      function : "{c.function[o]}";')
        elif model[0] == "latch":
            L.append('      state_function : "IQ";')
        else:
            L.append('      function : "IQ";')
        L += [*related]
        arcs = [a for a in r.get("arcs", []) if a["output"] == o]
        if arcs:
            L.append(f"      max_capacitance : {LOADS[-1]:.6g};")
        for pin in c.inputs:
            mine = [a for a in arcs if a["pin"] == pin]
            if not mine:
                continue
            edge = model and model[0] == "dlatch" and pin == model[1]
            ttype = ("rising_edge" if model[2] else "falling_edge") if edge else "combinational"
            L += ["      timing () {", f'        related_pin : "{pin}";',
                  f'        timing_sense : "{"non_unate" if edge else sense(mine)}";',
                  f'        timing_type : "{ttype}";']
            for oedge, pre in ((1, "rise"), (0, "fall")):
                a = next((a for a in mine if a["out_edge"] == oedge), None)
                if a:
                    L += table(f"cell_{pre}", "delay_7x7", a["delay"])
                    L += table(f"{pre}_transition", "delay_7x7", a["transition"])
            L.append("      }")
            L += ["      internal_power () {", f'        related_pin : "{pin}";']
            for oedge, pre in ((1, "rise"), (0, "fall")):
                a = next((a for a in mine if a["out_edge"] == oedge), None)
                if a:
                    L += table(f"{pre}_power", "power_7x7", a["energy"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def pulse_width(r):
    return max(v for k, v in r["constraints"].items() if k.startswith("pulse|"))


def constraint_lines(r, model):
    L = []
    closing = "falling" if model[2] else "rising"
    for kind in ("setup", "hold"):
        L += ["      timing () {", f'        related_pin : "{model[1]}";',
              f'        timing_type : "{kind}_{closing}";']
        for e, pre in ((1, "rise"), (0, "fall")):
            rows = [[r["constraints"][f"{kind}|{gi}|{di}|{e}"] for di in CON_SLEWS] for gi in CON_SLEWS]
            L += table(f"{pre}_constraint", CON_T, rows)
        L.append("      }")
    return L


def liberty_text(corner, results):
    model, vdd, temp, name = CORNERS[corner]
    by = {r["cell"]: r for r in results}
    missing = [c.name for c in C.CELLS if c.name not in by]
    if missing:
        raise ValueError(f"{corner}: no characterization of {', '.join(missing)}")
    wrong = [r["cell"] for r in results if r["corner"] != corner]
    if wrong:
        raise ValueError(f"results of {', '.join(wrong)} are not for corner {corner}")
    cs = [SLEWS[i] for i in CON_SLEWS]
    L = [f'library ("{name}") {{',
         f'  comment : "PILAR, characterized on Magic-extracted netlists with the kit models ({model}, '
         f'{vdd} V, {temp} C) by pilar/views/char.py; do not edit";',
         '  delay_model : "table_lookup";', "  technology (cmos);",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
         f'  voltage_map ("VPWR", {vdd});', '  voltage_map ("VGND", 0);',
         f'  voltage_map ("VPB", {vdd});', '  voltage_map ("VNB", 0);',
         f'  operating_conditions ("{corner}") {{', "    process : 1;",
         f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
         f'  default_operating_conditions : "{corner}";',
         *(f"  {k}_threshold_pct_{e} : 50;" for k in ("input", "output") for e in ("rise", "fall")),
         *(f"  slew_{b}_threshold_pct_{e} : {v};" for b, v in (("lower", round(SLEW_LO * 100)),
                                                              ("upper", round(SLEW_HI * 100)))
           for e in ("rise", "fall")),
         "  slew_derate_from_library : 1;",
         f"  default_max_transition : {SLEWS[-1]};", "  default_fanout_load : 1;",
         "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
         '  lu_table_template ("delay_7x7") {', "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{nums(SLEWS)}");',
         f'    index_2 ("{nums(LOADS)}");', "  }",
         '  power_lut_template ("power_7x7") {', "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{nums(SLEWS)}");',
         f'    index_2 ("{nums(LOADS)}");', "  }",
         f'  lu_table_template ("{CON_T}") {{', "    variable_1 : related_pin_transition;",
         "    variable_2 : constrained_pin_transition;", f'    index_1 ("{nums(cs)}");',
         f'    index_2 ("{nums(cs)}");', "  }"]
    for c in C.CELLS:
        L += cell_lines(c, by[c.name])
    L.append("}")
    return "\n".join(L) + "\n"


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    corner, out, paths = argv[0], argv[1], argv[2:]
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner '{corner}'; corners are {', '.join(CORNERS)}")
    results = []
    for p in paths:
        try:
            results.append(json.loads(Path(p).read_text()))
        except (OSError, ValueError) as e:
            raise SystemExit(f"cannot read characterization {p}: {e}") from None
    write_atomic(out, liberty_text(corner, results))


if __name__ == "__main__":
    main(sys.argv[1:])
