"""Run the sign-off stages in order, each as `make -j<nproc>` over every cell, and time them.
Writes build/timing.json (read by the test run's summary) and prints the table.
A stage that fails is recorded and the next ones still run: the tests say what failed."""
import json
import os
import subprocess
import sys
import time

from pilar.signoff.tools import BUILD, ROOT, require

# A tuple is a group of stages that run at once: each of these is one or a few long processes
# (the kit comparison benches, the block flow, the macro), which alone would leave cores idle.
STAGES = ("gds", "drc", "lvs", "pex", "lef", "lib", "views", "sim", "copycheck", "seu",
          ("mutants", "compare", "logic", "kitcmp", "macro", "block"), "report")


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


def run_group(stages, jobs):
    """Start each stage's make at once; {stage: {seconds, cpu, ok}} (CPU from each make's own
    rusage, which includes every process it waited for)."""
    t0, procs, out = time.time(), {}, {}
    for stage in stages:
        p = subprocess.Popen(["make", "--no-print-directory", "-k", "-f", "flows/signoff.mk",
                              f"-j{jobs}", f"PY={sys.executable}", "LIB=build/gds/pilar.gds", stage],
                             cwd=ROOT)
        procs[p.pid] = stage
    while procs:
        pid, status, ru = os.wait4(-1, 0)
        stage = procs.pop(pid, None)
        if stage is None:
            continue
        out[stage] = {"seconds": round(time.time() - t0, 1), "cpu": round(ru.ru_utime + ru.ru_stime, 1),
                      "ok": os.waitstatus_to_exitcode(status) == 0}
        if len(stages) > 1:
            out[stage]["group"] = [s for s in stages if s != stage]
    return {s: out[s] for s in stages}


def main():
    if sys.argv[1:] == ["table"]:           # print the last run's table (build/timing.json)
        t = json.loads((BUILD / "timing.json").read_text())
        print(f"sign-off stages on {t['jobs']} cores\n" + table(t["stages"], t.get("wall")))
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
