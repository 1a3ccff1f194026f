import os
import re
import shutil
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "lna"


def run(tmp_path, text, timeout=60):
    shutil.copy(BENCHES / "balun.inc", tmp_path / "balun.inc")
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=timeout, env={**os.environ, "HOME": str(tmp_path)})
    return out, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def bench(deck, *lines):
    """The deck with a stand-in cell lna made of `lines` spliced in before its control block."""
    cell = "\n.subckt lna vdd vss inp inn outp outn\n" + "".join(f"{line}\n" for line in lines)
    return (BENCHES / deck).read_text().replace("\n.control", cell + ".ends\n.control", 1)


def both_sides(*lines):
    return [line.format(side) for side in "pn" for line in lines]
