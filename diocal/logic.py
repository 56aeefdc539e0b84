import bisect
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from diocal.measure import bench_and_folder, fail, guarded, report

USAGE = "usage: python3 -m diocal.logic {bench,reset} [--dir DIR]"

ROOT = Path(__file__).resolve().parents[1]
LAW_FILE = ROOT / "records" / "f_code.csv"
LAW_HEADER = ["corner", "code", "f_mhz"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
RTL = [ROOT / "rtl" / "diocal_cal.sv", ROOT / "rtl" / "diocal_clock_gate.sv", ROOT / "rtl" / "diocal_toggle.sv"]
LOGIC_BENCH = ROOT / "bench" / "logic_tb.sv"
RESET_BENCH = ROOT / "bench" / "reset_tb.sv"
CASES_FILE = "logic_cases.csv"

CODES = 64
CODE_BITS = 6
START_CODE = 32
TARGET_COUNT = 128
FULL_COUNT = 256
WINDOWS = 7
NOMINAL_MHZ = 512.0
REFERENCE_NS = 31.25
WINDOW_NS = 8 * REFERENCE_NS
DONE_CYCLES = 64
HOLD_CYCLES = 128
# one count for the window's phase against the ring, one for the old period
# that runs out after a code change
COUNT_SLACK = 2
RELEASE_CYCLES = 4
# ring periods from the last reference edge to ref_lost: the watchdog's bound, and up to six
# more to sample the reference at half rate and pass it through the synchroniser, which also
# take ref_lost down on the return. Without a reference they count from the release of rst_n,
# and the watchdog's two reset synchronisers add up to six.
LOST_BOUND = 64
LOST_SLACK = 6
RETURN_SLACK = 6
RELEASE_SLACK = 6
CORNER_PHASES = 4
# same time in the log, which prints to the femtosecond
SAME_NS = 1e-5
# reference cycles that a change of pd, cal_req or force_en may take to reach the outputs: the
# edge's phase, two synchroniser stages, the stop flop and the reset synchroniser's clear
SYNC_CYCLES = 5
# reference cycles that a restart adds to a search against the release of rst_n: the input's
# synchroniser and the one-cycle stop pulse ahead of the reset synchroniser
RESTART_CYCLES = 4
WAKE_CYCLES = 64

OUTPUTS = [f"code[{bit}]" for bit in range(CODE_BITS)] + ["hold", "done", "ref_lost", "range_low", "range_high"]
MODE_INPUTS = ("pd", "cal_req", "force_en", "force_code")


# law file

def read_laws(path=LAW_FILE):
    path, text = whole_text(path)

    rows = [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not rows:
        fail(f"{path.name} has no header line")
    number, line = rows[0]
    header = [name.strip() for name in line.split(",")]
    if header != LAW_HEADER:
        fail(f"{path.name} line {number}: the header must be {','.join(LAW_HEADER)}, not {line.strip()}")

    laws = {}
    for number, line in rows[1:]:
        fields = [item.strip() for item in line.split(",")]
        if len(fields) != len(LAW_HEADER):
            fail(f"{path.name} line {number}: {len(fields)} fields where the header names {len(LAW_HEADER)}")
        corner, code_text, f_text = fields
        try:
            code = int(code_text)
            f_mhz = float(f_text)
        except ValueError:
            fail(f"{path.name} line {number}: {line.strip()!r} is not a corner, a code and a frequency")
        if not 0 <= code < CODES:
            fail(f"{path.name} line {number}: code {code} is outside 0 to {CODES - 1}")
        if not math.isfinite(f_mhz) or f_mhz <= 0:
            fail(f"{path.name} line {number}: frequency {f_text} is not a positive number")
        law = laws.setdefault(corner, {})
        if code in law:
            fail(f"{path.name} line {number}: {corner} code {code} is given twice")
        law[code] = f_mhz

    for corner in CORNERS:
        if corner not in laws:
            fail(f"{path.name} has no rows for corner {corner}")
        missing = sorted(set(range(CODES)) - set(laws[corner]))
        if missing:
            fail(f"{path.name} has no {corner} row for code {', '.join(map(str, missing))}")
    return {corner: np.array([law[code] for code in range(CODES)]) for corner, law in laws.items()}


# reference search

def distance(count):
    # the top counter bit is sticky, so every count from 256 up reads as 256
    return abs(min(count, FULL_COUNT) - TARGET_COUNT)


def reference_search(measure):
    # measure(code) gives the count of one window at that code
    decided = 0
    for bit in reversed(range(CODE_BITS)):
        trial = decided | 1 << bit
        trial_count = measure(trial)
        if trial_count < TARGET_COUNT:
            decided = trial

    # the other code of the bracket, code 63 again when the ring is slow throughout
    other = min(decided + 1, CODES - 1) if decided == trial else decided
    other_count = measure(other)

    (lower, lower_count), (upper, upper_count) = sorted([(trial, trial_count), (other, other_count)])
    return lower if distance(lower_count) <= distance(upper_count) else upper


def table_search(counts):
    return reference_search(lambda code: counts[code])


# cases

@dataclass
class Case:
    name: str
    law: np.ndarray = None
    ring: bool = True
    reference: bool = True
    reference_level: int = 0
    reassert: tuple = None
    # reference cycles after release, stuck level, and reference cycles until it returns
    loss: tuple = None
    # mode inputs, each as reference cycles after the first release, input and value
    events: tuple = ()
    expect_code: int = None
    expect_tie: bool = False
    # range_low and range_high once the last search is done
    expect_range: tuple = None
    # searches that run to done
    expect_searches: int = None

    @property
    def seed(self):
        return zlib.crc32(self.name.encode())

    @property
    def loss_in_search(self):
        return self.loss is not None and self.loss[0] < DONE_CYCLES

    @property
    def loss_returns(self):
        return self.loss is not None and self.loss[2] is not None

    @property
    def finds_code(self):
        return self.reference and not (self.loss_in_search and not self.loss_returns)


def linear_law(f_zero, step):
    return f_zero + step * np.arange(CODES, dtype=float)


def pair_law(lower, f_lower, f_upper, step=4.0):
    codes = np.arange(CODES, dtype=float)
    return np.where(codes <= lower, f_lower + step * (codes - lower), f_upper + step * (codes - lower - 1))


def random_law(seed):
    rng = np.random.default_rng(seed)
    f_zero = rng.uniform(260, 380)
    span = rng.uniform(1.8, 2.6)
    steps = rng.uniform(0.5, 1.5, CODES - 1)
    rise = np.concatenate([[0.0], np.cumsum(steps)]) / steps.sum()
    return f_zero * span ** rise


def bench_cases(laws):
    # each corner at a few ring and release phases
    cases = [Case(corner if phase == 0 else f"{corner}_{phase}", laws[corner])
             for corner in CORNERS for phase in range(CORNER_PHASES)]

    # 512 MHz between two codes, on the tie of the two distances and one count off it
    # 500 MHz is 125 counts, and 520, 524 and 528 MHz are 130, 131 and 132
    for lower in (0, 16, 17, 31, 62):
        cases += [
            Case(f"pair_{lower}_tie", pair_law(lower, 500, 524), expect_code=lower, expect_tie=True),
            Case(f"pair_{lower}_lower", pair_law(lower, 500, 528), expect_code=lower),
            Case(f"pair_{lower}_upper", pair_law(lower, 500, 520), expect_code=lower + 1),
        ]

    cases += [
        Case("exact_20", linear_law(512 - 20 * 6, 6), expect_code=20),
        Case("exact_32", linear_law(512 - 32 * 6, 6), expect_code=32),
        Case("fast", linear_law(540, 4), expect_code=0),
        Case("slow", linear_law(250, 3.5), expect_code=CODES - 1),
        Case("no_reference_low", laws["tt"], reference=False, reference_level=0),
        Case("no_reference_high", laws["tt"], reference=False, reference_level=1),
        # a dead ring counts nothing in every window, so every bit stays set
        Case("no_ring", ring=False, expect_code=CODES - 1),
        Case("reset_window_2", laws["tt"], reassert=(25.3, 3.2)),
        Case("reset_last_window", laws["tt"], reassert=(58.6, 1.7)),
        Case("reset_after_done", laws["tt"], reassert=(80.4, 2.5)),
    ]
    cases += [Case(f"random_{seed}", random_law(seed)) for seed in range(1, 7)]

    # reference lost in the first, a middle and the last window and after done, stuck low and high
    for where, after in (("first", 5.3), ("middle", 30.4), ("last", 57.7), ("after_done", 80.4)):
        cases += [Case(f"lost_{where}_{name}", laws["tt"], loss=(after, level, None))
                  for level, name in ((0, "low"), (1, "high"))]
    cases += [
        Case("return_middle_low", laws["tt"], loss=(30.4, 0, 12.0)),
        Case("return_last_high", laws["tt"], loss=(58.6, 1, 20.0)),
    ]
    return cases + mode_cases(laws)


def pulse(name, rise, fall, value=1):
    return ((rise, name, value), (fall, name, 0))


def mode_cases(laws):
    fast = linear_law(540, 4)
    slow = linear_law(250, 3.5)
    return [
        # range flags: 135 counts at code 0, 117.6 at code 63, and 128 exactly at either end
        Case("range_low_fast", fast, expect_code=0, expect_range=(1, 0)),
        Case("range_high_slow", slow, expect_code=CODES - 1, expect_range=(0, 1)),
        Case("range_exact_0", linear_law(512, 4), expect_code=0, expect_range=(0, 0)),
        Case("range_exact_63", linear_law(512 - 63 * 4, 4), expect_code=CODES - 1, expect_range=(0, 0)),

        # requests during a search, after done, in power-down, under force and under both
        Case("request_search", laws["tt"], events=pulse("cal_req", 30.3, 34.3), expect_searches=1),
        Case("request_after_done", fast, events=pulse("cal_req", 80.3, 84.3),
             expect_range=(1, 0), expect_searches=2),
        Case("request_in_pd", fast, events=pulse("pd", 75.4, 100.6) + pulse("cal_req", 85.3, 89.3),
             expect_range=(1, 0), expect_searches=2),
        Case("request_in_force", fast,
             events=((75.0, "force_code", 9),) + pulse("force_en", 75.4, 100.6) + pulse("cal_req", 85.3, 89.3),
             expect_range=(1, 0), expect_searches=2),
        Case("request_in_pd_force", laws["tt"],
             events=pulse("pd", 75.4, 105.7) + ((78.0, "force_code", 50),) + pulse("force_en", 80.2, 95.5)
             + pulse("cal_req", 85.3, 89.3), expect_searches=2),

        # force during a search, after done, and with no reference clock
        Case("force_search", laws["tt"], events=((20.0, "force_code", 45),) + pulse("force_en", 25.4, 45.6),
             expect_searches=1),
        Case("force_after_done", fast, events=((79.0, "force_code", 21),) + pulse("force_en", 80.4, 100.6),
             expect_range=(1, 0), expect_searches=1),
        Case("force_no_reference", laws["tt"], reference=False,
             events=((30.0, "force_code", 50), (55.1, "force_code", 13)) + pulse("force_en", 40.2, 70.5),
             expect_searches=0),
        Case("force_lost_after_done", laws["tt"], loss=(80.4, 1, None),
             events=((99.0, "force_code", 7),) + pulse("force_en", 100.3, 120.6), expect_searches=1),

        # power-down during a search and after done, alone and with force
        Case("pd_search", laws["tt"], events=pulse("pd", 30.4, 50.7), expect_searches=1),
        Case("pd_after_done", laws["tt"], events=pulse("pd", 80.4, 100.7), expect_searches=1),
        Case("pd_force_search", laws["tt"],
             events=((19.0, "force_code", 45),) + pulse("force_en", 20.2, 40.6) + pulse("pd", 30.4, 50.8),
             expect_searches=1),
        Case("pd_force_after_done", slow,
             events=pulse("pd", 80.4, 100.5) + ((89.0, "force_code", 3),) + pulse("force_en", 90.2, 110.3),
             expect_range=(0, 1), expect_searches=1),

        # rst_n low in power-down, under force and with a request kept
        Case("reset_in_pd", fast, reassert=(90.3, 3.2), events=pulse("pd", 80.4, 110.6),
             expect_range=(1, 0), expect_searches=2),
        Case("reset_in_force", fast, reassert=(90.3, 3.2),
             events=((79.0, "force_code", 13),) + pulse("force_en", 80.4, 110.6),
             expect_range=(1, 0), expect_searches=2),
        Case("reset_request_kept", fast, reassert=(90.3, 3.2),
             events=pulse("pd", 75.4, 110.6) + pulse("cal_req", 80.3, 84.3),
             expect_range=(1, 0), expect_searches=2),
        # a cal_req that rises in reset and stays high past the release is no request
        Case("reset_request_held", laws["tt"], reassert=(90.3, 3.2), events=pulse("cal_req", 91.0, 100.0),
             expect_searches=2),
    ]


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH")
    return path


def compile_bench(bench, folder):
    program = folder / (bench.stem + ".vvp")
    command = [tool("iverilog"), "-g2012", "-o", str(program), str(bench), *map(str, RTL)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        lines = (result.stderr or result.stdout).strip().splitlines() or ["no message"]
        fail(f"iverilog cannot compile {bench.name}: {lines[0]}")
    return program


def simulate(program, folder, plusargs, label):
    command = [tool("vvp"), "-n", str(program), *plusargs]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no message"]
        fail(f"{label}: vvp exits with status {result.returncode}: {lines[-1]}")


def run_case(case, program, folder):
    rng = np.random.default_rng(case.seed)
    law = case.law if case.law is not None else np.full(CODES, NOMINAL_MHZ)
    law_path = folder / f"{case.name}.law"
    law_path.write_text("".join(f"{f_mhz:.9f}\n" for f_mhz in law))
    log_path = folder / f"{case.name}.log"
    log_path.unlink(missing_ok=True)

    ring_phase = rng.uniform(0, 1000 / law[START_CODE])
    release = (RELEASE_CYCLES + rng.uniform(0, 1)) * REFERENCE_NS
    last_release = release
    plusargs = [f"+law={law_path.name}", f"+log={log_path.name}", f"+ring_phase={ring_phase:.6f}",
                f"+release={release:.6f}", f"+ring={int(case.ring)}", f"+reference={int(case.reference)}",
                f"+reference_level={case.reference_level}"]
    if case.reassert:
        after, length = case.reassert
        plusargs += [f"+reassert={release + after * REFERENCE_NS:.6f}",
                     f"+reassert_for={length * REFERENCE_NS:.6f}"]
        last_release = release + (after + length) * REFERENCE_NS
    if case.loss:
        after, level, length = case.loss
        lose = release + after * REFERENCE_NS
        plusargs += [f"+lose={lose:.6f}", f"+lose_level={level}"]
        if length is not None:
            plusargs.append(f"+return={lose + length * REFERENCE_NS:.6f}")
            last_release = lose + (length + 1) * REFERENCE_NS
    stop = last_release + (DONE_CYCLES + HOLD_CYCLES + 1) * REFERENCE_NS

    if case.events:
        events_path = folder / f"{case.name}.events"
        events = sorted(case.events, key=lambda event: event[0])
        events_path.write_text("".join(f"{release + after * REFERENCE_NS:.6f} {name} {value}\n"
                                       for after, name, value in events))
        plusargs.append(f"+events={events_path.name}")
        last_event = release + events[-1][0] * REFERENCE_NS
        stop = max(stop, last_event + (DONE_CYCLES + RESTART_CYCLES + HOLD_CYCLES + 1) * REFERENCE_NS)
    plusargs.append(f"+stop={stop:.6f}")

    simulate(program, folder, plusargs, f"case {case.name}")
    return read_log(log_path)


# log

@dataclass
class Log:
    releases: list = field(default_factory=list)
    asserts: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    code: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    done: list = field(default_factory=list)
    unknown: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    resumes: list = field(default_factory=list)
    lost: list = field(default_factory=list)
    range: list = field(default_factory=list)
    drives: list = field(default_factory=list)
    reference: list = field(default_factory=list)
    request: list = field(default_factory=list)
    sleeps: list = field(default_factory=list)
    end: float = None


LOG_FIELDS = {"release": 2, "assert": 2, "reset": 9, "read": 6, "code": 3, "hold": 3, "done": 3,
              "unknown": 3, "stop": 3, "resume": 2, "lost": 4, "range": 4, "drive": 4, "reference": 3,
              "request": 3, "sleep": 3, "end": 2}


def value(text):
    # an unknown level (x or z) reads as None
    text = text.lower()
    if "x" in text or "z" in text:
        return None
    return int(text)


def whole_text(path, missing=""):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} not found{missing}")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        fail(f"{path.name} is truncated, its last line has no line end")
    return path, text


def read_log(path):
    path, text = whole_text(path, ", the simulation wrote no log")

    log = Log()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if log.end is not None:
            fail(f"{path.name} line {number}: {kind!r} follows the end line")
        if kind not in LOG_FIELDS or len(fields) != LOG_FIELDS[kind]:
            fail(f"{path.name} line {number}: cannot read {line.strip()!r}")
        try:
            time = float(fields[1])
            if kind == "read":
                edge = fields[2]
                if edge not in ("rise", "fall"):
                    raise ValueError(edge)
                log.reads.append((time, edge, *(value(text) for text in fields[3:])))
            elif kind in ("code", "hold", "done", "reference", "request"):
                getattr(log, kind).append((time, value(fields[2])))
            elif kind == "range":
                log.range.append((time, (value(fields[2]), value(fields[3]))))
            elif kind == "drive":
                if fields[2] not in MODE_INPUTS:
                    raise ValueError(fields[2])
                log.drives.append((time, fields[2], int(fields[3])))
            elif kind == "sleep":
                log.sleeps.append((time, int(fields[2])))
            elif kind == "reset":
                log.resets.append((time, *(value(text) for text in fields[2:])))
            elif kind == "release":
                log.releases.append(time)
            elif kind == "assert":
                log.asserts.append(time)
            elif kind == "unknown":
                log.unknown.append((time, fields[2]))
            elif kind == "stop":
                log.stops.append((time, int(fields[2])))
            elif kind == "resume":
                log.resumes.append(time)
            elif kind == "lost":
                log.lost.append((time, value(fields[2]), int(fields[3])))
            else:
                log.end = time
        except ValueError:
            fail(f"{path.name} line {number}: cannot read {line.strip()!r}")

    if log.end is None:
        fail(f"{path.name} has no end line, the simulation stopped early")
    if not log.releases:
        fail(f"{path.name} has no reset release")
    if not log.range:
        fail(f"{path.name} holds no range flags")
    return log


def level_at(changes, time):
    # the last value set at or before time
    last = None
    for when, level in changes:
        if when > time + SAME_NS:
            break
        last = level
    return last


# checks

@dataclass
class Result:
    case: Case
    problems: list = field(default_factory=list)
    code: int = None
    reference_code: int = None
    range: tuple = None
    done_cycles: float = None


def range_flags(code, windows):
    # every count that the bracket windows measured at the kept code
    counts = [min(count, FULL_COUNT) for window_code, count in windows[-2:] if window_code == code]
    low = code == 0 and bool(counts) and all(count > TARGET_COUNT for count in counts)
    high = code == CODES - 1 and bool(counts) and all(count < TARGET_COUNT for count in counts)
    return int(low), int(high)


def check_case(case, log):
    if case.events:
        return check_modes(case, log)

    result = Result(case)
    problems = result.problems
    start = log.releases[-1]

    for time, what in log.unknown:
        problems.append(f"{what} unknown at {time:.3f} ns while the ring runs")
    if case.reassert and (len(log.releases) != 2 or len(log.resets) != 1):
        problems.append("the log does not hold the second reset")
    check_resets(log, problems)

    start = check_watchdog(case, log, start, problems)
    if start is None:
        result.code = level_at(log.code, log.end)
        check_range_still(log, log.releases[-1], log.end, problems)
        return result

    code_changes = [(time, code) for time, code in log.code if time > start + SAME_NS]
    hold_changes = [(time, hold) for time, hold in log.hold if time > start + SAME_NS]
    done_changes = [(time, done) for time, done in log.done if time > start + SAME_NS]
    reads = [read for read in log.reads if read[0] > start + SAME_NS]
    at_release = (level_at(log.code, start), level_at(log.hold, start), level_at(log.done, start))
    if at_release != (START_CODE, 1, 0):
        problems.append(f"code, hold and done are {at_release} when the search starts")

    if not case.reference:
        if code_changes or hold_changes or done_changes or reads:
            problems.append("the outputs move or a window is read with no reference clock")
        result.code = level_at(log.code, log.end)
        check_range_still(log, start, log.end, problems)
        return result

    # done, hold and the held code
    rises = [time for time, done in done_changes if done == 1]
    if not rises:
        problems.append("done never rises")
        return result
    t_done = rises[0]
    result.done_cycles = (t_done - start) / REFERENCE_NS
    if result.done_cycles > DONE_CYCLES:
        problems.append(f"done rises {result.done_cycles:.2f} reference cycles after the search starts")
    if len(done_changes) != 1 or done_changes[0][1] != 1:
        problems.append("done changes more than once")
    if len(hold_changes) != 1 or hold_changes[0][1] != 0 or abs(hold_changes[0][0] - t_done) > SAME_NS:
        problems.append("hold does not fall exactly when done rises")
    if log.end - t_done < HOLD_CYCLES * REFERENCE_NS:
        problems.append(f"the run ends {(log.end - t_done) / REFERENCE_NS:.1f} reference cycles after done")
    if any(time > t_done + SAME_NS for time, _ in code_changes):
        problems.append("the code moves after done")
    result.code = level_at(log.code, log.end)
    if any(time > t_done + SAME_NS for time, *_ in reads):
        problems.append("a window is read after done")

    found = check_windows(case, log, start, t_done, problems)
    if found is None:
        return result
    windows, result.reference_code = found
    if result.code != result.reference_code:
        problems.append(f"code {result.code}, the reference search gives {result.reference_code}")
    if case.expect_code is not None and result.code != case.expect_code:
        problems.append(f"code {result.code}, the case is built for {case.expect_code}")

    # range flags, clear through the search and set from done on
    result.range = range_flags(result.reference_code, windows)
    check_range_still(log, start, t_done - SAME_NS, problems)
    flags = [(time, flags) for time, flags in log.range if time > t_done + SAME_NS]
    if flags or level_at(log.range, t_done) != result.range:
        problems.append(f"range_low and range_high are {level_at(log.range, log.end)} after done, "
                        f"the reference gives {result.range}")
    check_expected_range(case, result, problems)
    return result


def check_resets(log, problems):
    # force_en selects force_code in reset too
    force = [(time, level) for time, name, level in log.drives if name == "force_en"]
    force_code = [(time, level) for time, name, level in log.drives if name == "force_code"]
    for time, *levels in log.resets:
        code = level_at(force_code, time) if level_at(force, time) else START_CODE
        if tuple(levels) != (code, 1, 0, 0, 0, 0, 0):
            problems.append(f"code, hold, done, ref_lost, range_low, range_high and the kept request are "
                            f"{tuple(levels)} 1 ns after rst_n falls at {time - 1:.3f} ns")


def check_range_still(log, start, end, problems):
    # range flags clear from start to end
    levels = [level_at(log.range, start)] + [flags for time, flags in log.range if start + SAME_NS < time <= end]
    if any(flags != (0, 0) for flags in levels):
        problems.append(f"range_low or range_high is set between {start:.3f} and {end:.3f} ns")


def check_expected_range(case, result, problems):
    if case.expect_range is not None and result.range != tuple(case.expect_range):
        problems.append(f"range flags {result.range}, the case is built for {tuple(case.expect_range)}")


def check_windows(case, log, start, t_done, problems):
    # the windows that a search from start read up to done, against the law and the reference
    # search, or None when they cannot be checked
    reads = [read for read in log.reads if start + SAME_NS < read[0] <= t_done + SAME_NS]
    code_changes = [(time, code) for time, code in log.code if start + SAME_NS < time <= t_done + SAME_NS]
    read_times = [read[0] for read in reads]
    for time, code in code_changes:
        if not any(abs(time - read) <= SAME_NS for read in read_times):
            problems.append(f"the code changes to {code} at {time:.3f} ns, between two window reads")
    if len(reads) != WINDOWS:
        problems.append(f"{len(reads)} window reads before done, {WINDOWS} expected")
        return None
    if abs(read_times[-1] - t_done) > SAME_NS:
        problems.append("done does not rise at the last window read")

    windows = []
    for index, (time, edge, code, count_even, count_odd) in enumerate(reads):
        wanted = "fall" if index % 2 == 0 else "rise"
        if edge != wanted:
            problems.append(f"window {index} is read on a {edge} edge of clk_ref")
        windows.append((code, count_even if index % 2 == 0 else count_odd))
    if reads[-1][4] != windows[-2][1]:
        problems.append(f"the kept count moves from {windows[-2][1]} to {reads[-1][4]} before the bracket decision")
    if any(count is None or code is None for code, count in windows):
        problems.append("a window has an unknown code or count")
        return None

    # counts against the law
    law = case.law if case.ring else np.zeros(CODES)
    for index, (code, count) in enumerate(windows):
        expected = law[code] * WINDOW_NS / 1000
        if abs(min(count, FULL_COUNT) - min(expected, FULL_COUNT)) >= COUNT_SLACK:
            problems.append(f"window {index} counts {count} at code {code}, the law gives {expected:.2f}")

    # reference search on the design's counts
    feed = iter(enumerate(windows))
    mismatch = []

    def measure(code):
        index, (window_code, count) = next(feed)
        if window_code != code and not mismatch:
            mismatch.append(f"window {index} measures code {window_code}, the search measures {code}")
        return count

    reference_code = reference_search(measure)
    problems += mismatch
    if case.expect_tie and distance(windows[-1][1]) != distance(windows[-2][1]):
        problems.append(f"the bracket counts {windows[-2][1]} and {windows[-1][1]} do not tie")
    return windows, reference_code


def check_watchdog(case, log, start, problems):
    # gives the start of the search to check, or None when the reference is lost for good
    # before done
    lost = [(time, level) for time, level, _ in log.lost]
    changes = [change for change in log.lost if change[0] > start + SAME_NS]
    if level_at(lost, start) != 0:
        problems.append(f"ref_lost is {level_at(lost, start)} at reset release")

    if case.reference and case.loss is None:
        if changes:
            problems.append(f"ref_lost changes to {changes[0][1]} at {changes[0][0]:.3f} ns while the reference runs")
        return start

    # the rise
    last_edge = start
    if case.loss is not None:
        if len(log.stops) != 1 or log.stops[0][1] != case.loss[1]:
            problems.append(f"the reference does not stop once at level {case.loss[1]}")
            return None
        last_edge = log.stops[0][0]
    if not changes or changes[0][1] != 1 or changes[0][0] < last_edge - SAME_NS:
        problems.append("ref_lost does not rise after the last reference edge")
        return None
    t_lost, _, edges = changes[0]
    latest = LOST_BOUND + LOST_SLACK + (0 if case.reference else RELEASE_SLACK)
    if not LOST_BOUND <= edges <= latest:
        problems.append(f"ref_lost rises {edges} ring periods after the last reference edge, "
                        f"{LOST_BOUND} to {latest} expected")
    expected = [1, 0] if case.loss_returns else [1]
    if [level for _, level, _ in changes] != expected:
        problems.append(f"ref_lost changes {len(changes)} times, {len(expected)} expected")
    if not case.loss_in_search:
        return start

    # search held in reset while the reference is lost
    outputs = (level_at(log.code, t_lost), level_at(log.hold, t_lost), level_at(log.done, t_lost))
    if outputs != (START_CODE, 1, 0):
        problems.append(f"code, hold and done are {outputs} when ref_lost rises")
    back = log.resumes[0] if log.resumes else log.end
    moves = [time for time, _ in log.code + log.hold + log.done if t_lost + SAME_NS < time <= back + SAME_NS]
    moves += [read[0] for read in log.reads if t_lost + SAME_NS < read[0] <= back + SAME_NS]
    if moves:
        problems.append(f"an output moves or a window is read at {min(moves):.3f} ns with the reference lost")
    if not case.loss_returns:
        return None

    # a fresh search once ref_lost falls
    if len(changes) < 2 or not log.resumes or changes[1][0] < log.resumes[0] - SAME_NS:
        problems.append("ref_lost does not fall after the reference returns")
        return None
    t_found, _, edges = changes[1]
    if edges > RETURN_SLACK or t_found - log.resumes[0] > REFERENCE_NS / 2:
        problems.append(f"ref_lost falls {t_found - log.resumes[0]:.3f} ns after the reference returns, "
                        f"more than {RETURN_SLACK} ring periods")
    return t_found


# modes

@dataclass
class Search:
    start: float
    trigger: str
    done: float = None
    stopped: float = None
    code: int = None
    range: tuple = None


@dataclass
class Segment:
    # outputs expected from start on, any level for None, with the outputs of the segment
    # before still allowed until settle
    start: float
    settle: float
    what: str
    expect: dict


def check_modes(case, log):
    result = Result(case)
    problems = result.problems

    for time, what in log.unknown:
        problems.append(f"{what} unknown at {time:.3f} ns while the ring runs")
    if case.reassert and (len(log.releases) != 2 or len(log.resets) != 1):
        problems.append("the log does not hold the second reset")
    if len(log.drives) != len(case.events):
        problems.append(f"the log holds {len(log.drives)} of the case's {len(case.events)} input changes")
    check_resets(log, problems)
    check_watchdog(case, log, log.releases[-1], problems)

    segments, searches = mode_model(case, log, problems)
    check_outputs(log, segments, problems)
    check_sleep(log, problems)

    # each search runs to done unless something stops it, and reads windows only while it runs
    for search in searches:
        if search.done is None and search.stopped is None:
            problems.append(f"done never rises after the search from {search.start:.3f} ns")
    for read in log.reads:
        if not any(search.start - SAME_NS <= read[0] <= search_end(search, log) for search in searches):
            problems.append(f"a window is read at {read[0]:.3f} ns while no search runs")
            break

    finished = [search for search in searches if search.done is not None]
    if case.expect_searches is not None and len(finished) != case.expect_searches:
        problems.append(f"{len(finished)} searches run to done, the case is built for {case.expect_searches}")
    result.code = level_at(log.code, log.end)
    if finished:
        last = finished[-1]
        result.reference_code, result.range = last.code, last.range
        released = [search.done - search.start for search in finished if search.trigger == "rst_n"]
        if released:
            result.done_cycles = max(released) / REFERENCE_NS
        if case.expect_code is not None and last.code != case.expect_code:
            problems.append(f"code {last.code}, the case is built for {case.expect_code}")
        check_expected_range(case, result, problems)
    return result


def search_end(search, log):
    if search.done is not None:
        return search.done + SAME_NS
    if search.stopped is not None:
        return search.stopped + SYNC_CYCLES * REFERENCE_NS
    return log.end


def mode_model(case, log, problems):
    # the modes as the inputs ask for them, step by step through the input changes and the
    # searches that the design ran to done
    changes = [(time, "rst_n", 1) for time in log.releases] + [(time, "rst_n", 0) for time in log.asserts]
    changes += [(time, name, level) for time, name, level in log.drives]
    changes += [(time, "done", 1) for time, done in log.done if done == 1]
    changes.sort(key=lambda change: change[0])

    levels = dict.fromkeys(("rst_n",) + MODE_INPUTS, 0)
    state = {"mode": "reset", "kept": None, "request": False, "waking": False, "wake": None}
    searches = []

    def outputs():
        idle = {"code": START_CODE, "hold": 1, "done": 0, "range": (0, 0)}
        if levels["force_en"]:
            return "force", {**idle, "code": levels["force_code"]}
        if not levels["rst_n"]:
            return "reset", idle
        if state["mode"] == "halted":
            return "halted", idle
        if state["mode"] == "search":
            return "search", {**idle, "code": None}
        code, flags = state["kept"]
        return "done", {"code": code, "hold": int(state["waking"]), "done": 1, "range": flags}

    def start(time, trigger):
        stop(time)
        searches.append(Search(time, trigger))
        state.update(mode="search", request=False, waking=False, wake=None)

    def stop(time):
        if state["mode"] == "search":
            searches[-1].stopped = time

    def reference_runs(time):
        stopped = log.stops and time >= log.stops[0][0]
        returned = log.resumes and time >= log.resumes[0]
        return case.reference and (not stopped or returned)

    def finish(time):
        search = searches[-1]
        search.done = time
        limit = DONE_CYCLES + (0 if search.trigger == "rst_n" else RESTART_CYCLES)
        if time - search.start > limit * REFERENCE_NS:
            problems.append(f"done rises {(time - search.start) / REFERENCE_NS:.2f} reference cycles after "
                            f"the {search.trigger} at {search.start:.3f} ns, more than {limit}")
        releases = [when for when, level in log.reference if level == 1 and search.start - SAME_NS <= when <= time]
        found = None
        if not releases:
            problems.append(f"the reference side is not released between {search.start:.3f} and {time:.3f} ns")
        elif len(releases) > 1:
            problems.append(f"the search from {search.start:.3f} ns restarts {len(releases) - 1} times before done")
        else:
            found = check_windows(case, log, releases[-1], time, problems)
        if found is None:
            search.code = level_at(log.code, time)
        else:
            windows, search.code = found
            search.range = range_flags(search.code, windows)
        state.update(mode="done", kept=(search.code, search.range))

    segments = [Segment(0.0, 0.0, *outputs())]
    queue = list(changes)
    while queue:
        time, name, level = queue.pop(0)
        settle = SAME_NS
        rising = level and not levels.get(name, 0)

        if name == "done":
            if state["mode"] != "search" or searches[-1].done is not None:
                continue
            finish(time)
        elif name == "wake":
            if state["wake"] != level:
                continue
            state.update(waking=False, wake=None)
            settle = SYNC_CYCLES * REFERENCE_NS
        elif name == "rst_n":
            if not level and state["request"] and level_at(log.request, time - 2 * SAME_NS) != 1:
                problems.append(f"the request is not kept when rst_n falls at {time:.3f} ns")
            levels["rst_n"] = level
            if not level:
                stop(time)
                state.update(mode="reset", kept=None, request=False, waking=False, wake=None)
            elif levels["pd"] or levels["force_en"] or not reference_runs(time):
                state["mode"] = "halted"
            else:
                start(time, "rst_n")
        else:
            levels[name] = level
            if not levels["rst_n"] or name == "force_code":
                pass
            elif name in ("pd", "force_en") and rising:
                if state["mode"] == "search":
                    stop(time)
                    state["mode"] = "halted"
                    settle = SYNC_CYCLES * REFERENCE_NS
                if name == "pd" and state["mode"] == "done":
                    state.update(waking=True, wake=None)
                    settle = SYNC_CYCLES * REFERENCE_NS
            elif name in ("pd", "force_en"):
                if name == "pd" and state["mode"] == "done":
                    state["wake"] = time
                    queue.append((time + WAKE_CYCLES * REFERENCE_NS, "wake", time))
                    queue.sort(key=lambda change: change[0])
                if not levels["pd"] and not levels["force_en"] and reference_runs(time):
                    if state["mode"] == "halted" or (state["mode"] == "done" and state["request"]):
                        start(time, name)
                        settle = SYNC_CYCLES * REFERENCE_NS
            elif name == "cal_req" and rising:
                if levels["pd"] or levels["force_en"]:
                    state["request"] = state["mode"] == "done"
                elif state["mode"] in ("search", "done") and reference_runs(time):
                    start(time, name)
                    settle = SYNC_CYCLES * REFERENCE_NS
        segments.append(Segment(time, time + settle, *outputs()))
    return segments, searches


def check_outputs(log, segments, problems):
    # every logged change and a sample every quarter reference cycle against the model
    starts = [segment.start for segment in segments]
    waves = {"code": log.code, "hold": log.hold, "done": log.done, "range": log.range}

    def allowed(time, name):
        index = bisect.bisect_right(starts, time + SAME_NS) - 1
        what = segments[index].what
        levels = {segments[index].expect[name]}
        for before in range(index, 0, -1):
            if segments[before].start < time - (SYNC_CYCLES + 1) * REFERENCE_NS:
                break
            if time < segments[before].settle:
                levels.add(segments[before - 1].expect[name])
        return levels, what

    grid = list(np.arange(1.0, log.end, REFERENCE_NS / 4))
    grid += [segment.settle + SAME_NS for segment in segments]
    for name, wave in waves.items():
        times = [time for time, _ in wave]
        samples = [(time, level) for time, level in wave if time >= 1.0]
        samples += [(time, wave[bisect.bisect_right(times, time + SAME_NS) - 1][1]) for time in grid
                    if times and times[0] <= time + SAME_NS]
        if not times:
            problems.append(f"the log holds no {name}")
            continue
        for time, level in sorted(samples, key=lambda sample: sample[0]):
            levels, what = allowed(time, name)
            if None not in levels and level not in levels:
                wanted = " or ".join(str(item) for item in sorted(levels, key=str))
                problems.append(f"{name} is {level} at {time:.3f} ns, {wanted} expected ({what})")
                break


def check_sleep(log, problems):
    # no ring edge and no change of ref_lost while pd is high
    pd = [(time, level) for time, name, level in log.drives if name == "pd"]
    for (rise, high), (fall, low) in zip(pd, pd[1:]):
        if not (high == 1 and low == 0):
            continue
        edges = [count for time, count in log.sleeps if abs(time - fall) <= SAME_NS]
        if len(edges) != 1:
            problems.append(f"the log gives no ring edge count for the power-down ending at {fall:.3f} ns")
        elif edges[0] != 0:
            problems.append(f"the ring runs {edges[0]} edges in power-down from {rise:.3f} ns")
        if any(rise < time <= fall for time, *_ in log.lost):
            problems.append(f"ref_lost changes in power-down from {rise:.3f} ns")


def search_error(law, code):
    error = np.abs(law - NOMINAL_MHZ) / NOMINAL_MHZ * 100
    best = int(np.argmin(error))
    return best, error[code], error[code] - error[best]


# benches

def run_folder(folder):
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="logic-", dir=make_build()))
    if not folder.is_dir():
        fail(f"{folder} is not a folder")
    return folder


def make_build():
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    return build


def logic_bench(folder):
    laws = read_laws()
    cases = bench_cases(laws)
    program = compile_bench(LOGIC_BENCH, folder)
    results = [check_case(case, run_case(case, program, folder)) for case in cases]

    rows = [["case", "seed", "code", "reference_code", "best_code", "f_mhz", "error_pct", "best_error_pct",
             "search_error_pct", "done_cycles", "problems"]]
    errors = []
    for result in results:
        case = result.case
        row = [case.name, case.seed, result.code, result.reference_code]
        if case.law is not None and case.ring and case.finds_code and result.code is not None:
            best, error, excess = search_error(case.law, result.code)
            errors.append(excess)
            row += [best, f"{case.law[result.code]:.3f}", f"{error:.4f}", f"{error - excess:.4f}", f"{excess:.4f}"]
        else:
            row += [None] * 5
        row += [None if result.done_cycles is None else f"{result.done_cycles:.3f}", "; ".join(result.problems)]
        rows.append(row)
        for problem in result.problems:
            print(f"case {case.name}: {problem}", file=sys.stderr)
    with open(folder / CASES_FILE, "w", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerows(rows)

    if not errors:
        fail("no case gave a search error")
    done_cycles = [result.done_cycles for result in results if result.done_cycles is not None]
    return {
        "failures": sum(bool(result.problems) for result in results),
        "cases": len(results),
        "done_cycles_max": max(done_cycles),
        "error_max_pct": max(errors),
        "error_median_pct": float(np.median(errors)),
        "error_nonzero": sum(error > 1e-9 for error in errors),
    }


def reset_bench(folder):
    # a plain pass, and one with pd, cal_req and force_en high through the reset
    program = compile_bench(RESET_BENCH, folder)
    figures = {}
    for label, plusargs in (("", []), ("_modes", ["+modes=1"])):
        log_path = folder / f"reset{label}.log"
        log_path.unlink(missing_ok=True)
        simulate(program, folder, [f"+log={log_path.name}", *plusargs], f"reset test{label.replace('_', ' ')}")
        found = read_reset_log(log_path)
        figures["unknown_outputs"] = figures.get("unknown_outputs", 0) + found["unknown_outputs"]
        figures[f"samples{label}"] = found["samples"]
    return figures


def read_reset_log(path):
    path, text = whole_text(path, ", the simulation wrote no log")

    unknown, samples, ended, released = {}, set(), False, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            fail(f"{path.name} line {number}: {fields[0]!r} follows the end line")
        if fields[0] in ("applied", "release") and len(fields) == 2:
            released = released or fields[0] == "release"
        elif fields[0] == "output" and len(fields) == 6 and fields[2] == "unknown" and fields[4] == "samples" \
                and fields[1] in OUTPUTS and fields[3] in ("0", "1") and fields[5].isdigit():
            if fields[1] in unknown:
                fail(f"{path.name} line {number}: output {fields[1]} is given twice")
            unknown[fields[1]] = int(fields[3])
            samples.add(int(fields[5]))
        elif fields[0] == "end" and len(fields) == 4:
            ended = True
        else:
            fail(f"{path.name} line {number}: cannot read {line.strip()!r}")

    if not ended:
        fail(f"{path.name} has no end line, the simulation stopped early")
    if not released:
        fail(f"{path.name} has no reset release")
    missing = [name for name in OUTPUTS if name not in unknown]
    if missing:
        fail(f"{path.name} gives no result for {', '.join(missing)}")
    if len(samples) != 1 or min(samples) == 0:
        fail(f"{path.name} holds no samples taken after reset")
    return {"unknown_outputs": sum(unknown.values()), "samples": samples.pop()}


BENCHES = {"bench": logic_bench, "reset": reset_bench}


def parse_args(argv, environ):
    bench, folder = bench_and_folder(argv, BENCHES, USAGE)
    return bench, run_folder(folder or environ.get("SIGNOFF_DIR"))


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ

    def work():
        bench, folder = parse_args(argv, environ)
        return report(BENCHES[bench](folder.resolve()))

    return guarded(work)


if __name__ == "__main__":
    sys.exit(main())
