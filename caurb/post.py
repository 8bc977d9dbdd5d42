"""Bench post scripts: read what a deck wrote in $SIGNOFF_DIR and print its figures."""

import os
import sys

import numpy as np

from .measure import (MeasureError, cycle_average, phase_margin, read_wrdata,
                      settling_time, worst)

US = 1e-6


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def load(name):
    return read_wrdata(os.path.join(run_dir(), name))


def operating_point(data, name):
    values = data[name]
    if np.ptp(values) != 0:
        raise MeasureError(f"{name} is not one constant operating point")
    return float(values[0])


def toggle():
    data = load("toggle.dat")
    t, idrv = data["time"], data["idrv"]
    fall, rise = 5 * US, 15 * US

    low = t <= rise
    t_down = settling_time(t[low], idrv[low], operating_point(data, "op_lo"), fall)
    t_up = settling_time(t, idrv, operating_point(data, "op_hi"), rise)
    return {"t_down_us": t_down / US, "t_up_us": t_up / US}


def columns(data, *names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)} in the record")
    return [data[name] for name in names]


def burst():
    # the last of the deck's five edges, 2 us apart
    # each file ends in the range that it is named for
    last_edge = 13 * US
    figures = {}
    for label in ("hi", "lo"):
        data = load(f"burst_{label}.dat")
        t, idrv, _ = columns(data, "time", "idrv", "op")
        target = operating_point(data, "op")
        figures[f"t_burst_{label}_us"] = settling_time(t, idrv, target, last_edge) / US
    figures["t_burst_us"] = worst([figures["t_burst_hi_us"], figures["t_burst_lo_us"]], "max")
    return figures


def ramp():
    figures = {}
    starts = []
    for label in ("hi", "lo"):
        data = load(f"ramp_{label}.dat")
        t, idrv = data["time"], data["idrv"]
        target = operating_point(data, "op")

        figures[f"t_{label}_us"] = settling_time(t, idrv, target, 0.0) / US
        starts.append(100 * idrv[-1] / target)
        if label == "hi":
            # idle current over the last 5 us, once the loop has settled
            figures["ibias_ma"] = 1e3 * float(np.mean(data["ibias"][t >= t[-1] - 5 * US]))

    # one row judges both ranges, so the value farther from 100% is printed
    deviations = [start - 100 for start in starts]
    figures["start_pct"] = 100 + deviations[int(np.argmax(np.abs(deviations)))]
    return figures


def stb():
    figures = {}
    for label in ("hi", "lo"):
        data = load(f"stb_{label}.dat")
        pm, ugb = phase_margin(data["frequency"], data["tloop"])
        figures[f"pm_{label}_deg"] = pm
        figures[f"ugb_{label}_mhz"] = ugb / 1e6
    return figures


def rect():
    figures = {}
    for label in ("hi", "lo"):
        data = load(f"rect_{label}.dat")
        t, vgr = data["time"], data["vgr"]
        quiet = operating_point(data, "vgr_quiet")
        level = cycle_average(t, vgr, 2.4e9, 100, t_end=float(data["t_end"][0]))
        figures[f"dv_{label}_mv"] = abs(level - quiet) * 1e3
    return figures


# benches/trim_step.sp: code k is loaded at TRIM_FIRST + k TRIM_PERIOD
TRIM_FIRST = 1 * US
TRIM_PERIOD = 6 * US
TRIM_CODES = 16
TRIM_CENTRE = 8
TRIM_FINAL = 0.5 * US          # each code's settled current, the mean over the last 0.5 us
TRIM_TOL = 0.02


def trim_codes(t, idrv):
    """Settled current and settling time of every code, in load order."""
    if t[-1] < TRIM_FIRST + TRIM_CODES * TRIM_PERIOD - 0.1 * US:
        raise MeasureError(f"the record ends at {t[-1] / US:.4g} us, before the last code settled")
    finals, times = [], []
    for code in range(TRIM_CODES):
        start = TRIM_FIRST + code * TRIM_PERIOD
        end = min(start + TRIM_PERIOD, t[-1])
        # from the last point at or before the load
        first = t[max(np.searchsorted(t, start, side="right") - 1, 0)]
        window = (t >= first) & (t <= end)
        tail = window & (t >= end - TRIM_FINAL)
        if tail.sum() < 2:
            raise MeasureError(f"code {code}: no points in its last 0.5 us")
        final = float(np.mean(idrv[tail]))
        finals.append(final)
        times.append(settling_time(t[window], idrv[window], final, start, tol=TRIM_TOL,
                                   hold=TRIM_FINAL))
    return np.array(finals), np.array(times)


def trim():
    data = load("trim.dat")
    t, idrv = columns(data, "time", "idrv")
    finals, times = trim_codes(t, idrv)
    centre = finals[TRIM_CENTRE]
    steps = 100 * np.diff(finals) / centre
    figures = {
        "step_min_pct": worst(steps, "min"),
        "step_max_pct": worst(steps, "max"),
        "settle_max_us": worst(times, "max") / US,
        "scale0_pct": 100 * finals[0] / centre,
        "scale15_pct": 100 * finals[-1] / centre,
        "idrv_c8_ma": 1e3 * centre,
    }
    return figures


# benches/trim_glitch.sp: reset holds code 8, then code 7 is loaded and code 8 after it
GLITCH_LOADS = {"down": 1 * US, "up": 4 * US}
GLITCH_END = 7 * US
GLITCH_WINDOW = 50e-9
GLITCH_LEVEL = 0.4 * US        # a settled current, the mean over the 0.4 us before a load or the end
GLITCH_DRIFT = 5e-5            # most a settled current may move between the halves of its 0.4 us


def window_mean(t, y, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.trapezoid(values, times) / (end - start))


def settled_level(t, idrv, end):
    start, middle = end - GLITCH_LEVEL, end - GLITCH_LEVEL / 2
    if t[0] > start:
        raise MeasureError(f"the record starts at {t[0] / US:.4g} us, after {start / US:.4g} us")
    if t[-1] < end - 1e-12:
        raise MeasureError(f"the record ends at {t[-1] / US:.4g} us, before the current settled"
                           f" at {end / US:.4g} us")
    first, second = window_mean(t, idrv, start, middle), window_mean(t, idrv, middle, end)
    level = (first + second) / 2
    if not level > 0:
        raise MeasureError(f"the current before {end / US:.4g} us is {level:.4g} A, not positive")
    if abs(second - first) > GLITCH_DRIFT * level:
        raise MeasureError(f"the current before {end / US:.4g} us still moves"
                           f" {100 * (second - first) / level:.3g}% in 0.2 us, not settled")
    return level


def glitch():
    data = load("glitch.dat")
    t, idrv = columns(data, "time", "idrv")
    if (np.diff(t) < 0).any():
        raise MeasureError("time is not monotonic in the record")

    loads = list(GLITCH_LOADS.items())
    ends = [start for _, start in loads[1:]] + [GLITCH_END]
    before = settled_level(t, idrv, loads[0][1])
    figures = {}
    for (label, start), end in zip(loads, ends):
        final = settled_level(t, idrv, end)
        stop = start + GLITCH_WINDOW
        inside = (t > start) & (t < stop)
        values = np.concatenate(([np.interp(start, t, idrv)], idrv[inside],
                                 [np.interp(stop, t, idrv)]))
        excursion = float(np.max(np.abs(values - final)))
        # the part of the excursion outside the span from the old current to the new
        beyond = max(0.0, float(values.max()) - max(before, final),
                     min(before, final) - float(values.min()))
        figures[f"glitch_{label}_pct"] = 100 * excursion / final
        figures[f"glitch_{label}_ua"] = 1e6 * excursion
        figures[f"step_{label}_pct"] = 100 * abs(final - before) / final
        figures[f"beyond_{label}_pct"] = 100 * beyond / final
        before = final
    figures["glitch_max_pct"] = worst([figures[f"glitch_{label}_pct"] for label, _ in loads], "max")
    figures["beyond_max_pct"] = worst([figures[f"beyond_{label}_pct"] for label, _ in loads], "max")
    return figures


BENCHES = {"toggle": toggle, "trim": trim, "glitch": glitch, "burst": burst, "ramp": ramp, "stb": stb,
           "rect": rect}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m caurb.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
