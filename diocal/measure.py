import io
import os
import sys
import warnings
from pathlib import Path

import numpy as np

USAGE = "usage: python3 -m diocal.measure {calibrate,calibrate_read,core,coupling,dac,dac_current,fine,preset,startup} [--dir DIR]"

MIN_SWING = 0.1
GLITCH = 2e-9
REFERENCE_PERIODS = 16
START_EDGES = 8
NOMINAL_HZ = 512e6
TIME_SLACK = 1e-6
CODE_BITS = 6
CARRY_CODES = 8
DAC_PERIODS = 3
# frequencies are timed on the falling edge of clk, supply steps on both edges
CLK_EDGE = "falling"
EDGES = ("rise", "fall")

CALIBRATE_COLUMNS = ["time", "clk", "clk_ref", "rst_n", "done", "vctrl", "vcal", "vdd", "idd"] + [
    f"code{bit}" for bit in range(CODE_BITS)
]
CALIBRATE_SCHEDULE = [
    "cal_cycles", "t_up", "t_down", "t_nominal", "t_read", "t_steps", "step_count", "step_pitch",
    "step_chirp", "t_level1", "t_level2", "t_end", "periods",
]
CAL_PERIODS = 16
# a period this much longer than its window's median means the clock stalled
LONG_PERIOD = 1.5
# the largest gap between the ring phases at which the supply steps land, in periods
PHASE_GAP = 0.5
LEVEL_SPAN = 0.2
# the vctrl step at hold release is the line through the first nanoseconds after release,
# taken back to the release, against vctrl just before it
RELEASE_BEFORE = (-3e-9, -1e-9)
RELEASE_AFTER = (3e-9, 8e-9)


class MeasureError(Exception):
    pass


def fail(message):
    raise MeasureError(message)


# waveform file

def read_waveform(path, names):
    if not path.is_file():
        fail(f"{path} not found")
    data = path.read_bytes()
    if not data.strip():
        fail(f"{path} is empty")
    if not data.endswith(b"\n"):
        fail(f"{path} is truncated, its last row has no line end")

    number, header, body = split_header(data, path)
    if not header or header[0] != "time":
        fail(f"{path.name} line {number}: the header must start with time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        fail(f"{path.name} names column {', '.join(repeated)} more than once")
    index = {name: find_column(header, name, path) for name in names}

    values = parse_rows(body, len(header), path, number)
    time = values[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        line = row_line(body, bad[0] + 1, number)
        fail(f"{path.name} line {line}: time {time[bad[0] + 1]:.8e} s does not increase")
    return {name: values[:, column] for name, column in index.items()}


def split_header(data, path):
    # leading # lines are skipped for the provenance line of the test cases, ngspice writes none
    start, number = 0, 1
    while data.startswith(b"#", start):
        start = data.index(b"\n", start) + 1
        number += 1
    if start >= len(data):
        fail(f"{path.name} has no header line")
    end = data.index(b"\n", start)
    header = data[start:end].decode("ascii", "replace").lower().split()
    return number, header, data[end + 1:]


def find_column(header, name, path):
    for candidate in (name, f"v({name})"):
        if candidate in header:
            return header.index(candidate)
    fail(f"{path.name} has no column {name} (columns: {' '.join(header)})")


def parse_rows(body, width, path, number):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            values = np.loadtxt(io.BytesIO(body), comments=None, ndmin=2)
    except ValueError as error:
        fail(describe_bad_row(body, width, path, number) or f"{path.name}: {error}")

    if len(values) < 2:
        fail(f"{path.name} holds {len(values)} data rows")
    if values.shape[1] != width:
        fail(f"{path.name}: rows have {values.shape[1]} fields where the header names {width}")
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        line = row_line(body, row, number)
        fail(f"{path.name} line {line}: field {column + 1} is {values[row, column]}, not a finite number")
    return values


def describe_bad_row(body, width, path, number):
    for line, text in enumerate(body.split(b"\n"), number + 1):
        fields = text.split()
        if fields and len(fields) != width:
            return f"{path.name} line {line}: {len(fields)} fields where the header names {width}"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"{path.name} line {line}: {field.decode('ascii', 'replace')!r} is not a number"
    return None


def row_line(body, row, number):
    lines = [line for line, text in enumerate(body.split(b"\n"), number + 1) if text.strip()]
    return lines[row]


def require_time(time, when, name):
    if time[-1] < when - TIME_SLACK * abs(when):
        fail(f"the waveform ends at {time[-1]:.6g} s, before {name} at {when:.6g} s")


# schedule

def read_schedule(folder, names):
    path = folder / "run.log"
    if not path.is_file():
        fail(f"{path} not found")
    schedule = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].lower() != "schedule":
            continue
        pairs = fields[1:]
        if not pairs or len(pairs) % 2:
            fail(f"run.log line {number}: a schedule line needs NAME VALUE pairs")
        for name, text in zip(pairs[::2], pairs[1::2]):
            value = to_number(text)
            if value is None:
                fail(f"run.log line {number}: schedule value {text!r} of {name} is not a number")
            name = name.lower()
            if schedule.get(name, value) != value:
                fail(f"run.log line {number}: schedule {name} is given twice with different values")
            schedule[name] = value

    missing = [name for name in names if name not in schedule]
    if missing:
        fail(f"run.log has no schedule entry for {', '.join(missing)}")
    return schedule


def to_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def whole(schedule, name, minimum=1):
    value = schedule[name]
    if value != round(value) or value < minimum:
        fail(f"schedule {name} must be a whole number of at least {minimum}, not {value:g}")
    return int(round(value))


def require_order(schedule, names):
    for earlier, later in zip(names, names[1:]):
        if not schedule[earlier] < schedule[later]:
            fail(f"schedule {later} ({schedule[later]:g} s) must come after "
                 f"{earlier} ({schedule[earlier]:g} s)")


# crossings and segments

def levels(x):
    return np.percentile(x, [1, 99])


def threshold(x, name):
    low, high = levels(x)
    if high - low < MIN_SWING:
        fail(f"{name} never switches (1st and 99th percentiles {low:.3g} V and {high:.3g} V)")
    return (low + high) / 2


def crossing_times(t, x, level, index):
    return t[index] + (level - x[index]) * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def rising(t, x, level):
    above = x > level
    return crossing_times(t, x, level, np.flatnonzero(~above[:-1] & above[1:]))


def falling(t, x, level):
    above = x > level
    return crossing_times(t, x, level, np.flatnonzero(above[:-1] & ~above[1:]))


def rising_edges(wave, name):
    return rising(wave["time"], wave[name], threshold(wave[name], name))


def clk_edges(wave):
    crossings = {"rising": rising, "falling": falling}[CLK_EDGE]
    return crossings(wave["time"], wave["clk"], threshold(wave["clk"], "clk"))


def both_edges(wave):
    level = threshold(wave["clk"], "clk")
    return {"rise": rising(wave["time"], wave["clk"], level), "fall": falling(wave["time"], wave["clk"], level)}


def alive(inside, end, what):
    period = np.diff(inside)
    median = np.median(period)
    long = np.flatnonzero(period > LONG_PERIOD * median)
    if long.size:
        k = long[0]
        fail(f"{what} holds a period of {period[k] * 1e9:.4g} ns from {inside[k]:.6g} s, "
             f"more than {LONG_PERIOD:g} times its median of {median * 1e9:.4g} ns")
    if end - inside[-1] > LONG_PERIOD * median:
        fail(f"{what} has no {CLK_EDGE} clk edge after {inside[-1]:.6g} s, "
             f"{(end - inside[-1]) * 1e9:.4g} ns before its end")
    return inside


def last_periods(edges, start, end, periods, what):
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < periods + 1:
        fail(f"{what} holds {inside.size} {CLK_EDGE} clk edges, {periods + 1} are needed")
    return alive(inside[-periods - 1:], end, what)


def all_periods(edges, start, end, periods, what):
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < periods + 1:
        fail(f"{what} holds {inside.size} {CLK_EDGE} clk edges, at least {periods + 1} are needed")
    return alive(inside, end, what)


def frequency(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def time_mean(t, x, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, x)
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start)


# calibrate

def calibrate(folder):
    schedule = read_schedule(folder, CALIBRATE_SCHEDULE)
    periods = whole(schedule, "periods")
    require_order(schedule, ["t_up", "t_down", "t_nominal", "t_steps", "t_level1", "t_level2", "t_end"])
    wave, clk, cal, read = calibration_read(folder, schedule)
    f_cal = frequency(cal)

    up = last_periods(clk, schedule["t_up"], schedule["t_down"], periods, "segment t_up")
    down = last_periods(clk, schedule["t_down"], schedule["t_nominal"], periods, "segment t_down")
    slope, duty_slope = pushing(wave, clk, schedule)
    figures = {
        "freq_mhz": read["freq_mhz"],
        "idd_ma": read["idd_ma"],
        "done_cycles": read["done_cycles"],
        "duty_pct": read["duty_pct"],
        "duty_shift_pct": duty_slope * 0.1 * 100,
        "tune_up_pct": (frequency(up) / f_cal - 1) * 100,
        "tune_down_pct": (1 - frequency(down) / f_cal) * 100,
        "push_pct_per_v": slope / f_cal * 100,
        "vctrl_read_mv": read["vctrl_read_mv"],
        "vctrl_step_mv": read["vctrl_step_mv"],
    }
    figures.update(step_figures(both_edges(wave), schedule))
    figures.update({name: read[name] for name in ("hold_step_pct", "final_code")})
    return figures


def calibrate_read(folder):
    # the calibration alone, from a run of the calibrate deck that ends after the calibrated read
    schedule = read_schedule(folder, ["cal_cycles", "t_up", "t_end", "periods"])
    require_order(schedule, ["t_up", "t_end"])
    return calibration_read(folder, schedule)[3]


def calibration_read(folder, schedule):
    periods = whole(schedule, "periods")
    cycles = whole(schedule, "cal_cycles")
    wave = read_waveform(folder / "calibrate.txt", CALIBRATE_COLUMNS)
    t = wave["time"]
    require_time(t, schedule["t_end"], "t_end")
    clk = clk_edges(wave)

    t_rst, t_done, t_ref = reset_to_done(wave)
    t_cal = t_rst + cycles * t_ref
    if not t_done < t_cal <= schedule["t_up"]:
        fail(f"the calibrated window from done at {t_done:.6g} s to {cycles} reference cycles after "
             f"reset release at {t_cal:.6g} s must close by t_up at {schedule['t_up']:.6g} s")

    cal = all_periods(clk, t_done, t_cal, CAL_PERIODS, "the calibrated window")
    f_cal = frequency(cal)
    figures = {
        "freq_mhz": f_cal / 1e6,
        "idd_ma": time_mean(t, wave["idd"], cal[0], cal[-1]) * 1e3,
        "done_cycles": (t_done - t_rst) / t_ref,
        "duty_pct": duty(wave, cal) * 100,
        "vctrl_read_mv": (time_mean(t, wave["vctrl"] - wave["vcal"], cal[0], cal[-1])) * 1e3,
        "vctrl_step_mv": release_step(t, wave["vctrl"], t_done) * 1e3,
    }
    figures.update(hold_figures(wave, clk, schedule, t_done, f_cal, periods))
    return wave, clk, cal, figures


def release_step(t, x, when):
    before = (t >= when + RELEASE_BEFORE[0]) & (t <= when + RELEASE_BEFORE[1])
    after = (t >= when + RELEASE_AFTER[0]) & (t <= when + RELEASE_AFTER[1])
    if np.count_nonzero(after) < 3 or t[-1] < when + RELEASE_AFTER[1]:
        fail(f"vctrl has fewer than 3 samples from {RELEASE_AFTER[0] * 1e9:g} to "
             f"{RELEASE_AFTER[1] * 1e9:g} ns after hold release at {when:.6g} s")
    if not np.any(before):
        fail(f"vctrl has no sample from {-RELEASE_BEFORE[0] * 1e9:g} to {-RELEASE_BEFORE[1] * 1e9:g} ns "
             f"before hold release at {when:.6g} s")
    line = np.polyfit(t[after] - when, x[after], 1)
    held = time_mean(t, x, when + RELEASE_BEFORE[0], when + RELEASE_BEFORE[1])
    return line[1] - held


def duty(wave, timed, what="the calibrated window"):
    # the share of each period that clk spends above the middle of its own swing in the window.
    # The whole run's threshold would not do, because clk swings to each supply level in turn.
    t, clk = wave["time"], wave["clk"]
    inside = (t >= timed[0]) & (t <= timed[-1])
    level = threshold(clk[inside], f"clk over {what}")
    ends = {"rising": rising, "falling": falling}[CLK_EDGE](t, clk, level)
    starts = {"rising": falling, "falling": rising}[CLK_EDGE](t, clk, level)

    # the period bounds again at this level, each the crossing nearest its timed edge
    if ends.size < 2:
        fail(f"clk does not cross the middle of its swing over {what}")
    after = np.clip(np.searchsorted(ends, timed), 1, ends.size - 1)
    nearer = np.where(np.abs(ends[after] - timed) < np.abs(ends[after - 1] - timed), after, after - 1)
    bounds = ends[nearer]
    if np.any(np.abs(bounds - timed) > np.min(np.diff(timed)) / 4):
        fail(f"clk's edges over {what} move by more than a quarter period between thresholds")

    other = starts[(starts > bounds[0]) & (starts < bounds[-1])]
    if other.size != bounds.size - 1 or np.any(other >= bounds[1:]) or np.any(other <= bounds[:-1]):
        fail(f"clk does not cross back exactly once in each period of {what}")
    high = bounds[1:] - other if CLK_EDGE == "falling" else other - bounds[:-1]
    return np.sum(high) / (bounds[-1] - bounds[0])


def pushing(wave, clk, schedule):
    ends = [schedule[name] for name in ("t_steps", "t_level2", "t_end")]
    span = schedule["t_read"]
    if span <= 0 or span > min(schedule["t_level2"] - schedule["t_level1"], schedule["t_end"] - schedule["t_level2"]):
        fail("schedule t_read must be positive and shorter than each supply level")
    f, v, high = [], [], []
    for end, name in zip(ends, ("t_steps", "t_level2", "t_end")):
        what = f"the supply level read before {name}"
        edges = all_periods(clk, end - span, end, 2, what)
        f.append(frequency(edges))
        v.append(time_mean(wave["time"], wave["vdd"], edges[0], edges[-1]))
        high.append(duty(wave, edges, what))
    v = np.array(v)
    if v.max() - v.min() < LEVEL_SPAN or np.min(np.abs(v[:, None] - v[None, :]) + np.eye(3)) < LEVEL_SPAN / 4:
        fail(f"the supply levels {', '.join(f'{x:.4g}' for x in v)} V are not three levels spread "
             f"over at least {LEVEL_SPAN:g} V")
    # frequency and duty cycle per volt of vdd
    return np.polyfit(v, f, 1)[0], np.polyfit(v, high, 1)[0]


def reset_to_done(wave):
    release = rising_edges(wave, "rst_n")
    if not release.size:
        fail("rst_n never rises")
    t_rst = release[0]

    reference = rising_edges(wave, "clk_ref")
    if reference.size < 2:
        fail(f"clk_ref has {reference.size} rising edges, 2 are needed")
    t_ref = (reference[-1] - reference[0]) / (reference.size - 1)

    done = rising_edges(wave, "done")
    done = done[done > t_rst]
    if not done.size:
        fail("done never rises after rst_n is released")
    return t_rst, done[0], t_ref


# supply steps

def step_edges(schedule):
    count = whole(schedule, "step_count", minimum=2)
    k = np.arange(count)
    return schedule["t_steps"] + schedule["step_pitch"] * k + schedule["step_chirp"] * k * (k - 1) / 2


def step_figures(clk, schedule):
    # clk holds the rising and the falling crossings, each timed on its own
    edges = step_edges(schedule)
    ends = np.append(edges[1:], schedule["t_level1"])
    if np.any(ends <= edges):
        fail("step edges must rise in time and come before t_level1")

    deviation, gaps = {}, []
    for name in EDGES:
        results = [step_deviation(clk[name], edge, end, k, name) for k, (edge, end) in enumerate(zip(edges, ends))]
        deviation[name] = np.array([value for value, _ in results])
        gaps.append(phase_gap(np.array([phase for _, phase in results])))
    gap = max(gaps)
    if gap > PHASE_GAP:
        fail(f"the supply steps land within {1 - gap:.3g} of a period of one another, "
             f"their phases leave a gap of {gap:.3g} periods")
    worst = np.maximum(deviation["rise"], deviation["fall"])
    return {
        "step_dev_pct": worst.max(),
        "step_dev_rise_pct": deviation["rise"].max(),
        "step_dev_fall_pct": deviation["fall"].max(),
        "step_dev_away_pct": worst[0::2].max(),
        "step_dev_back_pct": worst[1::2].max(),
        "step_phase_gap": gap,
    }


def step_deviation(clk, edge, end, k, name=None):
    name = name or CLK_EDGE
    before = np.searchsorted(clk, edge)
    if before < REFERENCE_PERIODS + 1:
        fail(f"step edge {k} has {before} {name} clk edges before it, {REFERENCE_PERIODS + 1} are needed")
    reference = (clk[before - 1] - clk[before - 1 - REFERENCE_PERIODS]) / REFERENCE_PERIODS
    phase = (edge - clk[before - 1]) / reference

    inside = clk[before - 1:np.searchsorted(clk, end, side="right")]
    if inside.size < 2:
        fail(f"no full clk period follows step edge {k}")
    long = np.flatnonzero(np.diff(inside) > LONG_PERIOD * reference)
    if long.size:
        fail(f"the window of step edge {k} holds a period of {np.diff(inside)[long[0]] * 1e9:.4g} ns "
             f"from {inside[long[0]]:.6g} s, more than {LONG_PERIOD:g} times the period before it")
    if end - inside[-1] > LONG_PERIOD * reference:
        fail(f"the window of step edge {k} has no {name} clk edge after {inside[-1]:.6g} s, "
             f"{(end - inside[-1]) * 1e9:.4g} ns before its end")

    # a period that ends after the window belongs to the next step, or to the pushing levels after the last
    period = np.diff(clk)
    after = (clk[1:] > edge) & (clk[1:] <= end)
    return np.max(np.abs(period[after] / reference - 1)) * 100, phase


def phase_gap(phases):
    ordered = np.sort(phases % 1)
    return np.max(np.diff(np.append(ordered, ordered[0] + 1)))


# hold release

def hold_figures(wave, clk, schedule, t_done, f_cal, periods):
    t = wave["time"]
    bits = [wave[f"code{bit}"] for bit in range(CODE_BITS)]
    # a constant bit has no separate low and high levels, so it is compared with the
    # threshold of done, which is driven from the same logic supply
    fallback = threshold(wave["done"], "done")
    limits = [bit_threshold(x, fallback) for x in bits]
    final = int(read_code(t, bits, limits, schedule["t_up"]))

    starts, ends, codes = merge_glitches(*code_intervals(t, bits, limits))
    held = np.flatnonzero((codes == final) & (starts < t_done))
    if not held.size:
        fail(f"code {final} is never held for {GLITCH * 1e9:g} ns before done")
    start, end = starts[held[-1]], min(ends[held[-1]], t_done)
    f_hold = frequency(last_periods(clk, start, end, periods, f"the hold interval of code {final}"))
    return {"hold_step_pct": (f_cal / f_hold - 1) * 100, "final_code": final}


def bit_threshold(x, fallback):
    low, high = levels(x)
    return (low + high) / 2 if high - low >= MIN_SWING else fallback


def read_code(t, bits, limits, when):
    code = 0
    for weight, (x, limit) in enumerate(zip(bits, limits)):
        code = code + ((np.interp(when, t, x) > limit).astype(int) << weight)
    return code


def code_intervals(t, bits, limits):
    changes = [np.concatenate((rising(t, x, limit), falling(t, x, limit))) for x, limit in zip(bits, limits)]
    bounds = np.unique(np.concatenate([[t[0], t[-1]], *changes]))
    middles = (bounds[:-1] + bounds[1:]) / 2
    return bounds[:-1], bounds[1:], read_code(t, bits, limits, middles)


def merge_glitches(starts, ends, codes):
    keep = ends - starts >= GLITCH
    starts, ends, codes = starts[keep], ends[keep], codes[keep]
    if not codes.size:
        return starts, ends, codes
    first = np.flatnonzero(np.r_[True, codes[1:] != codes[:-1]])
    last = np.r_[first[1:] - 1, codes.size - 1]
    return starts[first], ends[last], codes[first]


# dac

def code_bounds(schedule, codes):
    # a code that switches the 8-unit group or a larger one gets t_carry, every other code t_pitch
    k = np.arange(codes)
    durations = np.where((k > 0) & (k % CARRY_CODES == 0), schedule["t_carry"], schedule["t_pitch"])
    return schedule["t_first"] + np.concatenate(([0.0], np.cumsum(durations)))


def dac(folder):
    schedule = read_schedule(folder, ["t_first", "t_pitch", "t_carry", "t_read", "codes"])
    codes = whole(schedule, "codes", minimum=2)
    if not 0 < schedule["t_read"] < min(schedule["t_pitch"], schedule["t_carry"]):
        fail("schedule t_read must be positive and shorter than t_pitch and t_carry")
    wave = read_waveform(folder / "dac.txt", ["time", "clk"])
    bounds = code_bounds(schedule, codes)
    require_time(wave["time"], bounds[-1], "the end of the last code")
    clk = clk_edges(wave)

    halves = []
    for k, end in enumerate(bounds[1:]):
        edges = all_periods(clk, end - schedule["t_read"], end, DAC_PERIODS, f"code {k}")
        middle = edges[edges.size // 2]
        halves.append((frequency(edges[edges <= middle]), frequency(edges[edges >= middle]), frequency(edges)))
    first, second, f = np.array(halves).T
    nominal = (f[-1] - f[0]) / (codes - 1)
    if nominal == 0:
        fail("the first and last codes give the same frequency")
    steps = np.diff(f) / nominal
    return {
        "step_min": steps.min(),
        "step_max": steps.max(),
        "lsb_pct": nominal / NOMINAL_HZ * 100,
        "f_min_mhz": f[0] / 1e6,
        "f_max_mhz": f[-1] / 1e6,
        "code_512": int(np.argmin(np.abs(f - NOMINAL_HZ))),
        "settle_steps": np.max(np.abs(second - first)) / abs(nominal),
    }


# dac summed current, dc

def dac_current(folder):
    codes = whole(read_schedule(folder, ["codes"]), "codes", minimum=2)
    path = folder / "dac_current.txt"
    if not path.is_file():
        fail(f"{path} not found")
    data = path.read_bytes()
    if not data.endswith(b"\n"):
        fail(f"{path} is truncated, its last row has no line end")
    number, header, body = split_header(data, path)
    if header != ["code", "current"]:
        fail(f"{path.name} line {number}: the header must be 'code current', not {' '.join(header)!r}")
    values = parse_rows(body, 2, path, number)
    code, current = values[:, 0], values[:, 1]
    if not np.array_equal(code, np.arange(codes)):
        fail(f"{path.name} must hold codes 0 to {codes - 1} once each and in order")

    nominal = (current[-1] - current[0]) / (codes - 1)
    if nominal <= 0:
        fail(f"the ring current at code {codes - 1} is not above that at code 0")
    steps = np.diff(current) / nominal
    return {
        "step_min": steps.min(),
        "step_max": steps.max(),
        "unit_ua": nominal * 1e6,
        "current_min_ua": current[0] * 1e6,
        "current_max_ua": current[-1] * 1e6,
        "worst_code": int(np.argmax(np.abs(steps - 1))),
    }


# fine path

FINE_SCHEDULE = ["t_release", "t_down", "t_up", "t_end", "t_read"]


def fine(folder):
    schedule = read_schedule(folder, FINE_SCHEDULE)
    order = ["t_release", "t_down", "t_up", "t_end"]
    require_order(schedule, order)
    span = schedule["t_read"]
    if not 0 < span <= min(np.diff([schedule[name] for name in order])):
        fail("schedule t_read must be positive and no longer than each segment")
    wave = read_waveform(folder / "fine.txt", ["time", "clk", "ictrl"])
    require_time(wave["time"], schedule["t_end"], "t_end")
    clk = clk_edges(wave)

    f, drift, current = {}, [], {}
    for name in order:
        edges = all_periods(clk, schedule[name] - span, schedule[name], DAC_PERIODS, f"the read before {name}")
        f[name] = frequency(edges)
        middle = edges[edges.size // 2]
        drift.append(abs(frequency(edges[edges >= middle]) / frequency(edges[edges <= middle]) - 1))
        current[name] = time_mean(wave["time"], wave["ictrl"], edges[0], edges[-1])
    released = f["t_down"]

    # current into the vctrl pin with hold low, vctrl at 0.9, 0.3 and 1.5 V
    leak = {level: current[name] * 1e12 for level, name in (("mid", "t_down"), ("low", "t_up"), ("high", "t_end"))}
    return {
        "hold_step_pct": (released / f["t_release"] - 1) * 100,
        "tune_down_pct": (1 - f["t_up"] / released) * 100,
        "tune_up_pct": (f["t_end"] / released - 1) * 100,
        "freq_mhz": released / 1e6,
        "settle_pct": max(drift) * 100,
        "leak_pa": max(abs(value) for value in leak.values()),
        "leak_low_pa": leak["low"],
        "leak_mid_pa": leak["mid"],
        "leak_high_pa": leak["high"],
    }


# vctrl preset

PRESET_SETTLED = 50e-9
PRESET_SCHEDULE = ["t_up", "t_down", "t_end", "vstep", "t_filter_up", "t_filter_down", "t_release", "t_settle",
                   "t_stop"]
PRESET_COLUMNS = ["time", "vctrl", "vcal", "vctrl_low", "vcal_low", "vctrl_high", "vcal_high", "vctrl_step",
                  "vcal_step"]
# the filter copies must start at least this far below and above vcal
PRESET_START = 0.5


def preset(folder):
    schedule = read_schedule(folder, PRESET_SCHEDULE)
    require_order(schedule, ["t_up", "t_down", "t_end"])
    require_order(schedule, ["t_filter_up", "t_filter_down", "t_stop"])
    require_order(schedule, ["t_release", "t_settle", "t_stop"])
    step = schedule["vstep"]
    if step <= 0:
        fail(f"schedule vstep must be positive, not {step:g}")
    wave = read_waveform(folder / "preset.txt", PRESET_COLUMNS)
    t = wave["time"]
    require_time(t, max(schedule["t_end"], schedule["t_stop"]), "the end of the schedule")

    bare = step_overshoot(t, wave["vctrl"], step, [schedule[name] for name in ("t_up", "t_down", "t_end")])
    loaded = step_overshoot(t, wave["vctrl_step"], step,
                            [schedule[name] for name in ("t_filter_up", "t_filter_down", "t_stop")])

    # what the filter settles to once released, from 0 V and from vdd
    settle = {}
    for side, sign in (("low", -1), ("high", 1)):
        error = wave[f"vctrl_{side}"] - wave[f"vcal_{side}"]
        if error[0] * sign < PRESET_START:
            fail(f"vctrl_{side} starts {error[0]:.3g} V from vcal, not {PRESET_START:g} V or more on the {side} side")
        settle[side] = time_mean(t, error, schedule["t_settle"], schedule["t_stop"]) * 1e3
    return {
        "overshoot_pct": max(bare.values()),
        "overshoot_up_pct": bare["up"],
        "overshoot_down_pct": bare["down"],
        "offset_mv": time_mean(t, wave["vctrl"] - wave["vcal"], schedule["t_up"] - PRESET_SETTLED,
                               schedule["t_up"]) * 1e3,
        "filter_overshoot_pct": max(loaded.values()),
        "filter_overshoot_up_pct": loaded["up"],
        "filter_overshoot_down_pct": loaded["down"],
        "settle_mv": max(settle.values(), key=abs),
        "settle_low_mv": settle["low"],
        "settle_high_mv": settle["high"],
    }


def step_overshoot(t, x, step, times):
    # vcal steps up at the first time and back at the second, and each segment ends settled
    if min(np.diff(times)) <= PRESET_SETTLED or times[0] <= PRESET_SETTLED:
        fail(f"each preset segment must be longer than {PRESET_SETTLED * 1e9:g} ns")

    def settled(end):
        return time_mean(t, x, end - PRESET_SETTLED, end)

    overshoot = {}
    for name, start, end, sign in (("up", times[0], times[1], 1), ("down", times[1], times[2], -1)):
        before, after = settled(start), settled(end)
        moved = (after - before) * sign
        if not 0.5 * step < moved < 1.5 * step:
            fail(f"vctrl moves {moved * 1e3:.4g} mV for the {step * 1e3:g} mV step of vcal at {start:.4g} s")
        inside = (t >= start) & (t <= end)
        overshoot[name] = max(np.max((x[inside] - after) * sign), 0.0) / moved * 100
    return overshoot


# coupling

COUPLING_SCHEDULE = ["t_quiet", "t_aggressor", "t_end"]
# a period is counted as moved beyond this deviation from the quiet period, in percent
MOVED_PCT = 0.1
QUIET_PERIODS = 16
COUPLED_PERIODS = 32


def coupling(folder):
    schedule = read_schedule(folder, COUPLING_SCHEDULE)
    require_order(schedule, COUPLING_SCHEDULE)
    wave = read_waveform(folder / "coupling.txt", ["time", "clk", "vdd"])
    t = wave["time"]
    require_time(t, schedule["t_end"], "t_end")
    start, switched, end = (schedule[name] for name in COUPLING_SCHEDULE)

    figures = {}
    for name, edges in both_edges(wave).items():
        quiet = window_edges(edges, start, switched, QUIET_PERIODS, f"the quiet window's {name} edges")
        coupled = window_edges(edges, switched, end, COUPLED_PERIODS, f"the coupled window's {name} edges")
        deviation = np.abs(np.diff(coupled) / np.mean(np.diff(quiet)) - 1) * 100
        figures[f"dev_{name}_pct"] = deviation.max()
        figures[f"moved_{name}_pct"] = np.mean(deviation > MOVED_PCT) * 100
    figures["dev_pct"] = max(figures["dev_rise_pct"], figures["dev_fall_pct"])

    # steady running before the aggressor starts, then the coupled window, against the supply at each sample
    for name, first, last in (("overshoot", start, switched), ("excursion", switched, end)):
        above, below = beyond_rails(wave, (t >= first) & (t <= last))
        figures[f"{name}_mv"] = max(above, below) * 1e3
        figures[f"{name}_high_mv"] = above * 1e3
        figures[f"{name}_low_mv"] = below * 1e3

    # the quiet window's swing, from the lowest to the highest sample, against the mean supply
    quiet = (t >= start) & (t <= switched)
    figures["swing_pct"] = np.ptp(wave["clk"][quiet]) / np.mean(wave["vdd"][quiet]) * 100
    return figures


def beyond_rails(wave, inside):
    above = np.max(wave["clk"][inside] - wave["vdd"][inside])
    below = -np.min(wave["clk"][inside])
    return above, below


def window_edges(edges, start, end, periods, what):
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < periods + 1:
        fail(f"{what} number {inside.size}, at least {periods + 1} are needed")
    period = np.diff(inside)
    long = np.flatnonzero(period > LONG_PERIOD * np.median(period))
    if long.size or end - inside[-1] > LONG_PERIOD * np.median(period):
        when = inside[long[0]] if long.size else inside[-1]
        fail(f"{what} stop for more than {LONG_PERIOD:g} periods from {when:.6g} s")
    return inside


# startup

def startup(folder):
    return start_time(folder / "startup.txt")


def core(folder):
    return start_time(folder / "core.txt")


def start_time(path):
    schedule = read_schedule(path.parent, ["t_final"])
    wave = read_waveform(path, ["time", "clk", "vdd"])
    t = wave["time"]
    t_final = schedule["t_final"]
    require_time(t, t_final, "t_final")
    final = wave["vdd"][-1]
    if final < MIN_SWING:
        fail(f"vdd ends at {final:.3g} V")

    edges = full_swing_edges(t, wave["clk"], 0.1 * final, 0.9 * final)
    edges = edges[edges > t_final]
    if edges.size < START_EDGES:
        fail(f"clk has {edges.size} full-swing rising edges after t_final, {START_EDGES} are needed")
    return {"start_ns": (edges[START_EDGES - 1] - t_final) * 1e9}


def full_swing_edges(t, x, low, high):
    above = x > high
    index = np.flatnonzero(~above[:-1] & above[1:])
    visits = np.cumsum(x < low)[index]
    armed = np.diff(visits, prepend=0) > 0
    return crossing_times(t, x, high, index[armed])


# command line

BENCHES = {"calibrate": calibrate, "calibrate_read": calibrate_read, "core": core, "coupling": coupling, "dac": dac,
           "dac_current": dac_current, "fine": fine, "preset": preset, "startup": startup}



def bench_and_folder(argv, benches, usage):
    # BENCH [--dir DIR], for the measurement and logic commands
    bench, folder = None, None
    args = list(argv)
    while args:
        arg = args.pop(0)
        if arg == "--dir" and args:
            folder = args.pop(0)
        elif arg.startswith("--dir="):
            folder = arg[len("--dir="):]
        elif bench is None and not arg.startswith("-"):
            bench = arg
        else:
            fail(usage)
    if bench not in benches:
        fail(f"unknown bench {bench!r}, {usage}")
    return bench, folder


def parse_args(argv, environ):
    bench, folder = bench_and_folder(argv, BENCHES, USAGE)
    folder = folder or environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set and no --dir was given")
    if not Path(folder).is_dir():
        fail(f"{folder} is not a folder")
    return bench, Path(folder)


def report(figures):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not np.isfinite(value):
            fail(f"{name} comes out as {value}")
        lines.append(f"{name} = {np.format_float_positional(value, precision=6, trim='0')}")
    return "\n".join(lines)


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ

    def measure():
        bench, folder = parse_args(argv, environ)
        return report(BENCHES[bench](folder))

    return guarded(measure)


def guarded(work):
    # prints what work returns, or one error line and exit status 1
    try:
        with np.errstate(all="raise", under="ignore"):
            text = work()
    except MeasureError as error:
        return complain(str(error))
    except Exception as error:
        return complain(f"{type(error).__name__}: {error}")
    print(text)
    return 0


def complain(message):
    print("error: " + " ".join(message.split()), file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
