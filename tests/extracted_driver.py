import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(driver, tmp_path, netlist, path=None, run_dir="run"):
    """Runs a bench script of benches/prims as signoff would, on netlist, and returns the
    process and its figures. run_dir None leaves SIGNOFF_DIR unset."""
    env = {**os.environ, "SIGNOFF_NETLIST": str(netlist)}
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(tmp_path / run_dir)
        (tmp_path / "run").mkdir(exist_ok=True)
    if path is not None:
        env["PATH"] = str(path)
    out = subprocess.run([sys.executable, str(driver)], cwd=ROOT, capture_output=True,
                         text=True, timeout=120, env=env)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}
    return out, figures
