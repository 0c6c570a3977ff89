"""Run the sign-off stages in order, each as `make -j<nproc>` over every cell, and time them.
Writes build/timing.json (read by the test run's summary) and prints the table.
A stage that fails is recorded and the next ones still run: the tests say what failed."""
import json
import os
import resource
import subprocess
import sys
import time

from pilar.signoff.tools import BUILD, ROOT, require

STAGES = ("gds", "drc", "lvs", "pex", "lef", "lib", "views", "sim", "copycheck", "seu", "mutants", "compare", "logic",
          "kitcmp", "macro", "report", "block")


def table(timing):
    """Wall seconds and CPU seconds (every process the stage ran) per stage: CPU / cores is
    the least wall time the stage can take on fewer cores."""
    rows = [f"{'stage':<12}{'seconds':>9}{'cpu s':>9}  result"]
    rows += [f"{s:<12}{t['seconds']:>9.1f}{t.get('cpu', 0):>9.1f}  {'ok' if t['ok'] else 'FAILED'}"
             for s, t in timing.items()]
    rows.append(f"{'total':<12}{sum(t['seconds'] for t in timing.values()):>9.1f}"
                f"{sum(t.get('cpu', 0) for t in timing.values()):>9.1f}")
    return "\n".join(rows)


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    require()
    jobs = int(os.environ.get("JOBS") or len(os.sched_getaffinity(0)))    # as nproc counts
    timing = {}
    for stage in STAGES:
        t0, c0 = time.time(), children_cpu()
        p = subprocess.run(["make", "--no-print-directory", "-k", "-f", "flows/signoff.mk",
                            f"-j{jobs}", f"PY={sys.executable}", "LIB=build/gds/pilar.gds", stage],
                           cwd=ROOT)
        timing[stage] = {"seconds": round(time.time() - t0, 1), "cpu": round(children_cpu() - c0, 1),
                         "ok": p.returncode == 0}
    BUILD.mkdir(exist_ok=True)
    (BUILD / "timing.json").write_text(json.dumps({"jobs": jobs, "stages": timing}, indent=1))
    print(f"\nsign-off stages on {jobs} cores\n" + table(timing))


if __name__ == "__main__":
    main()
