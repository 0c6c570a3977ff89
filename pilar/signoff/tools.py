"""Where the tools and the kit are, and how each is run (one place for every flow)."""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOWS = ROOT / "flows"
BUILD = ROOT / "build"
TOOLS = ("magic", "netgen", "klayout", "ngspice", "iverilog", "vvp", "openroad", "sta", "yosys")


KIT = "sky130A"          # the one process PILAR is drawn on


def kit_name():
    """The kit variant asked for (PDK in the environment, as the kit's own flows take it); PILAR
    refuses any other than KIT, naming it."""
    name = os.environ.get("PDK") or KIT
    if name != KIT:
        raise SystemExit(f"PDK={name}: PILAR is drawn on {KIT} only "
                         f"(its rules, layers and cells are {KIT}'s); unset PDK or set PDK={KIT}")
    return name


def pdk():
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / kit_name()


def run_folder(*parts):
    """The scratch folder of one worker, build/<verb>/<cell or case>/...: every job that can run
    beside another gets a folder of its own (no two parallel jobs write into one)."""
    path = BUILD.joinpath(*map(str, parts))
    path.mkdir(parents=True, exist_ok=True)
    return path


def missing():
    """Names of absent tools and kit files, empty when all are there."""
    kit_name()
    out = [t for t in TOOLS if shutil.which(t) is None]
    if not os.environ.get("PDK_ROOT"):
        out.append("PDK_ROOT (environment variable)")
    else:
        for rel in ("libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
                    "libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/combined/sky130.lib.spice",
                    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"):
            if not (pdk() / rel).exists():
                out.append(f"{pdk() / rel} ($PDK_ROOT/{KIT}/{rel})")
    return out


def require():
    gone = missing()
    if gone:
        sys.exit("PILAR cannot run: missing " + ", ".join(gone))


# Process corners as the kit names them: corner -> (model section of sky130.lib.spice, VDD, temp C).
# Every bench takes its corners from here (sim, compare, logic: tt and ss; seu and char: all three).
CORNERS = {"tt": ("tt", 1.80, 25), "ss": ("ss", 1.60, 100), "ff": ("ff", 1.95, -40)}
LIBERTY_NAMES = {"tt": "pilar__tt_025C_1v80", "ss": "pilar__ss_100C_1v60", "ff": "pilar__ff_n40C_1v95"}


# The 1.8 V devices our cells and the kit's hd cells are extracted to: the model file the benches
# include holds only these (and the corner's special_ fets) (ngspice reads the whole combined library in 5-10 s per process, this
# in under 0.1 s; a deck with another device fails on an unknown subcircuit).
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
        "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")


def models(section):
    """`.include` line of build/models/<section>.spice: the kit's combined `.lib <section>` cut
    to FETS, written at run time from $PDK_ROOT (parameters, global values and those subckts,
    unchanged)."""
    out = BUILD / "models" / f"{section}.spice"
    if not out.exists():
        comb = pdk() / "libs.tech/combined"
        lib = (comb / "sky130.lib.spice").read_text()
        m = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", lib, re.M | re.S)
        if not m:
            raise ValueError(f"no section '{section}' in {comb / 'sky130.lib.spice'}")
        body = m.group(1)
        params = [l for l in body.splitlines() if l.startswith(".param")]
        files = re.findall(r"^\.include (continuous/parameters_\S+)", body, re.M)
        files.append("continuous/models_global.spice")
        fets, keep = [], False
        for l in (comb / "continuous/models_fet.spice").read_text().splitlines():
            h = re.match(r"^\.subckt\s+(\S+)", l, re.I)
            if h:
                keep = h.group(1) in FETS
            if keep:
                fets.append(l)
            if l.lower().startswith(".ends"):
                keep = False
        found = {re.match(r"^\.subckt\s+(\S+)", l, re.I).group(1) for l in fets if l.lower().startswith(".subckt")}
        if found != set(FETS):
            raise ValueError(f"{comb}/continuous/models_fet.spice lacks {sorted(set(FETS) - found)}")
        # the special_nfet_01v8 / special_pfet_01v8_hvt models of the corner file (the kit's
        # latch cells, dlxtp among them, are extracted with them), included where they lie
        corner = comb / "corners" / f"{section}.spice"
        special = [f'.include "{(corner.parent / f).resolve()}"' for f in
                   re.findall(r'^\.include "([^"]*special_[^"]*)"', corner.read_text(), re.M)]
        if not special:
            raise ValueError(f"{corner} names no special_ fet models")
        text = "\n".join([f"* sky130 '{section}' models cut to {', '.join(FETS)} and the special fets, "
                          f"from {comb}", *params] + [(comb / f).read_text() for f in files] + fets
                         + special) + "\n"
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f"{out.name}.{os.getpid()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, out)            # parallel jobs may write it at once: each whole
    return f".include {out}"


def models_for(section, netlist):
    """`.include` line of the corner's model file (models()) keeping only the bins that a device
    of `netlist` can select (its W and L inside the bin's wmin..wmax, lmin..lmax; every model
    without those bounds is kept). ngspice copies every bin of a fet's subcircuit for each
    instance and walks them all at every time point: cmp4_1's 7-copy characterization deck at
    tt took 100 CPU s on the 7 models its sizes can select against 146 s on all 226, every
    measurement the same to its last printed digit. A bin cut wrongly stops ngspice ("could
    not find a valid modelname"); it cannot change a number. A netlist without devices (tap,
    fill) gets no bins."""
    full = Path(models(section).split(" ", 1)[1])
    text = full.read_text()
    scale = re.search(r"^\.option scale=([0-9.]+)u$", text, re.M)
    if not scale:
        raise ValueError(f"{full}: no '.option scale=...u' line")
    scale = float(scale.group(1)) * 1e-6
    sizes = set()
    for line in Path(netlist).read_text().splitlines():
        if line[:1] in "Xx" and "sky130_fd_pr__" in line:
            val = dict(re.findall(r"\b(w|l|nf)=([0-9.eE+-]+)", line))
            sizes.add((float(val["w"]) / float(val.get("nf", 1)) * scale, float(val["l"]) * scale))
    tag = hashlib.sha1(repr(sorted(sizes)).encode()).hexdigest()[:12]
    out = BUILD / "models" / f"{section}_bins_{tag}.spice"
    if out.exists():
        return f".include {out}"
    inside = lambda v, lo, hi: lo * (1 - 1e-6) <= v <= hi * (1 + 1e-6)
    kept, block = [], []

    def close():
        bounds = {}
        for k in ("lmin", "lmax", "wmin", "wmax"):
            m = re.search(rf"\b{k}\s*=\s*([-+0-9.eE]+)(?=\s|$)", " ".join(block), re.I)
            bounds[k] = float(m.group(1)) if m else None
        if None in bounds.values() or any(inside(w, bounds["wmin"], bounds["wmax"]) and
                                          inside(l, bounds["lmin"], bounds["lmax"]) for w, l in sizes):
            kept.extend(block)
        block.clear()
    for line in text.splitlines():
        if block and line.startswith("+"):
            block.append(line)
            continue
        if block:
            close()
        (block if line.lower().startswith(".model") else kept).append(line)
    if block:
        close()
    tmp = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    tmp.write_text("\n".join(kept) + "\n")
    os.replace(tmp, out)            # parallel jobs may write it at once: each whole
    return f".include {out}"


# ngspice's bits depend on which libm variant (AVX, FMA, AVX2, AVX-512) glibc picks for the host
# CPU: a CI host and this one differed in the 4th digit of Liberty tables. Pinning the baseline
# x86-64 variants makes every host compute the same numbers, so `make views` reproduces lib/.
# One thread per run is set in spiceinit (`num_threads`): ngspice ignores OMP_NUM_THREADS.
NGSPICE_ENV = {"GLIBC_TUNABLES": "glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4,-AVX512F,-AVX512DQ,-AVX512VL"}


# ngspice's KLU matrix solver instead of its default Sparse 1.3, for the big decks of the benches
# that report (compare, logic, the macro's simulation: many copies of a cell, or thousands of
# devices, in one deck). Both solve the same equations with the same tolerances and differ in
# round-off only: compare's deck ran in 2.2x less CPU time, its delays and setup the same to 6
# digits (energy within 0.06%); the macro's quick benches in 1.8x less, the same verdicts and
# timings within 0.3 ps except where a latch not yet written came up in the other state (the
# model's x, not compared). Not for one copy of a cell (kitcmp, sim: 0-10% faster), nor the
# characterization or the SEU suite: their tables are compared digit for digit with lib/.
KLU = ".options klu"


# OpenROAD's thread count for every flow (block, macro route, macro in a block). The detailed
# router gives the same DEF with 1 or 2 threads (the macro route: byte-identical, 17 iterations);
# run beside each other on a busy machine, 2 threads took 1939 s wall and 1076 CPU s, 1 thread
# 1055 s and 1035 CPU s. The group of stages runs its jobs side by side on every core (make -j),
# where a second thread only takes a core from another job.
OPENROAD_THREADS = 1


def openroad_cmd(script):
    """The command line of one OpenROAD run of a flow's Tcl script (every flow runs it so)."""
    return ["openroad", "-exit", "-no_init", "-threads", str(OPENROAD_THREADS), str(script)]


def spiceinit(workdir):
    """ngspice's start-up file in workdir (kit models in HSPICE syntax, one device-evaluation
    thread), written atomically: runs that share a folder may start while another writes it.
    num_threads=1: with ngspice's default of two OpenMP threads a run took 1.4-1.5x the CPU time
    of a single-threaded one (cmp4_1's 256-vector ss bench: 87 s against 58 s; xor3_1's
    characterization deck 5.3 s against 3.8 s; the same numbers to the last digit), and under
    make -j the extra threads only contend with the other jobs."""
    tmp = Path(workdir) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    os.replace(tmp, Path(workdir) / ".spiceinit")


def run(cmd, cwd, log, env=None):
    """Run a tool with its output in `log`; raise with the log's tail if it fails. No limit in
    seconds: the tools' own counts (router iterations, bisection rounds) bound a run, and CI's
    wall clock bounds the whole."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    with open(cwd / log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           env={**os.environ, **(env or {})})
    if p.returncode != 0:
        tail = (cwd / log).read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"{cmd[0]} failed (exit {p.returncode}) in {cwd}:\n" + "\n".join(tail))


def magic(script, cwd, log, **env):
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk() / "libs.tech/magic/sky130A.magicrc"),
         str(FLOWS / script)], cwd, log, env={k: str(v) for k, v in env.items()})


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)


if __name__ == "__main__":      # `make tools`: stop at once, naming everything that is missing
    require()
    print("tools and kit: all present")
