"""What CI costs and how it runs (issues 8, 13, 15, 20): the targets not met yet are rows of
unmet.toml, judged here from this run's stage timings (build/timing.json, written by
`make test` before pytest starts) and from the tree itself."""
import json
import os
import re
import subprocess
import sys
import time

from pilar.signoff import unmet
from pilar.signoff.tools import BUILD, ROOT, TOOLS

# A timing's "measured now" may differ from the row's by this factor either way before the row
# is stale: wall and CPU seconds move with the host and whatever else runs on it. Seen for the
# same lib stage on this machine: 1752, 2484 and 3019 CPU s (8 cores, other jobs beside it or
# not) and 2563 on 2 cores (issue 15); 1.72x from the least to the most.
TIME_FACTOR = 1.75


def timed(row, met, secs, measured):
    """judge() for a time figure: the row's value within TIME_FACTOR of this run's."""
    unmet.judge(row, met=met, measured=measured, value=max(secs, 1), factor=TIME_FACTOR)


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


def recorded_2core():
    """The committed record of a passing 2-core .ci/run (reports/ci_2core.json, written by
    `make record-2core` on a clean clone), or None."""
    path = ROOT / "reports" / "ci_2core.json"
    if not path.exists():
        return None
    rec = json.loads(path.read_text())
    assert rec["cores"] <= 2 and re.fullmatch(r"[0-9a-f]{40}", rec["commit"]), rec
    return rec


def test_ci_time_2core():
    """Issue 8: the whole run within 60 minutes on 2 cores; issue 15: within 45. A run on more
    cores proves nothing alone: the committed 2-core record does, while this run's stages could
    still fit (their least 2-core time within the limit too)."""
    secs, proven = two_core_seconds(timing())
    rec = recorded_2core()
    how = "measured on 2 cores" if proven else "least possible on 2 cores, from this run's stages"
    for row, limit in (("ci-2core-60min", 3600), ("ci-2core-45min", 2700)):
        met = secs <= limit and (proven or (rec is not None and rec["ci_wall_s"] <= limit))
        timed(row, met, secs, f"{secs} s ({how})")


def test_gds_stage():
    """Issue 15: the gds stage at most 120 s wall on 2 cores (this run's on 2 cores, else the
    committed 2-core record's, with this run's least 2-core time within the limit too)."""
    t = timing()
    s = t["stages"]["gds"]
    secs = s["seconds"] if t["jobs"] <= 2 else max(s["seconds"], s["cpu"] / 2)
    rec = recorded_2core()
    proven = t["jobs"] <= 2 or (rec is not None and rec["stages"]["gds"]["seconds"] <= 120)
    timed("gds-stage-120s", proven and secs <= 120, round(secs), f"{secs:.0f} s")


def test_slowest_cell_build():
    """Issue 15: no cell takes more than 90 CPU s to build (build/gds/pilar.times.json)."""
    cell, cost = max(build_costs().items(), key=lambda kv: kv[1]["cpu"])
    timed("slowest-cell-build", cost["cpu"] <= 90, round(cost["cpu"]), f"{cell} {cost['cpu']:.0f} CPU s")


def test_router_rounds():
    """Issue 15: no cell's build runs more than 150 negotiation rounds of the cell router (every
    seed it tried), as the build counted them; the matrix cells did route."""
    costs = build_costs()
    assert costs["pilar__dnul_1"]["rounds"] > 0 and costs["pilar__cmp4_1"]["rounds"] > 0
    cell, cost = max(costs.items(), key=lambda kv: kv[1]["rounds"])
    unmet.judge("router-rounds", met=cost["rounds"] <= 150, measured=f"{cell} {cost['rounds']} rounds",
                value=cost["rounds"], tol=0)


def build_costs():
    """{cell: {"cpu": build CPU s, "rounds": router rounds}} of the last `make gds`."""
    return json.loads((BUILD / "gds" / "pilar.times.json").read_text())


def test_lib_stage_cpu():
    """Issue 15: characterization of every cell at three corners within 1500 CPU s."""
    cpu = timing()["stages"]["lib"]["cpu"]
    timed("lib-stage-1500cpu", cpu <= 1500, round(cpu), f"{cpu:.0f} CPU s")


def test_no_timeouts_in_seconds():
    """Issue 13: limits by count, never by seconds: no `timeout=<seconds>` in the tree."""
    found = [f"{p.relative_to(ROOT)}:{n}" for d in ("pilar", "flows") for p in (ROOT / d).rglob("*")
             if p.suffix in (".py", ".tcl", ".mk") for n, line in enumerate(p.read_text().splitlines(), 1)
             if re.search(r"\btimeout\s*=\s*\d", line)]
    assert not found, found


def test_ci_installs_itself():
    """Issue 13: .ci/run installs the Debian package of every command in .ci/packages that is
    not on PATH (apt-get update once, then install), before `make test` (whose `make tools`
    names what no package brings: magic, netgen, openroad, sta, the kit)."""
    run = (ROOT / ".ci" / "run").read_text()
    assert "done < .ci/packages" in run and "apt-get update" in run and "apt-get install -y" in run
    assert run.index("apt-get install") < run.index("\nmake test")
    pkgs = dict(l.split() for l in (ROOT / ".ci" / "packages").read_text().splitlines()
                if l.strip() and not l.startswith("#"))
    for cmd in ("make", "git", "python3", "python3-venv", "iverilog", "vvp", "ngspice", "yosys", "klayout"):
        assert cmd in pkgs, f"{cmd} has no Debian package in .ci/packages"
    for tool in TOOLS:
        assert tool in pkgs or tool in NO_PACKAGE, f"{tool}: neither in .ci/packages nor named as without one"


NO_PACKAGE = ("magic", "netgen", "openroad", "sta")    # named by `make tools` when absent


def test_missing_kit_is_named(tmp_path):
    """`make tools` names an absent kit, as it names absent tools (test_checks_fail has those)."""
    p = subprocess.run(["make", "--no-print-directory", "tools"], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "PDK_ROOT": str(tmp_path / "nowhere")})
    assert p.returncode != 0 and f"{tmp_path / 'nowhere'}/sky130A/libs.tech" in p.stderr, p.stderr


def test_wrong_kit_is_refused(lib, tmp_path):
    """A kit variant other than sky130A, given to make or to a flow, is refused naming it (the
    made-up name nokit), and no result is written."""
    p = subprocess.run(["make", "--no-print-directory", "PDK=nokit", "tools"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "PDK=nokit" in p.stderr, p.stderr
    out = tmp_path / "drc.json"
    p = subprocess.run([sys.executable, "-m", "pilar.signoff.drc", str(lib), "pilar__inv_1", str(out)],
                       cwd=ROOT, env={**os.environ, "PDK": "nokit"}, capture_output=True, text=True)
    assert p.returncode != 0 and "PDK=nokit" in p.stderr and not out.exists(), p.stderr


def test_one_ngspice_thread():
    """Every deck under build/ ran beside a .spiceinit that sets one thread (ngspice reads the
    .spiceinit of its working folder; it ignores OMP_NUM_THREADS)."""
    decks = list(BUILD.rglob("*.cir"))
    assert len(decks) > 50, "too few ngspice decks under build/: did `make test` run?"
    bad = [str(p.relative_to(BUILD)) for p in decks if not (p.parent / ".spiceinit").exists()
           or "set num_threads=1" not in (p.parent / ".spiceinit").read_text().splitlines()]
    assert not bad, bad


def test_run_folders_are_disjoint():
    """Two cells' sim and retention jobs run at once (make -j4, results in a folder of this
    test): every file they write lies in the run folder of exactly one of them, and no two of
    those folders share a path."""
    cells = ("pilar__ce2_1", "pilar__cec_1")
    jobs = {(verb, c): BUILD / verb / c for verb in ("sim", "retention") for c in cells}
    for a in jobs.values():
        for b in jobs.values():
            assert a == b or not (a in b.parents or b in a.parents)
    out = BUILD / "check_folders"
    targets = [f"{out.relative_to(ROOT)}/{c}/{v}.json" for v, c in jobs]
    for c in cells:     # each job reads its cell's extracted netlist from the result folder
        (out / c).mkdir(parents=True, exist_ok=True)
        (out / c / "pex.spice").write_bytes((BUILD / "signoff" / c / "pex.spice").read_bytes())
    for t in targets:
        (ROOT / t).unlink(missing_ok=True)
    t0 = time.time()
    time.sleep(1.1)     # file times have 1 s resolution on some file systems
    p = subprocess.run(["make", "--no-print-directory", "-j4", "-f", "flows/signoff.mk", f"PY={sys.executable}",
                        "LIB=build/gds/pilar.gds", f"S={out.relative_to(ROOT)}", *targets], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    written = [f for f in BUILD.rglob("*") if f.is_file() and f.stat().st_mtime >= t0
               and out not in f.parents and (BUILD / "models") not in f.parents]
    assert written
    stray = [str(f) for f in written if sum(d in f.parents for d in jobs.values()) != 1]
    assert not stray, f"written outside the jobs' own run folders: {stray[:10]}"
    for job, d in jobs.items():
        assert any(d in f.parents for f in written), f"{job} wrote nothing in {d}"


def test_fixtures_committed():
    """Every file under tests/ is in git (none hidden by .gitignore), and .gitignore hides the
    flows' bulky outputs."""
    ignore = (ROOT / ".gitignore").read_text().split()
    for pat in ("*.spef", "*.def", "*.log"):
        assert pat in ignore, f".gitignore does not hide {pat}"
    p = subprocess.run(["git", "status", "--porcelain", "--ignored", "--untracked-files=all", "tests"],
                       cwd=ROOT, capture_output=True, text=True, check=True)
    loose = [l for l in p.stdout.splitlines() if l[:2] in ("??", "!!")
             and "__pycache__" not in l and ".pytest_cache" not in l]
    assert not loose, f"files under tests/ not committed: {loose}"


def test_spec_file():
    """Issue 20: one spec (flows/spec.toml) that the SDC, derates, limits and corner-RC pairs of
    every flow and the Liberty headers are compared with."""
    unmet.judge("flow-spec", met=(ROOT / "flows" / "spec.toml").exists(), measured="not built")
