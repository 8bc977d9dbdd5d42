import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

# REFERENCE AND MIRROR

def mirror_ratio(i_cell, i_ref):
    return i_cell / i_ref  # m = I_cell / I_ref

def cell_current(i_ref, ratio, gds_id, v_sd, v_sd_bench):
    return ratio * i_ref * (1 + gds_id * (v_sd - v_sd_bench))  # I_cell = m I_ref (1 + g_p (V_sd - V_sd,bench))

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
    i_cell = cell_current(ref["i_ref"], mirror_ratio(ref["i_cell"], ref["i_ref"]), cells_gds_id,
                          v_sd, ref["cell_drop"])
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
