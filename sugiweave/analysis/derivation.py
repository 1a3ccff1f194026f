from __future__ import annotations

from functools import lru_cache

import sympy as sp

# CIRCUIT SYMBOLS
R_S, R_5, R_6 = sp.symbols("R_S R_5 R_6", positive=True)
g_m1, g_mb1, g_o1, g_m3, g_o3 = sp.symbols("g_m1 g_mb1 g_o1 g_m3 g_o3", positive=True)
g_m2, g_mb2, g_o2, g_m4, g_o4 = sp.symbols("g_m2 g_mb2 g_o2 g_m4 g_o4", positive=True)
A_x, A_y = sp.symbols("A_x A_y")                    # coupling gains onto g1, g3
A_x1, A_x2, A_y3, A_y4 = sp.symbols("A_x1 A_x2 A_y3 A_y4")   # per gate, for one-sided faults
v_s = sp.Symbol("v_s")                              # source EMF

# Channel noise i_n1-i_n4 flows from source to drain in M1 and M2 but from drain to source in
# M3 and M4. i_n5 and i_n6 belong to R5 and R6, and v_g1-v_g4 are the voltages that R1-R4
# leave on the gates, in series with the coupling.
i_n = sp.symbols("i_n1:7")
v_g = sp.symbols("v_g1:5")
SOURCES = (v_s,) + tuple(i_n) + tuple(v_g)
v_r, v_op, v_on = sp.symbols("v_r v_op v_on")       # rfin, outp, outn

# halves made equal
SYMMETRIC = {g_m2: g_m1, g_mb2: g_mb1, g_o2: g_o1, g_m4: g_m3, g_o4: g_o3, R_6: R_5,
             A_x1: A_x, A_x2: A_x, A_y3: A_y, A_y4: A_y}


# MID-BAND SOLUTION
@lru_cache(maxsize=None)
def solve_general() -> dict:
    """Node voltages v_r, v_op, v_on as linear functions of every source, each device and
    each gate network its own (M1 and M3 on the outp side, M2 and M4 on the outn side).
    Device capacitances, pads and output loads are left out, because they only set the band
    edges. The coupling networks enter through A_x and A_y."""
    # ideal 1:1 balun, AC-grounded tap
    v_inp, v_inn = v_r / 2, -v_r / 2
    vg1 = A_x1 * v_inn + v_g[0]
    vg2 = A_x2 * v_inp + v_g[1]
    vg3 = A_y3 * v_inn + v_g[2]
    vg4 = A_y4 * v_inp + v_g[3]

    # M1, M2 source-to-drain currents
    i_1 = g_m1 * (v_inp - vg1) + g_mb1 * v_inp + g_o1 * (v_inp - v_op) + i_n[0]
    i_2 = g_m2 * (v_inn - vg2) + g_mb2 * v_inn + g_o2 * (v_inn - v_on) + i_n[1]

    equations = [
        # outp and outn
        sp.Eq(i_1, g_m3 * vg3 + g_o3 * v_op + v_op / R_5 + i_n[2] + i_n[4]),
        sp.Eq(i_2, g_m4 * vg4 + g_o4 * v_on + v_on / R_6 + i_n[3] + i_n[5]),
        # rfin and the primary current
        sp.Eq((v_s - v_r) / R_S, (i_1 - i_2) / 2),
    ]
    return sp.solve(equations, [v_r, v_op, v_on], dict=True)[0]


@lru_cache(maxsize=None)
def solve() -> dict:
    """The symmetric LNA."""
    return {node: sp.simplify(expr.subs(SYMMETRIC)) for node, expr in solve_general().items()}


# TRANSFER FUNCTIONS
def v_od() -> sp.Expr:
    solution = solve()
    return sp.simplify(solution[v_op] - solution[v_on])


def transfer(source) -> sp.Expr:
    """d v_od / d source, the others at zero."""
    return sp.simplify(sp.diff(sp.expand(v_od()), source))


def gain_rfin() -> sp.Expr:
    """v(outp, outn) / v(rfin), the gain row's definition."""
    solution = solve()
    zero = {x: 0 for x in SOURCES if x != v_s}
    return sp.simplify((solution[v_op] - solution[v_on]).subs(zero) / solution[v_r].subs(zero))


def gain_emf() -> sp.Expr:
    """v(outp, outn) / v_s."""
    return transfer(v_s)


def general_transfers() -> dict:
    """d v_od / d source for every source, and v_od / v_r, in the one-sided model."""
    solution = solve_general()
    vod = sp.expand(solution[v_op] - solution[v_on])
    out = {str(x): sp.diff(vod, x) for x in SOURCES}
    vr = sp.expand(solution[v_r])
    out["gain_rfin"] = sp.diff(vod, v_s) / sp.diff(vr, v_s)
    out["v_r_per_v_s"] = sp.diff(vr, v_s)
    return out


GENERAL_SYMBOLS = (R_S, R_5, R_6, g_m1, g_mb1, g_o1, g_m2, g_mb2, g_o2, g_m3, g_o3, g_m4, g_o4,
                   A_x1, A_x2, A_y3, A_y4)


def r_in() -> sp.Expr:
    """Input resistance of one side under differential drive: v(inp) / i_a."""
    solution = solve()
    zero = {x: 0 for x in SOURCES if x != v_s}
    vr = solution[v_r].subs(zero)
    vop = solution[v_op].subs(zero)
    v_inp = vr / 2
    i_1 = g_m1 * (v_inp + A_x * v_inp) + g_mb1 * v_inp + g_o1 * (v_inp - vop)
    return sp.simplify(v_inp / i_1)


def cancellation_gm3() -> sp.Expr:
    """g_m3 that takes M1's channel noise out of v(outp, outn), the paper's condition (6)."""
    solutions = sp.solve(sp.numer(sp.together(transfer(i_n[0]))), g_m3)
    if len(solutions) != 1:
        raise ValueError(f"cancellation: expected one g_m3, found {solutions}")
    return sp.simplify(solutions[0])


# PAPER FORMS
R_IN_sym, R_X_sym = sp.symbols("R_IN R_X", positive=True)


def paper(load=R_S) -> dict:
    """Equations (1)-(4) and (6) of Open-source-input wideband LNA for mobile TV, section 2,
    typed in only to be compared with the derivation. load stands in for "R_S // r_o3" (R_S as
    printed, R_5 where the text says the load belongs). Every other R_S stays the source's."""
    r_o1, r_o3 = 1 / g_o1, 1 / g_o3
    gp = (1 + A_x) * g_m1                                        # equation (1)
    Gm = gp + A_y * g_m3                                         # equation (2)
    parallel = load * r_o3 / (load + r_o3)                       # "R_S // r_o3"
    r_in3 = (parallel + r_o1) / (1 + gp * r_o1)                  # equation (3)
    av4 = 2 * (1 / r_o1 + Gm) * parallel / (
        parallel / r_o1 + 1 + R_S / (2 * r_o1) + gp * R_S / 2
        - A_y * g_m3 * R_S * parallel / (2 * r_o1))              # equation (4)
    core = g_m1 + A_x * g_m1 / (1 + g_m1 * R_X_sym) + A_y * g_m3
    cond6 = 2 * R_X_sym * R_IN_sym / (R_X_sym + R_IN_sym) * core - 1          # equation (6) = 0
    return {"gm1_eff": gp, "Gm": Gm, "r_in": r_in3, "gain": av4, "cond6": cond6}
