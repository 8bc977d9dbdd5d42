import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

# REFERENCE AND MIRROR

def mirror_ratio(i_cell, i_ref):
    return i_cell / i_ref  # m = I_cell / I_ref

def cell_current(i_ref, ratio, gds_id, v_sd, v_sd_bench):
    return ratio * i_ref * (1 + gds_id * (v_sd - v_sd_bench))  # I_cell = m I_ref (1 + g_p (V_sd - V_sd,bench))

def trimmed_cell(i_cell, gain_reset):
    return gain_reset * i_cell  # the units sit on vp2, which the trim stage sets at code 8

def replica_current(i_cell, cells):
    return cells * i_cell  # I_rep = n_cells I_cell


# DRAIN VOLTAGES

def replica_drain(vdd, divider_drop, ota_offset):
    return vdd - divider_drop + ota_offset  # v_rd = vdd - 5/24 vdd + v_os

def cell_drop(divider_drop, ota_offset, switch_drop):
    return divider_drop - ota_offset - switch_drop  # V_sd = vdd - v_rd - V_sw

def driver_drain(v_pa, r_choke, i_drv):
    return v_pa - r_choke * i_drv  # v_d = v_pa - R_ch I_drv


# DRIVER AGAINST REPLICA

def drain_error(g_secant, v_d, v_rd):
    return g_secant * (v_d - v_rd)  # e_d = (gds/Id) (v_d - v_rd), CLM and DIBL

def gate_error(gm_id, v_off):
    return math.exp(-gm_id * v_off) - 1  # e_g = exp(-gm/Id v_off) - 1

def driver_current(ratio, i_rep, e_d, e_g):
    return ratio * i_rep * (1 + e_d) * (1 + e_g)  # I_drv = 50 I_rep (1 + e_d) (1 + e_g)

def tracking_pct(i_drv, ratio, i_rep):
    return 100 * (i_drv / (ratio * i_rep) - 1)  # t = I_drv / (50 I_rep) - 1


# MISMATCH

def pelgrom(variance_small, variance_large, area_small, area_large):
    """Area-law and per-instance parts of a relative-current variance measured at two areas:
    var = a^2 / (W L) + b^2. Returns (a^2, b^2)."""
    a2 = (variance_small - variance_large) / (1 / area_small - 1 / area_large)  # a^2 = dvar / d(1/WL)
    b2 = variance_small - a2 / area_small  # b^2 = var - a^2 / WL
    return a2, b2

def group_variance(a2, b2, area, instances):
    return a2 / (area * instances) + b2 / instances  # var = a^2 / (W L n) + b^2 / n

def area_sigma(a2, area, instances):
    return math.sqrt(a2 / area / instances)  # sigma = a / sqrt(W L n), threshold and mobility

def instance_sigma(b2, instances):
    return math.sqrt(b2 / instances)  # sigma = b / sqrt(n), length and width drawn per instance

def threshold_coefficient(a2, gm_id):
    return math.sqrt(a2) / gm_id  # A_VT = a / (gm/Id)

def offset_sigma(a_vt, area_side):
    return math.sqrt(2) * a_vt / math.sqrt(area_side)  # sigma(v_os) = sqrt(2) A_VT / sqrt(W L)

def offset_error(slope, gm_id, gds_id, v_os):
    return (slope * gm_id - gds_id) * v_os  # the OTA offset lifts v_rd: feed follows by slope, replica by gds/gm

def resistor_error(gm_id, v_off, d_r1a, d_rs):
    return -gm_id * v_off * (d_r1a - d_rs)  # v_off = R1a / R_s (v_d - v_rd)


# NOISE

def total_noise(contributions):
    return math.sqrt(sum(value ** 2 for value in contributions))  # v_n = sqrt(sum v_k^2)


# NOMINAL OPERATING POINT

@dataclass
class Range:
    cells: int  # mirror cells steered to the replica
    gm_id: float  # of the unit at the range density, at the replica drain (1/V)
    g_secant: float  # (I(v_d) - I(v_rd)) / I(v_rd) / (v_d - v_rd) of the unit (1/V)
    offset_curve: tuple  # driver drain voltages and the gate offset across R1a at each (V)


def offset_at(curve, v_d):
    drains, offsets = curve
    if not drains[0] <= v_d <= drains[-1]:
        raise MeasureError(f"driver drain {v_d:.4f} V is outside the feed run's sweep")
    return float(np.interp(v_d, drains, offsets))


def solve(ref, ota, load, ratio, cells_gds_id, rng):
    """Driver current of one range. ref and ota hold the block runs' figures in volts and amperes,
    load the PA supply and the choke. The drain voltage and the current are solved together."""
    v_rd = replica_drain(load["vdd"], ref["divider_drop"], ota["offset"])
    v_sd = cell_drop(ref["divider_drop"], ota["offset"], ota["switch_drop"])
    i_cell = trimmed_cell(cell_current(ref["i_ref"], mirror_ratio(ref["i_cell"], ref["i_ref"]),
                                       cells_gds_id, v_sd, ref["cell_drop"]), ref["gain8"])
    i_rep = replica_current(i_cell, rng.cells)

    i_drv = ratio * i_rep
    for _ in range(50):
        v_d = driver_drain(load["v_pa"], load["r_choke"], i_drv)
        e_d = drain_error(rng.g_secant, v_d, v_rd)
        v_off = offset_at(rng.offset_curve, v_d)
        e_g = gate_error(rng.gm_id, v_off)
        new = driver_current(ratio, i_rep, e_d, e_g)
        if abs(new - i_drv) < 1e-9 * i_drv:
            break
        i_drv = new
    else:
        raise MeasureError("the driver current and drain voltage did not converge")

    return {"i_drv": new, "i_rep": i_rep, "i_cell": i_cell, "v_d": v_d, "v_rd": v_rd,
            "e_d": e_d, "e_g": e_g, "v_off": v_off,
            "tracking_pct": tracking_pct(new, ratio, i_rep)}


# MONTE CARLO

def montecarlo(nominal, spread, samples, seed):
    """Tracking (%) and ratio of `samples` draws around the nominal model of one corner.

    nominal: tracking_pct and the ratio of the two ranges, the slope of the gate offset
    against v_d, gm/Id, gds/Id and v_off of each range. spread: the sigma of each
    source from the pair runs and the netlist's instance counts. Every draw is shared by
    both ranges, since both ranges use the same devices."""
    generator = np.random.default_rng(seed)
    draw = lambda: generator.standard_normal(samples)

    replica_vt, replica_l = draw(), draw()
    driver_vt, driver_l = draw(), draw()
    ota = draw() * spread["ota_offset"]
    r1a, rs = draw() * spread["r1a"], draw() * spread["rs"]
    cell_fixed, cell_steered = draw(), draw()

    tracking = {}
    for name in ("hi", "lo"):
        point = nominal[name]
        replica = spread[f"replica_vt_{name}"] * replica_vt + spread[f"replica_l_{name}"] * replica_l
        driver = spread[f"driver_vt_{name}"] * driver_vt + spread[f"driver_l_{name}"] * driver_l
        e_os = offset_error(point["slope"], point["gm_id"], point["gds_id"], ota)
        e_r = resistor_error(point["gm_id"], point["v_off"], r1a, rs)
        tracking[name] = ((1 + point["tracking_pct"] / 100) * (1 + driver - replica)
                          * (1 + e_os) * (1 + e_r) - 1)

    # one fixed unit against three steered ones, two cells each
    fixed = spread["cell"] / math.sqrt(2) * cell_fixed
    steered = spread["cell"] / math.sqrt(6) * cell_steered
    mirror = (1 + fixed) / (1 + (fixed + 3 * steered) / 4)

    nominal_ratio = nominal["ratio"] / ((1 + nominal["lo"]["tracking_pct"] / 100)
                                        / (1 + nominal["hi"]["tracking_pct"] / 100))
    ratio = nominal_ratio * mirror * (1 + tracking["lo"]) / (1 + tracking["hi"])
    return {"track_hi_pct": 100 * tracking["hi"], "track_lo_pct": 100 * tracking["lo"],
            "ratio": ratio}


def summary(values):
    mean, sigma = float(np.mean(values)), float(np.std(values))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


# TRIM STAGE

TRIM_FIXED = 24  # xc0..xc23, always into nd
TRIM_STEERED = 15  # xt0..xt14, into nd while th_k is high
TRIM_CELLS = TRIM_FIXED + TRIM_STEERED
TRIM_RESET = 8  # caurb_trim's code after reset


def trim_cells(code):
    return TRIM_FIXED + code  # n(k) = 24 + k cells into nd


def nd_currents(cells):
    """Current into nd at codes 0 to 15, in nominal cells. cells holds every cell's current
    over the nominal one along its last axis, the fixed cells first, then xt0 to xt14."""
    cells = np.asarray(cells, dtype=float)
    if cells.ndim < 1 or cells.shape[-1] != TRIM_CELLS:
        raise MeasureError(f"the trim stage has {TRIM_CELLS} cells, not {cells.shape[-1:]}")
    if not np.all(np.isfinite(cells)):
        raise MeasureError("a trim cell current is NaN or inf")
    fixed = cells[..., :TRIM_FIXED].sum(axis=-1, keepdims=True)
    steered = np.cumsum(cells[..., TRIM_FIXED:], axis=-1)
    return np.concatenate([fixed, fixed + steered], axis=-1)  # sum of the 24 + k cells


def code_currents(i_reset, cells, mirror_gain=1.0):
    """I(k) = I(8) sum(cells into nd at k) / 32 g_m, at every code k, with I(8) the nominal
    current at the reset code and g_m the NMOS mirror's gain."""
    gain = np.asarray(mirror_gain, dtype=float)[..., np.newaxis]
    return i_reset * nd_currents(cells) / trim_cells(TRIM_RESET) * gain


def trim_steps(currents):
    """step(k) = (I(k) - I(k-1)) / I(8) for codes 1 to 15, each against its own I(8)."""
    currents = np.asarray(currents, dtype=float)
    return np.diff(currents, axis=-1) / currents[..., TRIM_RESET:TRIM_RESET + 1]


def monotonic(steps):
    return np.all(np.asarray(steps) > 0, axis=-1)  # every step positive


def code_prediction(i_reset, gain_code, gain_reset):
    """Driver current at another code from the trim stage's block run: I(k) = I(8) g(k) / g(8)."""
    if not all(math.isfinite(value) and value > 0 for value in (i_reset, gain_code, gain_reset)):
        raise MeasureError("the trim prediction needs positive, finite currents and gains")
    return i_reset * gain_code / gain_reset


TRIM_LAST = TRIM_STEERED  # code 15
TRIM_ENDS = (0, TRIM_LAST)


def code_density(code):
    return math.log(trim_cells(code) / trim_cells(TRIM_RESET))  # u(k) = ln(n(k) / n(8))


def move_weights():
    """Weights w0(k) and w15(k) that spread the moves of an error from code 8 to codes 0 and 15
    over every code: quadratic in u(k), zero at code 8 and one at their own end."""
    u = np.array([code_density(code) for code in range(TRIM_LAST + 1)])
    u0, u15 = (code_density(code) for code in TRIM_ENDS)
    w0 = u * (u - u15) / (u0 * (u0 - u15))
    w15 = u * (u - u0) / (u15 * (u15 - u0))
    return w0, w15


def covariance_root(covariance):
    """R with R R^T = C for a symmetric, positive semi-definite C."""
    covariance = np.asarray(covariance, dtype=float)
    if covariance.ndim != 2 or covariance.shape[0] != covariance.shape[1]:
        raise MeasureError(f"a covariance must be square, not {covariance.shape}")
    if not np.all(np.isfinite(covariance)):
        raise MeasureError("a covariance holds NaN or inf")
    if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
        raise MeasureError("a covariance must be symmetric")
    values, vectors = np.linalg.eigh(covariance)
    if values.min() < -1e-9 * max(values.max(), 0.0):
        raise MeasureError(f"a covariance has a negative eigenvalue ({values.min():.3g})")
    return vectors * np.sqrt(np.clip(values, 0, None))


def code_moves(covariance, samples, generator):
    """e(k) - e(8) at every code of an error that follows the code: e(k) = w0(k) x0 + w15(k) x15,
    with (x0, x15) drawn with the 2 by 2 covariance of its moves to codes 0 and 15."""
    root = covariance_root(covariance)
    if root.shape != (2, 2):
        raise MeasureError(f"the moves to codes 0 and 15 need a 2 by 2 covariance, not {root.shape}")
    ends = generator.standard_normal((samples, 2)) @ root.T
    w0, w15 = move_weights()
    return ends[:, :1] * w0 + ends[:, 1:] * w15


def trim_montecarlo(cell_sigma, nmos_sigma, samples, seed, moves=None):
    """Steps and code ratios of `samples` trim stages. Each cell draws its own relative error
    with the trim cell's sigma, and xnd and xnm draw theirs with the NMOS mirror device's.
    moves is the covariance of what the errors after the cells move from code 8 to codes 0
    and 15, as the density follows the code (code_moves). Without it they move every code
    alike and drop out."""
    if not (cell_sigma >= 0 and nmos_sigma >= 0) or samples < 1:
        raise MeasureError("the trim Monte Carlo needs sigmas of 0 or more and one sample or more")
    generator = np.random.default_rng(seed)
    cells = 1 + cell_sigma * generator.standard_normal((samples, TRIM_CELLS))
    nd, nm = 1 + nmos_sigma * generator.standard_normal((2, samples))
    currents = code_currents(1.0, cells, nm / nd)
    if moves is not None:
        currents = currents * (1 + code_moves(moves, samples, generator))

    steps = trim_steps(currents)
    return {"steps": steps, "monotonic": monotonic(steps), "c8": currents[:, TRIM_RESET],
            "c0": currents[:, 0] / currents[:, TRIM_RESET],
            "c15": currents[:, -1] / currents[:, TRIM_RESET]}


def trim_summary(result):
    """Worst steps over every code and sample, and the spread of I(0)/I(8), I(8) against its
    nominal value and I(15)/I(8), all in percent."""
    steps = result["steps"]
    pooled = summary(steps)
    out = {"step_min_pct": 100 * float(np.min(steps)), "step_max_pct": 100 * float(np.max(steps)),
           "step_low_pct": 100 * pooled["low"], "step_high_pct": 100 * pooled["high"],
           "monotonic_pct": 100 * float(np.mean(result["monotonic"]))}
    for name in ("c0", "c8", "c15"):
        stats = summary(result[name])
        out[f"{name}_mean_pct"] = 100 * stats["mean"]
        out[f"{name}_sigma_pct"] = 100 * stats["sigma"]
    return out
