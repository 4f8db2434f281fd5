"""The output current of bodytied-biasgen, written as its equations.

Core (ptat_core): a subthreshold beta-multiplier on a DT NMOS pair of ratio K, with R in the K
side's source. The gate-source difference of the pair, n_eff UT ln K, falls across R:

    I_core(T) = n_eff(T) (k T / q) ln K / R(T) (1 - e_j(T))
    R(T)      = R_x (1 + a_x dT + b_x dT^2) + R_h (1 + a_h dT + b_h dT^2),    dT = T - 27 C
    n_eff(T)  = n_0 (1 + n_1 dT)
    e_j(T)    = e_j27 exp(dT / T_j)

e_j is the share of the core's current that its DT pair's body junctions take: the 1x diode's
body current costs the pair's difference J_1 / ln K of the current, the K side's source
junctions J_2 feed R beside the channel (Design notes, Core), so e_j = (J_1 / ln K + J_2) / I_P.

Output (mirror array, range r = lo or hi), at supply VDD and output voltage V:

    I_ref     = m_p I_core(T)                       (the IREF mirror: one unit, identical to a side's, m_p = 1)
    I_out     = I_ref M_r(T) (1 + s_r (VDD - 0.8 V)) g_r(V) / g_r(0.5 V)
    M_r(T)    = M_r0 (1 + c_r1 dT + c_r2 dT^2)      (an output over IREF, read at 0.5 V)
    g_r(V)    = (1 + (V - 0.5 V) / (I_r r_out_r)) (1 - exp(-(V - V_sat_r) / V_knee_r))

with I_r the output current at 0.5 V. g is taken relative to its value at 0.5 V because M_r is
read there. Below V_sat the output has no current (g is held at 0).

Every parameter is in PARAMS with its unit and the block run it comes from (model/blocks.py);
the model bench (benches/model.py) makes those runs at a corner and fits them (model/fit.py).
"""

import math
from dataclasses import dataclass

K_OVER_Q = 8.617333262e-5      # V/K, Boltzmann's constant over the electron charge
T_ZERO_C = 273.15              # K
T_REF_C = 27.0                 # C, the reference temperature of every TC here
VDD_REF = 0.8                  # V, the supply that s_r is taken about
V_REF_OUT = 0.5                # V, the output voltage at which M_r is read

# design constants of the circuit, from its netlists (not fitted)
K_RATIO = 8                    # ptat_core: eight K-side units XM2_* to the one XM1
M_P = 1.0                      # ptat_core: the IREF unit is identical to each side's unit (63/5 over 252/1)
NOMINAL = {"lo": 200e-9, "hi": 2e-6}   # A, the specification's nominal outputs
RANGES = ("lo", "hi")


class ModelError(Exception):
    """The model cannot give a figure: a parameter is missing or out of its physical range, or
    the point asked for lies outside what the model covers."""


@dataclass(frozen=True)
class Param:
    name: str
    unit: str
    run: str        # the block run it comes from (model/blocks.py)
    how: str        # "measured": read from the run; "fit": only a fit gives it


PARAMS = [
    Param("R_x", "ohm", "res", "fit: least squares over the run's temperatures"),
    Param("a_x", "1/K", "res", "fit: least squares over the run's temperatures"),
    Param("b_x", "1/K^2", "res", "fit: least squares over the run's temperatures"),
    Param("R_h", "ohm", "res", "fit: least squares over the run's temperatures"),
    Param("a_h", "1/K", "res", "fit: least squares over the run's temperatures"),
    Param("b_h", "1/K^2", "res", "fit: least squares over the run's temperatures"),
    Param("e_j27", "1", "core", "fit: log-linear over the measured junction currents"),
    Param("T_j", "K", "core", "fit: log-linear over the measured junction currents"),
    Param("n_0", "1", "core", "fit: only a fit gives it (IREF against UT ln K / R)"),
    Param("n_1", "1/K", "core", "fit: only a fit gives it (IREF against UT ln K / R)"),
    Param("M_lo0", "1", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("c_lo1", "1/K", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("c_lo2", "1/K^2", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("M_hi0", "1", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("c_hi1", "1/K", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("c_hi2", "1/K^2", "core", "fit: output over IREF against temperature, 0.5 V"),
    Param("s_lo", "1/V", "line", "measured: the output's step from 0.7 to 0.9 V over 0.2 V"),
    Param("s_hi", "1/V", "line", "measured: the output's step from 0.7 to 0.9 V over 0.2 V"),
    Param("r_out_lo", "ohm", "knee", "fit: Gauss-Newton over the compliance sweep"),
    Param("V_sat_lo", "V", "knee", "fit: Gauss-Newton over the compliance sweep"),
    Param("V_knee_lo", "V", "knee", "fit: Gauss-Newton over the compliance sweep"),
    Param("r_out_hi", "ohm", "knee", "fit: Gauss-Newton over the compliance sweep"),
    Param("V_sat_hi", "V", "knee", "fit: Gauss-Newton over the compliance sweep"),
    Param("V_knee_hi", "V", "knee", "fit: Gauss-Newton over the compliance sweep"),
]
PARAM_NAMES = [p.name for p in PARAMS]


def check_params(p):
    """Raise ModelError unless every parameter is there, finite and of its physical sign."""
    missing = [n for n in PARAM_NAMES if n not in p]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    for n in PARAM_NAMES:
        v = p[n]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError("parameter %s is not a finite number: %r" % (n, v))
    for n in ("R_x", "R_h", "n_0", "T_j", "M_lo0", "M_hi0", "r_out_lo", "r_out_hi",
              "V_knee_lo", "V_knee_hi"):
        if p[n] <= 0:
            raise ModelError("parameter %s must be positive, not %g" % (n, p[n]))
    if not 0 <= p["e_j27"] < 1:
        raise ModelError("e_j27 must lie in [0, 1), not %g" % p["e_j27"])


def _range(r):
    if r not in RANGES:
        raise ModelError("range must be 'lo' or 'hi', not %r" % (r,))
    return r


def thermal_voltage(temp_c):
    """UT = k T / q, V, at temp_c in Celsius."""
    return K_OVER_Q * (temp_c + T_ZERO_C)


def resistance(p, temp_c):
    """R(T), ohm: the two sections of the core's resistor in series."""
    dt = temp_c - T_REF_C
    return (p["R_x"] * (1 + p["a_x"] * dt + p["b_x"] * dt * dt)
            + p["R_h"] * (1 + p["a_h"] * dt + p["b_h"] * dt * dt))


def slope_factor(p, temp_c):
    """n_eff(T), the DT pair's effective slope factor."""
    return p["n_0"] * (1 + p["n_1"] * (temp_c - T_REF_C))


def junction_loss(p, temp_c):
    """e_j(T), the share of the core current lost to its pair's body junctions."""
    return min(p["e_j27"] * math.exp((temp_c - T_REF_C) / p["T_j"]), 1.0)


def core_current(p, temp_c):
    """I_core(T), A: the current of one core side."""
    return (slope_factor(p, temp_c) * thermal_voltage(temp_c) * math.log(K_RATIO)
            / resistance(p, temp_c) * (1 - junction_loss(p, temp_c)))


def mirror_ratio(p, temp_c, rng):
    """M_r(T): an output's current over IREF at 0.5 V."""
    r = _range(rng)
    dt = temp_c - T_REF_C
    return p["M_%s0" % r] * (1 + p["c_%s1" % r] * dt + p["c_%s2" % r] * dt * dt)


def knee(p, vout, i_at_ref, rng):
    """g_r(V): the output's shape against its voltage, r_out slope times compliance knee."""
    r = _range(rng)
    lin = 1 + (vout - V_REF_OUT) / (i_at_ref * p["r_out_%s" % r])
    sat = 1 - math.exp(-(vout - p["V_sat_%s" % r]) / p["V_knee_%s" % r])
    return max(lin * sat, 0.0)


def output_current(p, vdd, temp_c, vout, rng):
    """I_out, A: one output's sink current at supply vdd (V), temperature temp_c (C), output
    voltage vout (V), in range rng ('lo' or 'hi')."""
    r = _range(rng)
    i_ref = M_P * core_current(p, temp_c)
    i_05 = i_ref * mirror_ratio(p, temp_c, r) * (1 + p["s_%s" % r] * (vdd - VDD_REF))
    if i_05 <= 0:
        raise ModelError("no current at %g V, %g C: the parameters put it at %g A"
                         % (vdd, temp_c, i_05))
    g0 = knee(p, V_REF_OUT, i_05, r)
    if g0 <= 0:
        raise ModelError("the knee lies above 0.5 V (V_sat_%s = %g V)" % (r, p["V_sat_%s" % r]))
    return i_05 * knee(p, vout, i_05, r) / g0
