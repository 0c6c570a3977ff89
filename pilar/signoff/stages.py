"""Run the sign-off stages in order, each as `make -j<nproc>` over every cell, and time them.
Writes build/timing.json (read by the test run's summary) and prints the table.
A stage that fails is recorded and the next ones still run: the tests say what failed."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from pilar.signoff.tools import BUILD, ROOT, require

# A tuple is a group of stages that run at once: each of these is one or a few long processes
# (the kit comparison benches, the block flow, the macro), which alone would leave cores idle.
# The group's make starts its stages in this order as job slots free up, each stage's own jobs
# one at a time when slots are short: on 2 cores two stages run side by side, so the costliest
# go first (CPU s of each, measured side by side on a busy machine, issue 15: macro 1580 with
# its route, mutants 700, kitcmp 525, block 490, logic 355, compare 175). With nproc >= 6 every
# stage starts at once.
STAGES = ("gds", "drc", "lvs", "pex", "lef", "lib", "views", "sim", "copycheck", "seu",
          ("macro", "mutants", "kitcmp", "block", "logic", "compare"), "report")


def table(timing, wall=None):
    """Wall seconds and CPU seconds (every process the stage ran) per stage: CPU / cores is
    the least wall time the stage can take on fewer cores. Stages of one group overlap, so the
    total wall time is given apart."""
    rows = [f"{'stage':<12}{'seconds':>9}{'cpu s':>9}  result"]
    rows += [f"{s:<12}{t['seconds']:>9.1f}{t.get('cpu', 0):>9.1f}  {'ok' if t['ok'] else 'FAILED'}"
             + (f"  (at once with {', '.join(t['group'])})" if t.get("group") else "")
             for s, t in timing.items()]
    rows.append(f"{'total':<12}{wall if wall is not None else sum(t['seconds'] for t in timing.values()):>9.1f}"
                f"{sum(t.get('cpu', 0) for t in timing.values()):>9.1f}  (wall time of the whole run)")
    return "\n".join(rows)


def per_cell():
    """Per-cell cost of the three costly stages, from their results: gds (build CPU s, from
    build/gds/pilar.times.json), lib and seu (wall s of each corner's run, one process each,
    ngspice single-threaded). Rows: cell, gds, lib tt/ss/ff, seu tt/ss/ff (+ the 1 ms hold)."""
    from pilar.cells import CELLS
    from pilar.signoff.tools import CORNERS
    gds = BUILD / "gds" / "pilar.times.json"
    gds = json.loads(gds.read_text()) if gds.exists() else {}

    def secs(cell, name):
        path = BUILD / "signoff" / cell / f"{name}.json"
        return json.loads(path.read_text()).get("seconds") if path.exists() else None

    head = ["cell", "gds cpu"] + [f"lib {k}" for k in CORNERS] + [f"seu {k}" for k in CORNERS] + ["hold ss"]
    rows = []
    for c in CELLS:
        vals = [gds.get(c.name, {}).get("cpu")] + [secs(c.name, f"char_{k}") for k in CORNERS] \
            + [secs(c.name, f"seu_{k}") for k in CORNERS] + [secs(c.name, "hold_ss")]
        rows.append([c.name] + ["-" if v is None else f"{v:.1f}" for v in vals])
    total = ["total"] + [f"{sum(float(r[i]) for r in rows if r[i] != '-'):.1f}" for i in range(1, len(head))]
    w = [max(len(x[i]) for x in [head, *rows, total]) for i in range(len(head))]
    fmt = lambda r: r[0].ljust(w[0]) + "".join(v.rjust(w[i] + 2) for i, v in enumerate(r[1:], 1))
    return "\n".join([fmt(head)] + [fmt(r) for r in rows] + [fmt(total)])


RECORD_2CORE = ROOT / "reports" / "ci_2core.json"


def record_2core(clone):
    """reports/ci_2core.json from the last .ci/run in `clone` (a clean clone of a commit:
    build/ci_run.json, its whole wall time, cores, make test's exit; build/timing.json, its
    stages) with that commit: the proof of the 2-core targets that a run on more cores cannot
    give (tests/test_ci.py). Refused unless the run had at most 2 cores and passed, and the
    clone's tracked files are its commit's (reports/, which the run rewrites, aside)."""
    clone = Path(clone).resolve()
    ci = json.loads((clone / "build" / "ci_run.json").read_text())
    t = json.loads((clone / "build" / "timing.json").read_text())
    git = lambda *a: subprocess.run(["git", *a], cwd=clone, capture_output=True, text=True,
                                    check=True).stdout.strip()
    if ci["cores"] > 2 or t["jobs"] > 2 or ci["make_test_exit"] != 0:
        raise SystemExit(f"record-2core: the last .ci/run in {clone} had {ci['cores']} cores and "
                         f"exit {ci['make_test_exit']}: only a passing run on 2 cores is a record")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"):
        raise SystemExit(f"record-2core: {clone} has changes of its own: record a clean clone's run")
    rec = {"commit": git("rev-parse", "HEAD"), "cores": ci["cores"], "ci_wall_s": ci["ci_wall_s"],
           "stages_wall_s": t["wall"],
           "stages": {s: {"seconds": v["seconds"], "cpu": v.get("cpu", 0)} for s, v in t["stages"].items()}}
    RECORD_2CORE.write_text(json.dumps(rec, indent=1) + "\n")
    print(f"wrote {RECORD_2CORE.relative_to(ROOT)}: {rec['ci_wall_s']} s on {rec['cores']} cores at {rec['commit'][:10]}")


def make_stage(stage, jobs=None):
    """One stage's make; `jobs` None: under a parent make's job server (a group). Writes
    build/timing/<stage>.json: wall seconds, CPU seconds (the make's own rusage, which includes
    every process it waited for), ok."""
    t0 = time.time()
    cmd = ["make", "--no-print-directory", "-k", "-f", "flows/signoff.mk",
           f"PY={sys.executable}", "LIB=build/gds/pilar.gds", stage] + ([f"-j{jobs}"] if jobs else [])
    p = subprocess.Popen(cmd, cwd=ROOT)
    _, status, ru = os.wait4(p.pid, 0)
    res = {"seconds": round(time.time() - t0, 1), "cpu": round(ru.ru_utime + ru.ru_stime, 1),
           "ok": os.waitstatus_to_exitcode(status) == 0}
    (BUILD / "timing").mkdir(parents=True, exist_ok=True)
    (BUILD / "timing" / f"{stage}.json").write_text(json.dumps(res))
    return res


def run_group(stages, jobs):
    """{stage: {seconds, cpu, ok}}. A group's stages are the goals of one make whose job server
    (jobs slots) their own makes share, so they overlap without running more than `jobs`
    processes at once (each stage's make on its own: up to jobs x stages, which timed out
    ngspice runs)."""
    if len(stages) == 1:
        return {stages[0]: make_stage(stages[0], jobs)}
    for s in stages:
        (BUILD / "timing" / f"{s}.json").unlink(missing_ok=True)
    rules = [".PHONY: all " + " ".join(stages), "all: " + " ".join(stages)]
    rules += [f"{s}:\n\t+@{sys.executable} -m pilar.signoff.stages one {s}" for s in stages]
    BUILD.mkdir(exist_ok=True)
    mk = BUILD / "stage_group.mk"
    mk.write_text("\n".join(rules) + "\n")
    subprocess.run(["make", "--no-print-directory", "-k", f"-j{jobs}", "-f", str(mk)], cwd=ROOT)
    out = {}
    for s in stages:
        f = BUILD / "timing" / f"{s}.json"
        out[s] = json.loads(f.read_text()) if f.exists() else {"seconds": 0.0, "cpu": 0.0, "ok": False}
        out[s]["group"] = [x for x in stages if x != s]
    return out


def main():
    if sys.argv[1:2] == ["one"]:             # a stage of a group (run_group)
        sys.exit(0 if make_stage(sys.argv[2])["ok"] else 1)
    if sys.argv[1:] == ["table"]:           # print the last run's table (build/timing.json)
        t = json.loads((BUILD / "timing.json").read_text())
        print(f"sign-off stages on {t['jobs']} cores\n" + table(t["stages"], t.get("wall")))
        return
    if sys.argv[1:2] == ["record"] and len(sys.argv) == 3:     # `make record-2core CLONE=...`
        record_2core(sys.argv[2])
        return
    if sys.argv[1:] == ["bench"]:           # `make bench-ci`: the stages, then per cell
        t = json.loads((BUILD / "timing.json").read_text())
        print(f"sign-off stages on {t['jobs']} cores\n" + table(t["stages"], t.get("wall")))
        print(f"\nper cell (gds: build CPU s; lib, seu: wall s per corner run)\n{per_cell()}")
        return
    require()
    jobs = int(os.environ.get("JOBS") or len(os.sched_getaffinity(0)))    # as nproc counts
    timing, t0 = {}, time.time()
    for stage in STAGES:
        timing.update(run_group(stage if isinstance(stage, tuple) else (stage,), jobs))
    wall = round(time.time() - t0, 1)
    BUILD.mkdir(exist_ok=True)
    (BUILD / "timing.json").write_text(json.dumps({"jobs": jobs, "stages": timing, "wall": wall}, indent=1))
    print(f"\nsign-off stages on {jobs} cores\n" + table(timing, wall))


if __name__ == "__main__":
    main()
