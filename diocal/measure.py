import io
import os
import sys
import warnings
from pathlib import Path

import numpy as np

USAGE = "usage: python3 -m diocal.measure {calibrate,dac,startup} [--dir DIR]"

MIN_SWING = 0.1
GLITCH = 2e-9
REFERENCE_PERIODS = 16
START_EDGES = 8
NOMINAL_HZ = 512e6
TIME_SLACK = 1e-6
CODE_BITS = 6
# the restorer times the falling edge of clk, its rising edge moves with vdd
CLK_EDGE = "falling"

CALIBRATE_COLUMNS = ["time", "clk", "clk_ref", "rst_n", "done", "vctrl", "vdd", "idd"] + [
    f"code{bit}" for bit in range(CODE_BITS)
]
CALIBRATE_SCHEDULE = [
    "t_center", "t_up", "t_down", "t_low", "t_high", "t_nominal",
    "t_steps", "step_count", "step_pitch", "t_end", "periods",
]
SEGMENTS = {"cal": "t_center", "up": "t_up", "down": "t_down", "low": "t_low", "high": "t_high"}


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


def last_periods(edges, start, end, periods, what):
    inside = edges[(edges >= start) & (edges < end)]
    if inside.size < periods + 1:
        fail(f"{what} holds {inside.size} {CLK_EDGE} clk edges, {periods + 1} are needed")
    return inside[-periods - 1:]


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
    require_order(schedule, list(SEGMENTS.values()) + ["t_nominal", "t_steps"])
    wave = read_waveform(folder / "calibrate.txt", CALIBRATE_COLUMNS)
    t = wave["time"]
    require_time(t, schedule["t_end"], "t_end")
    clk = clk_edges(wave)

    t_rst, t_done, cycles = reset_to_done(wave)
    if t_done >= schedule["t_center"]:
        fail(f"done rises at {t_done:.6g} s, not before t_center at {schedule['t_center']:.6g} s")

    starts = list(SEGMENTS.values()) + ["t_nominal"]
    spans = {
        segment: last_periods(clk, schedule[start], schedule[end], periods, f"segment {start}")
        for segment, start, end in zip(SEGMENTS, starts, starts[1:])
    }
    f = {segment: frequency(edges) for segment, edges in spans.items()}
    v_low = time_mean(t, wave["vdd"], spans["low"][0], spans["low"][-1])
    v_high = time_mean(t, wave["vdd"], spans["high"][0], spans["high"][-1])
    if v_high <= v_low:
        fail(f"vdd is {v_high:.4g} V in segment t_high, not above {v_low:.4g} V in segment t_low")

    figures = {
        "freq_mhz": f["cal"] / 1e6,
        "idd_ma": time_mean(t, wave["idd"], spans["cal"][0], spans["cal"][-1]) * 1e3,
        "done_cycles": cycles,
        "tune_up_pct": (f["up"] / f["cal"] - 1) * 100,
        "tune_down_pct": (1 - f["down"] / f["cal"]) * 100,
        "push_pct_per_v": (f["high"] - f["low"]) / f["cal"] / (v_high - v_low) * 100,
    }
    figures.update(step_figures(clk, schedule))
    figures.update(hold_figures(wave, clk, schedule, t_done, f["cal"], periods))
    return figures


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
    return t_rst, done[0], (done[0] - t_rst) / t_ref


# supply steps

def step_figures(clk, schedule):
    count = whole(schedule, "step_count", minimum=2)
    edges = schedule["t_steps"] + schedule["step_pitch"] * np.arange(count)
    ends = np.append(edges[1:], schedule["t_end"])
    if np.any(ends <= edges):
        fail("step edges must rise in time and come before t_end")

    deviation = np.array([
        step_deviation(clk, edge, end, k) for k, (edge, end) in enumerate(zip(edges, ends))
    ])
    return {
        "step_dev_pct": deviation.max(),
        "step_dev_away_pct": deviation[0::2].max(),
        "step_dev_back_pct": deviation[1::2].max(),
    }


def step_deviation(clk, edge, end, k):
    before = np.searchsorted(clk, edge)
    if before < REFERENCE_PERIODS + 1:
        fail(f"step edge {k} has {before} {CLK_EDGE} clk edges before it, {REFERENCE_PERIODS + 1} are needed")
    reference = (clk[before - 1] - clk[before - 1 - REFERENCE_PERIODS]) / REFERENCE_PERIODS

    period = np.diff(clk)
    after = (clk[1:] > edge) & (clk[:-1] < end)
    if not after.any():
        fail(f"no full clk period follows step edge {k}")
    return np.max(np.abs(period[after] / reference - 1)) * 100


# hold release

def hold_figures(wave, clk, schedule, t_done, f_cal, periods):
    t = wave["time"]
    bits = [wave[f"code{bit}"] for bit in range(CODE_BITS)]
    # a constant bit has no separate low and high levels, so it is compared with the
    # threshold of done, which is driven from the same logic supply
    fallback = threshold(wave["done"], "done")
    limits = [bit_threshold(x, fallback) for x in bits]
    final = int(read_code(t, bits, limits, schedule["t_center"]))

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

def dac(folder):
    schedule = read_schedule(folder, ["t_first", "t_pitch", "codes", "periods"])
    codes = whole(schedule, "codes", minimum=2)
    periods = whole(schedule, "periods")
    if schedule["t_pitch"] <= 0:
        fail("schedule t_pitch must be positive")
    wave = read_waveform(folder / "dac.txt", ["time", "clk"])
    bounds = schedule["t_first"] + schedule["t_pitch"] * np.arange(codes + 1)
    require_time(wave["time"], bounds[-1], "the end of the last code")
    clk = clk_edges(wave)

    f = np.array([
        frequency(last_periods(clk, start, end, periods, f"code {k}"))
        for k, (start, end) in enumerate(zip(bounds, bounds[1:]))
    ])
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
    }


# startup

def startup(folder):
    schedule = read_schedule(folder, ["t_final"])
    wave = read_waveform(folder / "startup.txt", ["time", "clk", "vdd"])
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

BENCHES = {"calibrate": calibrate, "dac": dac, "startup": startup}


# core alone

def core(folder):
    schedule = read_schedule(folder, ["t_final"])
    wave = read_waveform(folder / "core.txt", ["time", "clk", "vdd"])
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


BENCHES["core"] = core


def parse_args(argv, environ):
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
            fail(USAGE)
    if bench not in BENCHES:
        fail(f"unknown bench {bench!r}, {USAGE}")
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
    try:
        bench, folder = parse_args(argv, environ)
        with np.errstate(all="raise", under="ignore"):
            text = report(BENCHES[bench](folder))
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
