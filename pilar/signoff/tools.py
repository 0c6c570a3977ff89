"""Where the tools and the kit are, and how each is run (one place for every flow)."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOWS = ROOT / "flows"
BUILD = ROOT / "build"
TOOLS = ("magic", "netgen", "klayout", "ngspice", "iverilog", "vvp", "openroad", "sta", "yosys")


def pdk():
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / "sky130A"


def missing():
    """Names of absent tools and kit files, empty when all are there."""
    out = [t for t in TOOLS if shutil.which(t) is None]
    if not os.environ.get("PDK_ROOT"):
        out.append("PDK_ROOT (environment variable)")
    else:
        for rel in ("libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
                    "libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/combined/sky130.lib.spice",
                    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"):
            if not (pdk() / rel).exists():
                out.append(f"$PDK_ROOT/sky130A/{rel}")
    return out


def require():
    gone = missing()
    if gone:
        sys.exit("PILAR cannot run: missing " + ", ".join(gone))


# Process corners as the kit names them: corner -> (model section of sky130.lib.spice, VDD, temp C).
# Every bench takes its corners from here (sim, compare, logic: tt and ss; seu and char: all three).
CORNERS = {"tt": ("tt", 1.80, 25), "ss": ("ss", 1.60, 100), "ff": ("ff", 1.95, -40)}
LIBERTY_NAMES = {"tt": "pilar__tt_025C_1v80", "ss": "pilar__ss_100C_1v60", "ff": "pilar__ff_n40C_1v95"}


def run(cmd, cwd, log, env=None, timeout=600):
    """Run a tool with its output in `log`; raise with the log's tail if it fails."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    with open(cwd / log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           env={**os.environ, **(env or {})}, timeout=timeout)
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
