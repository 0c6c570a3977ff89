"""Library views (lib/): LEF, Liberty, Verilog, each generated from the cell list."""
import os
from pathlib import Path


def write_atomic(path, text):
    """Write a view to a temporary name and rename it, so a failed run leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
