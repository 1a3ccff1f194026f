from __future__ import annotations

import math
import re
import statistics
import sys
from pathlib import Path

from . import spice
from ..cells.lna import Lna

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "benches" / "lna" / "balun.inc"
MOS_LINE = re.compile(r"^X\S+ .* sg13_lv_[np]mos ")


class PartsError(RuntimeError):
    pass


def groups(lna: Lna) -> dict:
    """Subcircuit names of each group of devices whose random mismatch is taken alone."""
    devices = lna.bias.devices
    return {
        "core": {lna.input_pair.name(), lna.gm_pair.name()},
        "replicas": {devices["RP"][0].name(), devices["RN"][0].name()},
        "reference": {devices[k][0].name() for k in ("P2", "N1", "S1", "S2", "S3")},
        "mirrors": {lna.bias.sink_mirror.name(), lna.bias.source_mirror.name()},
    }


def keep_only(netlist: str, names: set, allow_none: bool = False) -> str:
    """The netlist with the kit's mismatch switched off (mm_ok=0) in every MOS device
    outside the subcircuits named."""
    out, current, kept = [], None, 0
    for line in netlist.splitlines():
        match = re.match(r"\.subckt (\S+)", line)
        if match:
            current = match.group(1)
        if MOS_LINE.match(line):
            if current in names:
                kept += 1
            else:
                line += " mm_ok=0"
        out.append(line)
    if not kept and not allow_none:
        raise PartsError(f"no MOS device in {', '.join(sorted(names))}")
    return "\n".join(out) + "\n"


def deck(netlist: str, seed: int, resistors: bool = False) -> str:
    """MOS mismatch, or with resistors=True the resistors' alone."""
    # mismatch library section
    header = spice.header(spice.corner("tt"))
    old, new = (" res_typ\n", " res_typ_mismatch\n") if resistors else \
        (" mos_tt\n", " mos_tt_mismatch\n")
    if old not in header:
        raise PartsError(f"the header has no{old.rstrip()} section to switch to mismatch")
    header = header.replace(old, new).replace("seed=1", f"seed={seed}")
    return f"""* mismatch_parts: the LNA's bias currents under part of its random mismatch
{header}
{netlist}
Vdd vdd 0 {{vdd}}
Vrf src 0 0
Rsrc src rfin 50
{FIXTURE.read_text()}
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
op
let i1_ma = i(va) * 1e3
let bias_ma = -i(vdd) * 1e3 - i1_ma - i(vb) * 1e3
echo i1_ma = $&i1_ma
echo bias_ma = $&bias_ma
.endc
.end
"""


def sigma_pct(values: list[float]) -> float:
    return 100 * statistics.stdev(values) / statistics.mean(values)


def run(netlist: str, samples: int, tag: str, resistors: bool = False) -> dict:
    i1, bias = [], []
    for seed in range(1, samples + 1):
        figures = spice.run(f"mismatch_parts_{tag}_{seed}", deck(netlist, seed, resistors),
                            ("i1_ma", "bias_ma"))
        i1.append(figures["i1_ma"])
        bias.append(figures["bias_ma"])
    return {"i1": sigma_pct(i1), "bias": sigma_pct(bias)}


def main(argv: list[str]) -> int:
    if len(argv) != 1 or not argv[0].isdigit() or int(argv[0]) < 3:
        print("usage: python3 -m sugiweave.analysis.mismatch_parts SAMPLES (3 or more)",
              file=sys.stderr)
        return 2
    samples = int(argv[0])
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    netlist = lna.netlist()

    # each group, then everything
    try:
        parts = {group: run(keep_only(netlist, names), samples, group)
                 for group, names in groups(lna).items()}
        parts["resistors"] = run(keep_only(netlist, set(), allow_none=True), samples,
                                 "resistors", resistors=True)
        whole = run(netlist, samples, "all")
    except (PartsError, spice.SpiceError) as err:
        print(f"mismatch_parts: {err}", file=sys.stderr)
        return 1

    for group, sigma in parts.items():
        print(f"sigma_i1_{group}_pct = {sigma['i1']:.3f}")
        print(f"sigma_bias_{group}_pct = {sigma['bias']:.3f}")
    rss = math.sqrt(sum(sigma["i1"] ** 2 for sigma in parts.values()))
    print(f"sigma_i1_parts_rss_pct = {rss:.3f}")
    print(f"sigma_i1_all_mos_pct = {whole['i1']:.3f}")
    print(f"sigma_bias_all_mos_pct = {whole['bias']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
