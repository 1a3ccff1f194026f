from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from . import devices
from . import model
from .op_proof import ProofError, simulate

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "benches" / "lna" / "balun.inc"
FREQUENCIES = {"170mhz": 170e6, "708mhz": 708e6}
# M1-M4 pair and unit prefix
CORE = {1: ("xm12", "xa"), 2: ("xm12", "xb"), 3: ("xm34", "xa"), 4: ("xm34", "xb")}
PROBE_V = 0.1            # across each resistor copy
CAP_HZ = 100e6           # where capacitor copies are read
PASSIVES = ("xr1", "xr2", "xr3", "xr4", "xr5", "xr6", "xc1", "xc2", "xc3", "xc4")
SUMMED = ("i_d", "g_m", "g_mb", "g_ds", "c_gg", "c_gd", "s_id", "s_fl")
AVERAGED = ("v_gs", "v_th", "v_dsat")


# NETLIST STRUCTURE
def subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Element lines of every subcircuit, as lower-case words, continuations joined."""
    # logical lines
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    # subcircuit bodies
    cells: dict[str, list[list[str]]] = {}
    body = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) >= 2:
            body = cells.setdefault(words[1], [])
            body.append(words)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return cells


def instance(words: list[str]) -> tuple[list[str], str, list[str]]:
    """Nodes, subcircuit and parameters of an X line."""
    plain = [k for k, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    if last < 2:
        raise ProofError(f"netlist: instance not understood: {' '.join(words)}")
    return words[1:last], words[last], words[last + 1:]


def structure(text: str) -> dict:
    """The lna cell's core units (with their PSP instance names) and its passives."""
    cells = subcircuits(text)
    if "lna" not in cells:
        raise ProofError("netlist: no subcircuit lna")
    top = {words[0]: words for words in cells["lna"][1:]}

    # core device units
    units = {}
    for k, (pair, prefix) in CORE.items():
        if pair not in top:
            raise ProofError(f"netlist: lna has no instance {pair}")
        _, name, _ = instance(top[pair])
        if name not in cells:
            raise ProofError(f"netlist: no subcircuit {name} for {pair}")
        found = []
        for words in cells[name][1:]:
            if words[0].startswith(prefix) and words[0][len(prefix):].isdigit():
                _, model_name, _ = instance(words)
                found.append((words[0], f"n{model_name}"))
        if not found:
            raise ProofError(f"netlist: {name} has no units {prefix}*")
        units[k] = found

    # passive instances
    passives = {}
    for name in PASSIVES:
        if name not in top:
            raise ProofError(f"netlist: lna has no instance {name}")
        nodes, cell, params = instance(top[name])
        passives[name] = (len(nodes), cell, params)
    return {"units": units, "passives": passives}


# NOISE DECK
def device_lines(k: int, units: list[tuple[str, str]]) -> str:
    pair = CORE[k][0]
    text = "".join(f"let {name}{k} = 0\n" for name in SUMMED + AVERAGED)
    for unit, psp in units:
        device = f"@n.xdut.{pair}.{unit}.{psp}"
        text += (f"let i_d{k} = i_d{k} + abs({device}[ids])\n"
                 f"let g_m{k} = g_m{k} + {device}[gm]\n"
                 f"let g_mb{k} = g_mb{k} + {device}[gmb]\n"
                 f"let g_ds{k} = g_ds{k} + {device}[gds]\n"
                 f"let c_gg{k} = c_gg{k} + {device}[cgg] + {device}[cgsol] + {device}[cgdol]\n"
                 f"let c_gd{k} = c_gd{k} + abs({device}[cgd]) + {device}[cgdol]\n"
                 f"let s_id{k} = s_id{k} + {device}[sid]\n"
                 f"let s_fl{k} = s_fl{k} + {device}[sfl]\n"
                 f"let v_gs{k} = v_gs{k} + abs({device}[vgs]) / {len(units)}\n"
                 f"let v_th{k} = v_th{k} + abs({device}[vth]) / {len(units)}\n"
                 f"let v_dsat{k} = v_dsat{k} + abs({device}[vdss]) / {len(units)}\n")
    return text + "".join(f"echo {name}{k} = $&{name}{k}\n" for name in SUMMED + AVERAGED)


def deck(header: str, netlist: str, fixture: str, cell: dict) -> str:
    # passive copies on probes
    copies, resistors, capacitors = [], [], []
    for name, (count, subckt, params) in cell["passives"].items():
        tag = name[1:]
        figure = f"{name[1]}_{name[2:]}"
        ports = " ".join([f"p_{tag}"] + ["0"] * (count - 1))
        if name.startswith("xr"):
            copies.append(f"Vp_{tag} p_{tag} 0 {PROBE_V:g}")
            resistors.append(f"let {figure} = {PROBE_V:g} / abs(i(vp_{tag}))\n"
                             f"echo {figure} = $&{figure}\n")
        else:
            copies.append(f"Vp_{tag} p_{tag} 0 dc 0 ac 1")
            capacitors.append(f"let {figure} = abs(imag(i(vp_{tag}))) / "
                              f"{2 * math.pi * CAP_HZ:.9e}\necho {figure} = $&{figure}\n")
        copies.append(" ".join([f"Xp_{tag}", ports, subckt] + params))

    device_text = "".join(device_lines(k, units) for k, units in cell["units"].items())
    copy_text = "\n".join(copies)
    resistor_text, capacitor_text = "".join(resistors), "".join(capacitors)
    return f"""* nf_proof: NF from .noise against the hand analysis at the simulated operating point
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vrf src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
{fixture}
Xdut vdd 0 inp inn outp outn lna

* PASSIVES OF THE CELL
* One copy of each, on its own nodes and driven by its own source, so it takes no part in
* the noise of v(outp, outn).
{copy_text}

* the circuit temperature, read back for the hand analysis
Btemp p_temp 0 v = temper
Rtemp p_temp 0 1k

.control
set num_threads=1
op
let temp_c = v(p_temp)
echo temp_c = $&temp_c

* CORE DEVICES
* Every unit of a side is summed, and v_gs, v_th and v_dsat are the units' mean.
{device_text}
* RESISTORS
{resistor_text}
* CAPACITORS
ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
{capacitor_text}
* NOISE FIGURE
* 1 MHz steps from 170 MHz as in benches/lna/noise.sp, so point 538 is 708 MHz
noise v(outp, outn) vrf lin 539 170e6 708e6
setplot previous
let nf = 10 * log10(1 + inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))
let nf_sim_170mhz_db = nf[0]
let nf_sim_708mhz_db = nf[538]
echo nf_sim_170mhz_db = $&nf_sim_170mhz_db
echo nf_sim_708mhz_db = $&nf_sim_708mhz_db
.endc
.end
"""


def figure_names(cell: dict) -> tuple[str, ...]:
    names = ["temp_c"]
    names += [f"{name}{k}" for k in cell["units"] for name in SUMMED + AVERAGED]
    names += [f"{name[1]}_{name[2:]}" for name in cell["passives"]]
    names += [f"nf_sim_{tag}_db" for tag in FREQUENCIES]
    return tuple(names)


# HAND ANALYSIS
def op_point(simulated: dict, k: int, corner: str) -> devices.OpPoint:
    def figure(name: str) -> float:
        return simulated[f"{name}{k}"]

    return devices.OpPoint(corner, simulated["temp_c"], vgs=figure("v_gs"), id=figure("i_d"),
                           gm=figure("g_m"), gmb=figure("g_mb"), gds=figure("g_ds"),
                           cgg=figure("c_gg"), cgd=figure("c_gd"), sid=figure("s_id"),
                           sfl=figure("s_fl"), vth=figure("v_th"), vdsat=figure("v_dsat"))


def points(simulated: dict, corner: str) -> tuple[model.Point, model.Point]:
    """The outp side (M1, M3, R5, C3-R1, C1-R3) and the outn side (M2, M4, R6, C4-R2, C2-R4)."""
    op = {k: op_point(simulated, k, corner) for k in CORE}
    outp_side = model.Point(op[1], op[3], simulated["r_5"], simulated["c_3"], simulated["r_1"],
                            simulated["c_1"], simulated["r_3"])
    outn_side = model.Point(op[2], op[4], simulated["r_6"], simulated["c_4"], simulated["r_2"],
                            simulated["c_2"], simulated["r_4"])
    return outp_side, outn_side


def hand(outp_side: model.Point, outn_side: model.Point, temp_c: float) -> dict:
    return {tag: model.evaluate(outp_side, outn_side, f_hz, temp_c)["nf_db"]
            for tag, f_hz in FREQUENCIES.items()}


def compare(sim: dict, hand_nf: dict) -> dict:
    """Simulated and hand NF at each frequency, their difference, and the larger one."""
    out = {}
    for tag in FREQUENCIES:
        out[f"nf_sim_{tag}_db"] = sim[tag]
        out[f"nf_hand_{tag}_db"] = hand_nf[tag]
        out[f"nf_dev_{tag}_db"] = abs(sim[tag] - hand_nf[tag])
    out["nf_dev_db"] = max(out[f"nf_dev_{tag}_db"] for tag in FREQUENCIES)
    return out


def main() -> int:
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as err:
        print(f"nf_proof: {err.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise ProofError(f"{path} does not exist")
        cell = structure(Path(netlist).read_text())
        names = figure_names(cell)
        simulated = simulate(folder, deck(header, netlist, FIXTURE.read_text(), cell), names,
                             "nf_proof")

        # hand NF at simulated point
        outp_side, outn_side = points(simulated, corner)
        sim = {tag: simulated[f"nf_sim_{tag}_db"] for tag in FREQUENCIES}
        out = compare(sim, hand(outp_side, outn_side, simulated["temp_c"]))
        if not all(math.isfinite(value) for value in out.values()):
            raise ProofError("the hand analysis gives no finite noise figure")
    except (ProofError, OSError, ValueError, ArithmeticError) as err:
        print(f"nf_proof: {err}", file=sys.stderr)
        return 1

    for name in names:
        if not name.startswith("nf_"):
            print(f"{name} = {simulated[name]:.6g}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
