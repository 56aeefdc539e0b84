import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases
from diocal import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
NS = make_cases.NS


def run(bench, folder=None, *extra):
    environ = dict(os.environ)
    environ.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environ["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", "diocal.measure", bench, *extra]
    return subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    matches = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert matches and all(matches), result.stdout
    return {match[1]: float(match[2]) for match in matches}


def check(got, want):
    assert list(got) == list(want)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=2e-5, abs=1e-4), name


def check_failure(result, word):
    assert result.returncode != 0
    assert "=" not in result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr
    assert word in lines[0], lines[0]


def case_folder(tmp_path, case, **options):
    return make_cases.write_case(tmp_path / case["bench"], case, **options)


def copy_case(tmp_path, bench):
    return Path(shutil.copytree(CASES / bench, tmp_path / bench))


# committed cases

def test_committed_cases_are_current(tmp_path):
    make_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.glob("*/*"))
    committed = [path.relative_to(CASES) for bench in make_cases.CASES for path in (CASES / bench).iterdir()]
    assert written == sorted(committed)
    for name in written:
        data = (CASES / name).read_bytes()
        assert data == (tmp_path / name).read_bytes(), name
        assert len(data) < 250_000, name
        assert make_cases.STAMP in data.split(b"\n", 1)[0].decode(), name


@pytest.mark.parametrize("bench", make_cases.CASES)
def test_committed_case(bench):
    check(figures(run(bench, CASES / bench)), make_cases.CASES[bench]()["expected"])


@pytest.mark.parametrize("bench", make_cases.CASES)
def test_fine_uniform_grid(tmp_path, bench):
    case = make_cases.CASES[bench]()
    folder = case_folder(tmp_path, case, grid=7e-12, stamp=False)
    check(figures(run(bench, folder)), case["expected"])


def test_known_answers():
    calibrate = make_cases.calibrate_case()["expected"]
    assert calibrate["freq_mhz"] == 512
    assert calibrate["done_cycles"] == pytest.approx(2.25)
    assert calibrate["tune_up_pct"] == pytest.approx(9.375)
    assert calibrate["tune_down_pct"] == pytest.approx(8.203125)
    assert calibrate["push_pct_per_v"] == pytest.approx(10 / 512 / 0.36 * 100)
    assert calibrate["hold_step_pct"] == pytest.approx(2.4)
    assert calibrate["idd_ma"] == pytest.approx(0.8 + 0.5 * calibrate["duty_pct"] / 100)
    assert 0.25 <= calibrate["step_phase_gap"] < measure.PHASE_GAP
    names = ("step_dev_pct", "step_dev_rise_pct", "step_dev_fall_pct", "step_dev_away_pct", "step_dev_back_pct")
    assert [calibrate[name] for name in names] == [0.9, 0.7, 0.9, 0.9, 0.7]
    assert calibrate["vctrl_step_mv"] == pytest.approx(2.7)
    dac = make_cases.dac_case()["expected"]
    assert [dac["step_min"], dac["step_max"], dac["lsb_pct"]] == pytest.approx([0.6, 1.6, 1.953125])
    fine = make_cases.fine_case()["expected"]
    assert [fine["hold_step_pct"], fine["tune_up_pct"]] == pytest.approx([0.2, 2900 / 501])
    assert fine["tune_down_pct"] == pytest.approx(3100 / 501)
    assert make_cases.startup_case()["expected"]["start_ns"] == pytest.approx(21.04)


def test_duty_known_answer(tmp_path):
    case = make_cases.calibrate_case(share=0.3)
    got = figures(run("calibrate", case_folder(tmp_path, case)))
    assert got["duty_pct"] == pytest.approx(70, abs=1e-4)
    assert got["idd_ma"] == pytest.approx(1.15, abs=1e-4)


def test_dir_option_replaces_variable(tmp_path):
    by_variable = figures(run("dac", CASES / "dac"))
    assert figures(run("dac", None, "--dir", str(CASES / "dac"))) == by_variable
    assert figures(run("dac", tmp_path, f"--dir={CASES / 'dac'}")) == by_variable


# worst-case picks in both orders

@pytest.mark.parametrize("deviations, away, back", [
    ([[0.0, 0.35, 0.0], [0.0, -0.7, 0.1], [0.2, 0.0, 0.0], [0.0, -0.1, 0.0]], 0.35, 0.7),
    ([[0.0, 0.3, 0.0], [0.0, -0.2, 0.0], [0.0, 0.5, 0.0], [0.0, -0.25, 0.0]], 0.5, 0.25),
])
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_step_deviation_order(tmp_path, deviations, away, back, edge):
    still = [[0.0, 0.0, 0.0]] * 4
    planted = {"step_deviations": deviations, "rise_deviations": still}
    if edge == "rise":
        planted = {"step_deviations": still, "rise_deviations": deviations}
    case = make_cases.calibrate_case(**planted)
    got = figures(run("calibrate", case_folder(tmp_path, case)))
    assert got["step_dev_away_pct"] == pytest.approx(away, abs=1e-4)
    assert got["step_dev_back_pct"] == pytest.approx(back, abs=1e-4)
    assert got["step_dev_pct"] == pytest.approx(max(away, back), abs=1e-4)
    assert got[f"step_dev_{edge}_pct"] == pytest.approx(max(away, back), abs=1e-4)
    other = {"rise": "fall", "fall": "rise"}[edge]
    assert got[f"step_dev_{other}_pct"] == pytest.approx(0, abs=1e-4)


# a deviation on one edge alone raises the figure, whichever edge is the worse
@pytest.mark.parametrize("rise, fall", [(1.4, 0.3), (0.3, 1.4), (0.8, 0.6), (0.6, 0.8)])
def test_step_deviation_either_edge(tmp_path, rise, fall):
    case = make_cases.calibrate_case(step_deviations=[[0.0, 0.0, 0.0], [0.0, -fall, 0.0], [0.0] * 3, [0.0] * 3],
                                     rise_deviations=[[0.0, rise, 0.0], [0.0] * 3, [0.0] * 3, [0.0] * 3])
    got = figures(run("calibrate", case_folder(tmp_path, case)))
    assert got["step_dev_rise_pct"] == pytest.approx(rise, abs=1e-4)
    assert got["step_dev_fall_pct"] == pytest.approx(fall, abs=1e-4)
    assert got["step_dev_pct"] == pytest.approx(max(rise, fall), abs=1e-4)
    assert got["step_dev_away_pct"] == pytest.approx(rise, abs=1e-4)
    assert got["step_dev_back_pct"] == pytest.approx(fall, abs=1e-4)


# the leakage figure is the largest pin current whichever level carries it
@pytest.mark.parametrize("leaks, worst", [((-35.0, 400.0, -250.0), 400.0), ((-35.0, 120.0, -250.0), 250.0),
                                          ((-300.0, 20.0, 10.0), 300.0)])
def test_fine_leak_order(tmp_path, leaks, worst):
    case = make_cases.fine_case(leaks=leaks)
    got = figures(run("fine", case_folder(tmp_path, case)))
    assert got["leak_pa"] == pytest.approx(worst, abs=1e-3)
    assert [got["leak_mid_pa"], got["leak_low_pa"], got["leak_high_pa"]] == pytest.approx(list(leaks), abs=1e-3)


# the overshoot figure is the larger of the two steps', in both orders
@pytest.mark.parametrize("overshoot", [(12.0, 4.0), (3.0, 9.0)])
def test_preset_overshoot_order(tmp_path, overshoot):
    case = make_cases.preset_case(overshoot=overshoot)
    check(figures(run("preset", case_folder(tmp_path, case))), case["expected"])


@pytest.mark.parametrize("follows", [0.0, 0.3, -1.0, 2.0])
def test_preset_that_does_not_follow_fails(tmp_path, follows):
    case = make_cases.preset_case(follows=follows)
    check_failure(run("preset", case_folder(tmp_path, case)), "moves")


# the settling figure is the filter copy farther from vcal, with its sign, in both orders
@pytest.mark.parametrize("settle", [(-4e-3, 6.5e-3), (8e-3, -3e-3), (-9e-3, -4.5e-3)])
def test_preset_settle_order(tmp_path, settle):
    case = make_cases.preset_case(settle=settle)
    got = figures(run("preset", case_folder(tmp_path, case)))
    check(got, case["expected"])
    assert got["settle_low_mv"] == pytest.approx(settle[0] * 1e3, abs=1e-4)
    assert got["settle_high_mv"] == pytest.approx(settle[1] * 1e3, abs=1e-4)


def test_preset_settle_known_answer():
    expected = make_cases.preset_case()["expected"]
    assert [expected["settle_mv"], expected["settle_low_mv"], expected["settle_high_mv"]] == [6.5, -4.0, 6.5]
    assert [expected["filter_overshoot_pct"], expected["filter_overshoot_up_pct"]] == [7.0, 3.0]


# each filter copy is read against its own vcal, which the cases set 2 mV apart
def test_preset_settle_against_own_vcal(tmp_path):
    folder = case_folder(tmp_path, make_cases.preset_case(settle=(0.0, 0.0)))
    text = (folder / "preset.txt").read_text().split("\n")
    header = text[1].split()
    assert header.index("vcal_low") < header.index("vcal_high")
    got = figures(run("preset", folder))
    assert [got["settle_low_mv"], got["settle_high_mv"]] == pytest.approx([0.0, 0.0], abs=1e-4)


@pytest.mark.parametrize("overshoot", [(3.0, 7.0), (8.0, 2.0)])
def test_preset_filter_overshoot_order(tmp_path, overshoot):
    case = make_cases.preset_case(filter_overshoot=overshoot)
    check(figures(run("preset", case_folder(tmp_path, case))), case["expected"])


@pytest.mark.parametrize("start", [(0.6, 1.8), (0.0, 1.2), (1.8, 0.0)])
def test_preset_filter_that_starts_near_vcal_fails(tmp_path, start):
    case = make_cases.preset_case(start=start)
    check_failure(run("preset", case_folder(tmp_path, case)), "starts")


PRESET_FAULTS = {
    "missing column": (lambda folder: rename_preset_column(folder, "vctrl_high"), "no column vctrl_high"),
    "missing file": (lambda folder: (folder / "preset.txt").unlink(), "not found"),
    "cut at a row end": (lambda folder: keep_lines(20)(folder / "preset.txt"), "ends at"),
    "missing schedule": (lambda folder: edit_log(folder, "t_settle", "t_later"), "t_settle"),
    "settle after stop": (lambda folder: edit_log(folder, "t_settle 3.5E-07", "t_settle 4.5E-07"), "t_stop"),
    "non-numeric token": (lambda folder: edit_fields(folder / "preset.txt", 20,
                                                     lambda fields: replace(fields, 7, "9.0O000000e-01")), "line 21"),
}


def rename_preset_column(folder, name):
    path = folder / "preset.txt"
    lines = path.read_text().split("\n", 2)
    path.write_text("\n".join([lines[0], lines[1].replace(f" {name} ", " vctrl_other "), lines[2]]))


@pytest.mark.parametrize("fault", PRESET_FAULTS)
def test_bad_preset_input_fails(tmp_path, fault):
    damage, word = PRESET_FAULTS[fault]
    folder = copy_case(tmp_path, "preset")
    damage(folder)
    check_failure(run("preset", folder), word)


def test_vctrl_step_known_answer(tmp_path):
    case = make_cases.calibrate_case()
    got = figures(run("calibrate", case_folder(tmp_path, case)))
    assert got["vctrl_step_mv"] == pytest.approx(2.7, abs=1e-4)
    # the loop filter's drift after release is not taken as a step
    assert got["vctrl_step_mv"] != pytest.approx(2.5 - 0.4 * 3, abs=0.1)


@pytest.mark.parametrize("mhz, low, high", [
    ([400, 414, 420, 430, 440], 0.6, 1.4),
    ([400, 415, 412, 428, 440], -0.3, 1.6),
])
def test_dac_step_order(tmp_path, mhz, low, high):
    case = make_cases.dac_case(mhz)
    got = figures(run("dac", case_folder(tmp_path, case)))
    assert [got["step_min"], got["step_max"]] == pytest.approx([low, high], abs=1e-4)
    check(got, case["expected"])


def test_unsettled_reads_show(tmp_path):
    fine = figures(run("fine", case_folder(tmp_path, make_cases.fine_case(settle=40))))
    assert fine["settle_pct"] > 1
    dac = figures(run("dac", case_folder(tmp_path, make_cases.dac_case(settle=25))))
    assert dac["settle_steps"] > 1


# edges and levels

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert measure.rising(t, x, 0.25).tolist() == [0.25, 3.5]
    assert measure.falling(t, x, 0.25).tolist() == [2.75]


def test_clk_is_timed_on_falling_crossings():
    t = np.arange(8.0)
    x = np.array([1.0, 0.0, 0.0, 0.0, 1.0, 0.0, 1.0, 1.0])
    assert measure.clk_edges({"time": t, "clk": x}).tolist() == [0.5, 4.5]


CLK_FIGURES = {
    "calibrate": ["freq_mhz", "tune_up_pct", "tune_down_pct", "push_pct_per_v", "hold_step_pct"],
    "dac": ["step_min", "step_max", "lsb_pct", "f_min_mhz", "f_max_mhz"],
    "fine": ["hold_step_pct", "tune_up_pct", "tune_down_pct", "freq_mhz"],
}


@pytest.mark.parametrize("bench", CLK_FIGURES)
def test_rising_clk_edges_miss_every_known_answer(monkeypatch, bench):
    monkeypatch.setattr(measure, "CLK_EDGE", "rising")
    got = measure.BENCHES[bench](CASES / bench)
    want = make_cases.CASES[bench]()["expected"]
    for name in CLK_FIGURES[bench]:
        # by a hundred times the tolerance of check
        assert got[name] != pytest.approx(want[name], rel=2e-3, abs=1e-2), name


def test_full_swing_edges_need_a_visit_below_ten_percent():
    t = np.arange(9.0)
    x = np.array([0.0, 1.0, 0.5, 1.0, 0.05, 1.0, 0.2, 0.95, 1.0])
    assert measure.full_swing_edges(t, x, 0.1, 0.9).tolist() == pytest.approx([0.9, 4.0 + 0.85 / 0.95])


# faults

def edit_lines(path, change):
    lines = path.read_text().splitlines(keepends=True)
    change(lines)
    path.write_text("".join(lines))


def edit_fields(path, line, change):
    def apply(lines):
        fields = lines[line].split()
        lines[line] = " " + " ".join(change(fields)) + "\n"
    edit_lines(path, apply)


def replace(fields, column, text):
    fields[column] = text
    return fields


def repeat_time(lines):
    fields = lines[300].split()
    fields[0] = lines[299].split()[0]
    lines[300] = " " + " ".join(fields) + "\n"


def cut_mid_row(path):
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"\n", len(data) // 2) + 40])


def rename_column(path):
    lines = path.read_text().split("\n", 2)
    path.write_text("\n".join([lines[0], lines[1].replace(" idd ", " ixx "), lines[2]]))


def edit_log(folder, old, new):
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def keep_lines(count):
    return lambda path: edit_lines(path, lambda lines: lines.__delitem__(slice(count, None)))


def set_field(column, text):
    return lambda path: edit_fields(path, 200, lambda fields: replace(fields, column, text))


FILE_FAULTS = {
    "missing file": (lambda path: path.unlink(), "not found"),
    "empty file": (lambda path: path.write_bytes(b""), "empty"),
    "header only": (keep_lines(2), "0 data rows"),
    "cut mid-row": (cut_mid_row, "truncated"),
    "cut at a row end": (keep_lines(500), "ends at"),
    "non-numeric token": (set_field(3, "1.8O000000e+00"), "line 201"),
    "missing field": (lambda path: edit_fields(path, 200, lambda fields: fields[:-1]), "14 fields"),
    "nan field": (set_field(2, "nan"), "finite"),
    "time repeats": (lambda path: edit_lines(path, repeat_time), "does not increase"),
    "missing column": (rename_column, "no column idd"),
}


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_bad_waveform_fails(tmp_path, fault):
    damage, word = FILE_FAULTS[fault]
    folder = copy_case(tmp_path, "calibrate")
    damage(folder / "calibrate.txt")
    check_failure(run("calibrate", folder), word)


LOG_FAULTS = {
    "missing name": ("t_level2 3.517E-07 ", "", "t_level2"),
    "value not a number": ("periods 4", "periods four", "not a number"),
    "odd pair": ("periods 4\n", "periods 4 t_extra\n", "pairs"),
    "too few periods": ("periods 4", "periods 40", "falling clk edges"),
    "steps out of order": ("t_steps 1.95E-07", "t_steps 1.3E-07", "t_steps"),
}


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_bad_schedule_fails(tmp_path, fault):
    old, new, word = LOG_FAULTS[fault]
    folder = copy_case(tmp_path, "calibrate")
    edit_log(folder, old, new)
    check_failure(run("calibrate", folder), word)


def test_missing_log_fails(tmp_path):
    folder = copy_case(tmp_path, "dac")
    (folder / "run.log").unlink()
    check_failure(run("dac", folder), "run.log")


def late_hold():
    steps = make_cases.CODE_STEPS[:-1] + [(51, 45, {0: 0.3}, 500)]
    return make_cases.calibrate_case(code_steps=steps)


def signal_changed(name, signal):
    case = make_cases.calibrate_case()
    case["signals"][name] = signal
    return case


def startup_short():
    return make_cases.startup_case(make_cases.START_PULSES[:10])


def drop_falls(start, stop):
    def edit(falls, schedule):
        begin, end = (when(schedule) for when in (start, stop))
        return falls[(falls < begin) | (falls > end)]
    return edit


def last_step(schedule):
    k = schedule["step_count"] - 1
    return schedule["t_steps"] + k * schedule["step_pitch"] + k * (k - 1) / 2 * schedule["step_chirp"]


def one_long_period(falls, schedule):
    return make_cases.snap(make_cases.stretch(falls, 80 * NS, [80.0]))


def unspread_steps():
    # every step edge a whole number of 511 MHz periods after the first
    return make_cases.calibrate_case(step_deviations=[[0.0, 0.0, 0.0]] * 4, pitch=40e3 / 511, chirp=0)


CASE_FAULTS = {
    "clk dies before the calibrated window ends": (
        lambda: make_cases.calibrate_case(edit=drop_falls(lambda s: 102 * NS, lambda s: s["t_up"])),
        "calibrated window"),
    "clk dies after the last supply step": (
        lambda: make_cases.calibrate_case(edit=drop_falls(lambda s: last_step(s) + 3 * NS, lambda s: s["t_level1"])),
        "step edge 3"),
    "a long period in the calibrated window": (
        lambda: make_cases.calibrate_case(edit=one_long_period), "median"),
    "supply steps at one phase": (unspread_steps, "phases"),
    "supply levels not spread": (lambda: make_cases.calibrate_case(vdd_levels=(1.8, 1.98)), "supply levels"),

    "done never switches": (lambda: signal_changed("done", make_cases.logic([])), "done never switches"),
    "done only falls": (lambda: signal_changed("done", make_cases.logic([8 * NS], 1)), "done never rises"),
    "clk_ref stopped": (lambda: signal_changed("clk_ref", make_cases.logic([5 * NS])), "clk_ref"),
    "hold too short": (late_hold, "hold interval of code 45"),
    "dac too few periods": (lambda: make_cases.dac_case([400, 410, 420, 60, 440]), "code 3"),
    "startup too few edges": (startup_short, "full-swing"),
    "fine clock stops early": (lambda: make_cases.fine_case(
        {**make_cases.FINE_MHZ, "high": 20}), "t_end"),
}


@pytest.mark.parametrize("fault", CASE_FAULTS)
def test_bad_signal_fails(tmp_path, fault):
    make, word = CASE_FAULTS[fault]
    case = make()
    check_failure(run(case["bench"], case_folder(tmp_path, case)), word)


@pytest.mark.parametrize("args, word", [
    (["dac"], "SIGNOFF_DIR"),
    (["dac", "--dir", "/nonexistent/diocal"], "not a folder"),
    (["noise", "--dir", str(CASES / "dac")], "unknown bench"),
    (["dac", "--dir"], "usage"),
])
def test_bad_command_fails(args, word):
    check_failure(run(*args[:1], None, *args[1:]), word)


# generated bench files

def test_dac_code_sources_are_current(tmp_path):
    written = tmp_path / "dac_codes.inc"
    subprocess.run([sys.executable, str(ROOT / "bench" / "dac_codes.py"), str(written)], check=True, timeout=60)
    assert written.read_bytes() == (ROOT / "bench" / "dac_codes.inc").read_bytes()


# core alone

def test_core_known_answer():
    want = make_cases.core_case()["expected"]
    assert want["start_ns"] == pytest.approx(21.04)
    check(figures(run("core", CASES / "core")), want)


@pytest.mark.parametrize("pulses, word", [
    ([], "0 full-swing"),
    ([(21.0 + 2 * k, 1.55, 22.0 + 2 * k, 0.0) for k in range(12)], "0 full-swing"),
    (make_cases.START_PULSES[:-3], "7 full-swing"),
])
def test_core_clock_that_never_starts_fails(tmp_path, pulses, word):
    case = make_cases.core_case(pulses)
    check_failure(run("core", case_folder(tmp_path, case)), word)


@pytest.mark.parametrize("damage, word", [
    (lambda path: edit_fields(path, 20, lambda fields: replace(fields, 1, "1.2e-0x9")), "line 21"),
    (cut_mid_row, "truncated"),
    (keep_lines(2), "0 data rows"),
    (lambda path: path.write_bytes(b"\x00\xff garbage\n" * 40), "header must start with time"),
])
def test_core_garbled_file_fails(tmp_path, damage, word):
    folder = copy_case(tmp_path, "core")
    damage(folder / "core.txt")
    check_failure(run("core", folder), word)


def test_core_log_without_schedule_fails(tmp_path):
    folder = copy_case(tmp_path, "core")
    edit_log(folder, "schedule t_final", "t_final")
    check_failure(run("core", folder), "t_final")


# dac summed current

def dac_current_folder(tmp_path, currents, header="code current", codes=None):
    folder = tmp_path / "dac_current"
    folder.mkdir(exist_ok=True)
    count = len(currents) if codes is None else codes
    (folder / "run.log").write_text(f"schedule codes {count}\n")
    rows = "".join(f"{code} {current:.9e}\n" for code, current in enumerate(currents))
    (folder / "dac_current.txt").write_text(f"{header}\n{rows}")
    return folder


def unit_currents(steps):
    # ring current in amperes at each code, 280 uA at code 0 and steps given in 8 uA units
    return 280e-6 + 8e-6 * np.concatenate(([0.0], np.cumsum(steps)))


def test_dac_current_known_answer(tmp_path):
    steps = np.ones(63)
    steps[15], steps[31] = 0.5, 1.5
    got = figures(run("dac_current", dac_current_folder(tmp_path, unit_currents(steps))))
    check(got, {"step_min": 0.5, "step_max": 1.5, "unit_ua": 8.0, "current_min_ua": 280.0,
                "current_max_ua": 784.0, "worst_code": 15})


@pytest.mark.parametrize("low, high, worst", [(15, 31, 15), (31, 15, 31)])
def test_dac_current_step_order(tmp_path, low, high, worst):
    steps = np.ones(63)
    steps[low], steps[high] = 0.6, 1.3
    got = figures(run("dac_current", dac_current_folder(tmp_path, unit_currents(steps))))
    assert got["unit_ua"] == pytest.approx(8 * 62.9 / 63)
    assert [got["step_min"], got["step_max"]] == pytest.approx([0.6 * 63 / 62.9, 1.3 * 63 / 62.9], abs=1e-4)
    assert got["worst_code"] == worst


def test_dac_current_unit_short_group(tmp_path):
    # the 16-unit group one unit short: the 15 to 16 step vanishes and the carry above doubles
    units = np.array([code + (code >= 16) * -1 for code in range(64)], dtype=float)
    got = figures(run("dac_current", dac_current_folder(tmp_path, 280e-6 + 8e-6 * units)))
    assert got["step_min"] == pytest.approx(0, abs=1e-6)
    assert got["unit_ua"] == pytest.approx(8 * 62 / 63)


@pytest.mark.parametrize("damage, word", [
    (lambda folder: (folder / "dac_current.txt").unlink(), "not found"),
    (lambda folder: (folder / "run.log").write_text("codes 64\n"), "codes"),
    (lambda folder: (folder / "dac_current.txt").write_bytes(
        (folder / "dac_current.txt").read_bytes()[:-7]), "truncated"),
    (lambda folder: (folder / "dac_current.txt").write_text(
        (folder / "dac_current.txt").read_text().replace("\n20 ", "\n20 x")), "not a number"),
    (lambda folder: (folder / "dac_current.txt").write_text(
        (folder / "dac_current.txt").read_text().replace("\n20 ", "\n21 ")), "in order"),
    (lambda folder: (folder / "dac_current.txt").write_text(
        (folder / "dac_current.txt").read_text().replace("code current", "code ring")), "header"),
    (lambda folder: (folder / "run.log").write_text("schedule codes 65\n"), "in order"),
])
def test_dac_current_garbled_fails(tmp_path, damage, word):
    folder = dac_current_folder(tmp_path, unit_currents(np.ones(63)))
    damage(folder)
    check_failure(run("dac_current", folder), word)


def test_dac_current_that_falls_fails(tmp_path):
    folder = dac_current_folder(tmp_path, unit_currents(np.ones(63))[::-1])
    check_failure(run("dac_current", folder), "not above")


# calibration read alone

READ_FIGURES = ("freq_mhz", "idd_ma", "done_cycles", "duty_pct", "vctrl_read_mv", "vctrl_step_mv",
                "hold_step_pct", "final_code")


def test_calibrate_read_matches_calibrate():
    want = make_cases.calibrate_case()["expected"]
    check(figures(run("calibrate_read", CASES / "calibrate")), {name: want[name] for name in READ_FIGURES})


def test_calibrate_read_needs_the_read(tmp_path):
    folder = copy_case(tmp_path, "calibrate")
    lines = (folder / "calibrate.txt").read_text().splitlines(keepends=True)
    times = [float(line.split()[0]) for line in lines[2:]]
    cal_end = float(re.search(r"t_up (\S+)", (folder / "run.log").read_text())[1])
    keep = 2 + sum(time < 0.9 * cal_end for time in times)
    (folder / "calibrate.txt").write_text("".join(lines[:keep]))
    check_failure(run("calibrate_read", folder), "before t_end")


# coupling

def test_coupling_known_answer():
    want = make_cases.coupling_case()["expected"]
    # a 6 ps shift of one rising edge moves two 2 ns periods by 0.3 %, -12 ps on a falling edge by 0.6 %,
    # and the 1 ps and -3 ps shifts are below and above the 0.1 % mark
    assert [want["dev_rise_pct"], want["dev_fall_pct"], want["dev_pct"]] == pytest.approx([0.3, 0.6, 0.6])
    assert [want["moved_rise_pct"], want["moved_fall_pct"]] == pytest.approx([200 / 34, 400 / 34])
    assert [want["overshoot_mv"], want["overshoot_high_mv"], want["overshoot_low_mv"]] == pytest.approx([20, 12, 20])
    assert [want["excursion_mv"], want["excursion_high_mv"], want["excursion_low_mv"]] == pytest.approx([80, 50, 80])
    assert want["swing_pct"] == pytest.approx(1.832 / 1.8 * 100)
    check(figures(run("coupling", CASES / "coupling")), want)


def test_coupling_swing_that_stops_short(tmp_path):
    # a clock that falls only to 0.9 V swings about half the supply, and never leaves the lower rail
    case = make_cases.coupling_case(low=0.9)
    got = figures(run("coupling", case_folder(tmp_path, case)))
    assert got["swing_pct"] == pytest.approx((1.8 + 0.012 - 0.9 + 0.020) / 1.8 * 100, abs=1e-3)
    assert got["overshoot_low_mv"] == pytest.approx(-880, abs=1e-2)
    check(got, case["expected"])


def test_coupling_scales_with_the_shift(tmp_path):
    case = make_cases.coupling_case(rise_shifts={3: 12.0}, fall_shifts={5: -24.0})
    got = figures(run("coupling", case_folder(tmp_path, case)))
    assert [got["dev_rise_pct"], got["dev_fall_pct"]] == pytest.approx([0.6, 1.2], abs=1e-4)


# a shift on one edge shows on that edge alone
def test_coupling_swapped_edges(tmp_path):
    case = make_cases.coupling_case(rise_shifts=make_cases.COUPLING_FALL_SHIFTS,
                                    fall_shifts=make_cases.COUPLING_RISE_SHIFTS)
    got = figures(run("coupling", case_folder(tmp_path, case)))
    assert [got["dev_rise_pct"], got["dev_fall_pct"]] == pytest.approx([0.6, 0.3], abs=1e-4)
    assert [got["moved_rise_pct"], got["moved_fall_pct"]] == pytest.approx([400 / 34, 200 / 34], abs=1e-4)


@pytest.mark.parametrize("shifts, worst", [({3: 4.0, 20: 10.0}, 0.5), ({3: 10.0, 20: 4.0}, 0.5)])
def test_coupling_worst_period_order(tmp_path, shifts, worst):
    case = make_cases.coupling_case(rise_shifts=shifts, fall_shifts={})
    got = figures(run("coupling", case_folder(tmp_path, case)))
    assert [got["dev_rise_pct"], got["dev_fall_pct"], got["dev_pct"]] == pytest.approx([worst, 0, worst], abs=1e-4)


@pytest.mark.parametrize("overshoot", [(0.025, 0.010), (0.010, 0.025)])
def test_coupling_overshoot_order(tmp_path, overshoot):
    case = make_cases.coupling_case(overshoot=overshoot)
    check(figures(run("coupling", case_folder(tmp_path, case))), case["expected"])
    assert case["expected"]["overshoot_mv"] == pytest.approx(25)


# the coupled window's spikes stay out of the steady figure, and the quiet window's out of the excursion
@pytest.mark.parametrize("excursion", [(0.090, 0.040), (0.040, 0.090)])
def test_coupling_excursion_order(tmp_path, excursion):
    case = make_cases.coupling_case(excursion=excursion)
    got = figures(run("coupling", case_folder(tmp_path, case)))
    check(got, case["expected"])
    assert [got["excursion_mv"], got["overshoot_mv"]] == pytest.approx([90, 20], abs=1e-3)


def test_coupling_excursion_against_the_supply(tmp_path):
    case = make_cases.coupling_case(excursion=(0.060, 0.010))
    high = make_cases.HIGH
    case["signals"]["vdd"] = make_cases.pwl([(0, high), (case["stop"], high + 0.030)])
    got = figures(run("coupling", case_folder(tmp_path, case)))
    # vdd has risen by about 21 mV at the spike
    assert 35 < got["excursion_high_mv"] < 45


@pytest.mark.parametrize("damage, word", [
    (lambda folder: (folder / "coupling.txt").unlink(), "not found"),
    (lambda folder: cut_mid_row(folder / "coupling.txt"), "truncated"),
    (lambda folder: edit_fields(folder / "coupling.txt", 30, lambda fields: replace(fields, 1, "0.9x")), "line 31"),
    (lambda folder: edit_fields(folder / "coupling.txt", -3, lambda fields: fields[:2]), "line"),
    (lambda folder: edit_log(folder, "t_aggressor", "t_aggresor"), "t_aggressor"),
    (lambda folder: edit_log(folder, "t_end 1.15E-07", "t_end 2E-07"), "ends at"),
    (lambda folder: edit_log(folder, "t_quiet 5E-09", "t_quiet 5E-08"), "t_aggressor"),
    (lambda folder: edit_log(folder, "t_quiet 5E-09", "t_quiet 2E-08"), "quiet window"),
])
def test_coupling_bad_input_fails(tmp_path, damage, word):
    folder = copy_case(tmp_path, "coupling")
    damage(folder)
    check_failure(run("coupling", folder), word)


def test_coupling_clock_that_stops_fails(tmp_path):
    case = make_cases.coupling_case()
    times, values = case["signals"]["clk"]
    late = times > 112 * NS
    case["signals"]["clk"] = (np.append(times[~late], 112 * NS), np.append(values[~late], 0.0))
    check_failure(run("coupling", case_folder(tmp_path, case)), "stop")


# duty cycle at the middle of clk's own swing

def trapezoid_clock(highs, period=2e-9, ramp=200e-12, high_time=1e-9):
    points = []
    for k, high in enumerate(highs):
        start = k * period
        points += [(start, 0.0), (start + ramp, high), (start + high_time, high), (start + high_time + ramp, 0.0)]
    time, level = np.array(points).T
    return {"time": time, "clk": level}


@pytest.mark.parametrize("order", [(1.8, 1.98), (1.98, 1.62)])
def test_duty_reads_the_middle_of_the_window_swing(order):
    first, second = order
    wave = trapezoid_clock([first] * 10 + [second] * 10)
    edges = measure.clk_edges(wave)
    for window in (edges[(edges > 1e-9) & (edges < 19e-9)], edges[(edges > 21e-9) & (edges < 39e-9)]):
        assert measure.duty(wave, window) == pytest.approx(0.5, abs=1e-9)


def test_duty_fails_without_a_swing_in_the_window():
    wave = trapezoid_clock([1.8] * 10)
    wave["clk"] = np.where(wave["time"] > 8e-9, 0.9, wave["clk"])
    edges = np.array([9e-9, 11e-9, 13e-9])
    with pytest.raises(measure.MeasureError):
        measure.duty(wave, edges)
