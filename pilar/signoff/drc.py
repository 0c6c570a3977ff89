"""DRC of a cell where it is used: between two taps and in an abutment array, with Magic's
drc(full) and the kit's KLayout deck (feol, beol, offgrid), both from $PDK_ROOT.

  python -m pilar.signoff.drc LIB.gds CELL OUT.json
"""
import re
import sys
import time
from pathlib import Path

from pilar.build import placements
from pilar.signoff.tools import BUILD, pdk, run, magic, write_json

KLAYOUT_SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


def magic_drc(gds, top, workdir):
    """Magic drc(full) error count and the count per rule. flows/magic_drc.tcl refuses (and this
    raises) when the cell is not in the GDS, has no shapes, or the style is not drc(full)."""
    report = Path(workdir) / f"magic_{top}.txt"
    report.unlink(missing_ok=True)
    magic("magic_drc.tcl", workdir, f"magic_{top}.log", GDS=Path(gds).resolve(), TOP=top,
          REPORT=report.name)
    text = report.read_text()
    head = text.splitlines()[0] if text else ""
    if not head.startswith(f"style drc(full) cell {top} box "):
        raise RuntimeError(f"Magic DRC report {report} does not say drc(full) on {top}: {head!r}")
    rules = {}
    for line in text.splitlines()[1:]:
        m = re.match(r"(\d+) (.*)", line)
        if m:
            rules[m.group(2)] = int(m.group(1))
    total = int(text.split("\ntotal ")[-1])
    if total != sum(rules.values()):
        raise RuntimeError(f"Magic DRC report {report}: total {total} is not the sum of its rules")
    return total, rules


def klayout_drc(gds, top, workdir):
    """KLayout deck error count, and which of the switched-on sections the log shows ran."""
    workdir = Path(workdir)
    lyrdb = workdir / f"klayout_{top}.lyrdb"
    lyrdb.unlink(missing_ok=True)
    log = f"klayout_{top}.log"
    run(["klayout", "-b", "-r", str(pdk() / "libs.tech/klayout/drc/sky130A_mr.drc"),
         "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
         "-rd", f"report={lyrdb.name}", "-rd", "feol=true", "-rd", "beol=true",
         "-rd", "offgrid=true"], workdir, log)
    if not lyrdb.exists():
        raise RuntimeError(f"KLayout wrote no report for {top} (see {workdir / log})")
    text = (workdir / log).read_text(errors="replace")
    ran = [s for s in KLAYOUT_SECTIONS if s in text]
    rules = {}
    for cat in re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", lyrdb.read_text(), re.S):
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), rules, ran


def check(gds, top, workdir):
    t0 = time.time()
    m, mrules = magic_drc(gds, top, workdir)
    k, krules, ran = klayout_drc(gds, top, workdir)
    return {"layout": top, "magic": m, "magic_rules": mrules, "klayout": k,
            "klayout_rules": krules, "klayout_sections": ran,
            "pass": m == 0 and k == 0 and len(ran) == len(KLAYOUT_SECTIONS),
            "seconds": round(time.time() - t0, 1)}


def main(lib, cell, out):
    workdir = BUILD / "drc" / cell
    placements(lib, cell, workdir)
    results = [check(workdir / f"{kind}.gds", f"{kind}__{cell}", workdir)
               for kind in ("tapped", "array")]
    write_json(out, {"cell": cell, "layouts": results, "pass": all(r["pass"] for r in results),
                     "magic": sum(r["magic"] for r in results),
                     "klayout": sum(r["klayout"] for r in results),
                     "seconds": round(sum(r["seconds"] for r in results), 1)})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
