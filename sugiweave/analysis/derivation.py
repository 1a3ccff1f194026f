"""Small-signal model of the LNA with its ideal 1:1 centre-tapped balun, derived in sympy.

Symbols (one per half; the halves are equal, M2 = M1, M4 = M3, R6 = R5, R2 = R1, R4 = R3):
  R_S     source resistance (50 ohm), EMF v_s, behind an ideal 1:1 balun whose centre tap is
          AC ground: v(inp) = v_r / 2, v(inn) = -v_r / 2, primary current (i_a - i_b) / 2
  v_r     primary voltage, node rfin (the gain row's reference)
  g_m1, g_mb1, g_o1   M1 (pmos, common gate, body at AC ground): transconductance, body
          transconductance, output conductance 1/r_o1
  g_m3, g_o3          M3 (nmos, common source from outp to VSS)
  R_5     grounded load at outp
  A_x     gain of the network C3-R1 from inn to M1's gate (paper (1)); A_y of C1-R3 from inn to
          M3's gate (paper (2)). Mid-band they are real, C3 / (C3 + C_g1) and C1 / (C1 + C_g3);
          in band they are complex, A(w) = j w C R / (1 + j w (C + C_g) R).
Noise sources: i_n1..i_n4 the channel noise of M1..M4 (M1's from source to drain, M3's from
drain to source), i_n5, i_n6 of R5, R6, v_g1..v_g4 the noise voltages that R1..R4 leave on the
gates (in series with the coupling), v_s the source's own.

Mid-band: device capacitances, the pad and the output loads are left out here (they set the
band edges, which the benches measure); the coupling networks enter through A_x and A_y.
"""
from __future__ import annotations

from functools import lru_cache

import sympy as sp

R_S, R_5, R_6 = sp.symbols("R_S R_5 R_6", positive=True)
g_m1, g_mb1, g_o1, g_m3, g_o3 = sp.symbols("g_m1 g_mb1 g_o1 g_m3 g_o3", positive=True)
g_m2, g_mb2, g_o2, g_m4, g_o4 = sp.symbols("g_m2 g_mb2 g_o2 g_m4 g_o4", positive=True)
A_x, A_y = sp.symbols("A_x A_y")                    # the symmetric forms
A_x1, A_x2, A_y3, A_y4 = sp.symbols("A_x1 A_x2 A_y3 A_y4")   # per gate, for one-sided faults
v_s = sp.Symbol("v_s")
i_n = sp.symbols("i_n1:7")          # i_n1 .. i_n6
v_g = sp.symbols("v_g1:5")          # v_g1 .. v_g4
SOURCES = (v_s,) + tuple(i_n) + tuple(v_g)
v_r, v_op, v_on = sp.symbols("v_r v_op v_on")

# the halves made equal: M2 = M1, M4 = M3, R6 = R5, both gate networks alike
SYMMETRIC = {g_m2: g_m1, g_mb2: g_mb1, g_o2: g_o1, g_m4: g_m3, g_o4: g_o3, R_6: R_5,
             A_x1: A_x, A_x2: A_x, A_y3: A_y, A_y4: A_y}


@lru_cache(maxsize=None)
def solve_general() -> dict:
    """Node voltages v_r, v_op, v_on as linear functions of every source, each device and
    each gate network its own (M1 and M3 on the outp side, M2 and M4 on the outn side)."""
    v_inp, v_inn = v_r / 2, -v_r / 2
    vg1 = A_x1 * v_inn + v_g[0]
    vg2 = A_x2 * v_inp + v_g[1]
    vg3 = A_y3 * v_inn + v_g[2]
    vg4 = A_y4 * v_inp + v_g[3]
    # source-to-drain currents of M1, M2 (pmos, body at AC ground)
    i_1 = g_m1 * (v_inp - vg1) + g_mb1 * v_inp + g_o1 * (v_inp - v_op) + i_n[0]
    i_2 = g_m2 * (v_inn - vg2) + g_mb2 * v_inn + g_o2 * (v_inn - v_on) + i_n[1]
    eqs = [
        # outp, outn: M1's current leaves through M3, r_o3, R5 (and the noise currents)
        sp.Eq(i_1, g_m3 * vg3 + g_o3 * v_op + v_op / R_5 + i_n[2] + i_n[4]),
        sp.Eq(i_2, g_m4 * vg4 + g_o4 * v_on + v_on / R_6 + i_n[3] + i_n[5]),
        # rfin: the source's current is the primary current (i_a - i_b) / 2, i_a = i_1
        sp.Eq((v_s - v_r) / R_S, (i_1 - i_2) / 2),
    ]
    return sp.solve(eqs, [v_r, v_op, v_on], dict=True)[0]


@lru_cache(maxsize=None)
def solve() -> dict:
    """The symmetric LNA."""
    return {k: sp.simplify(v.subs(SYMMETRIC)) for k, v in solve_general().items()}


def v_od() -> sp.Expr:
    s = solve()
    return sp.simplify(s[v_op] - s[v_on])


def transfer(source) -> sp.Expr:
    """d v_od / d source, the others at zero."""
    return sp.simplify(sp.diff(sp.expand(v_od()), source))


def gain_rfin() -> sp.Expr:
    """v(outp, outn) / v(rfin), the gain row's definition, noise sources at zero."""
    s = solve()
    zero = {x: 0 for x in SOURCES if x != v_s}
    return sp.simplify((s[v_op] - s[v_on]).subs(zero) / s[v_r].subs(zero))


def gain_emf() -> sp.Expr:
    """v(outp, outn) / v_s, from the source's EMF."""
    return transfer(v_s)


def general_transfers() -> dict:
    """d v_od / d source for every source, and v_od / v_r, in the general (one-sided) model;
    used numerically (sizing, fault predictions)."""
    sol = solve_general()
    vod = sp.expand(sol[v_op] - sol[v_on])
    out = {str(x): sp.diff(vod, x) for x in SOURCES}
    vr = sp.expand(sol[v_r])
    out["gain_rfin"] = sp.diff(vod, v_s) / sp.diff(vr, v_s)
    out["v_r_per_v_s"] = sp.diff(vr, v_s)
    return out


GENERAL_SYMBOLS = (R_S, R_5, R_6, g_m1, g_mb1, g_o1, g_m2, g_mb2, g_o2, g_m3, g_o3, g_m4, g_o4,
                   A_x1, A_x2, A_y3, A_y4)


def r_in() -> sp.Expr:
    """Input resistance of one side under differential drive: v(inp) / i_a."""
    s = solve()
    zero = {x: 0 for x in SOURCES if x != v_s}
    vr = s[v_r].subs(zero)
    vop = s[v_op].subs(zero)
    v_inp = vr / 2
    i_1 = g_m1 * (v_inp + A_x * v_inp) + g_mb1 * v_inp + g_o1 * (v_inp - vop)
    return sp.simplify(v_inp / i_1)


def cancellation_gm3() -> sp.Expr:
    """g_m3 that takes M1's channel noise out of v(outp, outn) (the paper's condition (6))."""
    sols = sp.solve(sp.numer(sp.together(transfer(i_n[0]))), g_m3)
    if len(sols) != 1:
        raise ValueError(f"cancellation: expected one g_m3, found {sols}")
    return sp.simplify(sols[0])


# The paper's printed forms, typed in only to be compared with the derivation.
R_IN_sym, R_X_sym = sp.symbols("R_IN R_X", positive=True)


def paper(load=R_S) -> dict:
    """The printed (1)-(4) and (6); load is what stands in "R_S // r_o3" (R_S as printed,
    R_5 where the text says the load belongs). Every other R_S stays the source's."""
    r_o1, r_o3 = 1 / g_o1, 1 / g_o3
    gp = (1 + A_x) * g_m1                                        # (1)
    Gm = gp + A_y * g_m3                                         # (2)
    par = load * r_o3 / (load + r_o3)                            # "R_S // r_o3"
    r_in3 = (par + r_o1) / (1 + gp * r_o1)                       # (3)
    av4 = 2 * (1 / r_o1 + Gm) * par / (par / r_o1 + 1 + R_S / (2 * r_o1) + gp * R_S / 2
                                       - A_y * g_m3 * R_S * par / (2 * r_o1))   # (4)
    core = g_m1 + A_x * g_m1 / (1 + g_m1 * R_X_sym) + A_y * g_m3
    cond6 = 2 * R_X_sym * R_IN_sym / (R_X_sym + R_IN_sym) * core - 1          # (6) = 0
    return {"gm1_eff": gp, "Gm": Gm, "r_in": r_in3, "gain": av4, "cond6": cond6}
