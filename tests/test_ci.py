"""What CI costs and how it runs (issues 8, 13, 15, 20): the targets not met yet are rows of
unmet.toml, judged here from this run's stage timings (build/timing.json, written by
`make test` before pytest starts) and from the tree itself."""
import json
import re

from pilar.signoff import mutants, unmet
from pilar.signoff.tools import BUILD, ROOT

# A timing's "measured now" may differ from the row's by this much before the row is stale: the
# same lib stage took 2563 CPU s on 2 cores and 3019 on 8 (issue 15), so CPU time moves with
# the host and its load.
TIME_TOL = 0.25


def timing():
    path = BUILD / "timing.json"
    assert path.exists(), "no build/timing.json: run `make test` (the stages) first"
    return json.loads(path.read_text())


def two_core_seconds(t):
    """(seconds on 2 cores, proven): on a 2-core run the stages' wall time; on more cores the
    least a 2-core run can take, each stage group at least its wall time here (its longest
    job) and at least half its CPU time. Only a 2-core run can prove a target met."""
    groups = {}
    for name, s in t["stages"].items():
        key = tuple(sorted([name, *s.get("group", [])]))
        g = groups.setdefault(key, {"wall": 0.0, "cpu": 0.0})
        g["wall"] = max(g["wall"], s["seconds"])
        g["cpu"] += s.get("cpu", 0.0)
    if t["jobs"] <= 2:
        return t["wall"], True
    return round(sum(max(g["wall"], g["cpu"] / 2) for g in groups.values())), False


def test_ci_time_2core():
    """Issue 8: the whole run within 60 minutes on 2 cores; issue 15: within 45."""
    secs, proven = two_core_seconds(timing())
    how = "measured on 2 cores" if proven else "least possible on 2 cores, from this run's stages"
    for row, limit in (("ci-2core-60min", 3600), ("ci-2core-45min", 2700)):
        unmet.judge(row, met=proven and secs <= limit, measured=f"{secs} s ({how})",
                    value=secs, tol=TIME_TOL * secs)


def test_gds_stage():
    """Issue 15: the gds stage at most 120 s wall on 2 cores."""
    t = timing()
    s = t["stages"]["gds"]
    secs = s["seconds"] if t["jobs"] <= 2 else max(s["seconds"], s["cpu"] / 2)
    unmet.judge("gds-stage-120s", met=t["jobs"] <= 2 and secs <= 120, measured=f"{secs:.0f} s",
                value=round(secs), tol=TIME_TOL * secs)


def test_slowest_cell_build():
    """Issue 15: no cell takes more than 90 CPU s to build (build/gds/pilar.times.json)."""
    times = json.loads((BUILD / "gds" / "pilar.times.json").read_text())
    cell, secs = max(times.items(), key=lambda kv: kv[1])
    unmet.judge("slowest-cell-build", met=secs <= 90, measured=f"{cell} {secs:.0f} CPU s",
                value=round(secs), tol=TIME_TOL * secs)


def test_router_rounds():
    """Issue 15: no cell needs more than 150 negotiation rounds of the cell router."""
    rounds = [int(n) for p in (ROOT / "pilar" / "layout").glob("*.py")
              for n in re.findall(r"\bland_rounds=(\d+)", p.read_text())]
    most = max(rounds, default=0)
    unmet.judge("router-rounds", met=most <= 150, measured=f"{most} rounds", value=most, tol=0)


def test_lib_stage_cpu():
    """Issue 15: characterization of every cell at three corners within 1500 CPU s."""
    cpu = timing()["stages"]["lib"]["cpu"]
    unmet.judge("lib-stage-1500cpu", met=cpu <= 1500, measured=f"{cpu:.0f} CPU s",
                value=round(cpu), tol=TIME_TOL * cpu)


def test_no_timeouts_in_seconds():
    """Issue 13: limits by count, never by seconds: no `timeout=<seconds>` in the tree."""
    found = [f"{p.relative_to(ROOT)}:{n}" for d in ("pilar", "flows") for p in (ROOT / d).rglob("*")
             if p.suffix in (".py", ".tcl", ".mk") for n, line in enumerate(p.read_text().splitlines(), 1)
             if re.search(r"\btimeout\s*=\s*\d", line)]
    unmet.judge("timeouts-in-seconds", met=not found, measured=", ".join(found), count=len(found))


def test_mutant_seeds_fixed():
    """Issue 13: `make mutants` draws from seeds written in the repository, the same every run."""
    r = json.loads((BUILD / "mutants" / "mutants.json").read_text())
    fixed = getattr(mutants, "SEEDS", ())
    unmet.judge("mutant-seeds", met=bool(fixed) and r["seed"] in fixed,
                measured="a new random seed every run")


def test_ci_installs_itself():
    """Issue 13: .ci/run installs the Debian packages of the tools it runs from one list."""
    run = (ROOT / ".ci" / "run").read_text()
    lists = [p for p in ROOT.glob("*packages*") if p.is_file()]
    met = "apt-get install" in run and any(p.name in run for p in lists)
    unmet.judge("ci-self-install", met=met, measured="no package list; .ci/run installs the venv only")


def test_spec_file():
    """Issue 20: one spec (flows/spec.toml) that the SDC, derates, limits and corner-RC pairs of
    every flow and the Liberty headers are compared with."""
    unmet.judge("flow-spec", met=(ROOT / "flows" / "spec.toml").exists(), measured="not built")
