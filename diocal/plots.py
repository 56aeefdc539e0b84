import csv
import sys
from pathlib import Path

import numpy as np

from diocal.measure import (CALIBRATE_COLUMNS, CALIBRATE_SCHEDULE, NOMINAL_HZ, both_edges, fail, guarded,
                            read_schedule, read_waveform, step_edges)

USAGE = "usage: python3 -m diocal.plots RECORDS_FOLDER CALIBRATE_RUN_FOLDER OUT_FOLDER"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1c7ed6", "ss_cold": "#2f9e44", "ff_hot": "#e03131"}
SIZE = (5.2, 3.2)
DPI = 110
STEP_WINDOW = (-20e-9, 120e-9)


def read_records(path, columns):
    if not path.is_file():
        fail(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(name not in rows[0] for name in columns):
        fail(f"{path} has no columns {', '.join(columns)}")
    table = {}
    for row in rows:
        try:
            table.setdefault(row["corner"], []).append([float(row[name]) for name in columns])
        except ValueError as error:
            fail(f"{path}: {error}")
    return {corner: np.array(values).T for corner, values in table.items()}


def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    return path


def frequency_against_code(records, out):
    table = read_records(records / "f_code.csv", ["code", "f_mhz"])
    fig, axes = figure("Frequency against code (model)", "code", "frequency (MHz)")
    axes.axhspan(NOMINAL_HZ / 1e6 * 0.97, NOMINAL_HZ / 1e6 * 1.03, color="0.85", label="512 MHz +-3 %")
    for corner in CORNERS:
        code, f = table[corner]
        axes.plot(code, f, ".-", ms=3, lw=0.8, color=COLOURS[corner], label=corner)
    axes.legend(fontsize=7)
    return save(fig, out / "f_code.png")


def frequency_against_vctrl(records, out):
    table = read_records(records / "f_vctrl.csv", ["code", "vctrl", "f_mhz", "kvco_mhz_per_v"])
    fig, axes = figure("Frequency against V_control at the calibrated code (model)", "V_control (V)",
                       "frequency (MHz)")
    other = axes.twinx()
    other.set_ylabel("Kvco (MHz/V), dashed", fontsize=8)
    other.tick_params(labelsize=7)
    for corner in CORNERS:
        code, vctrl, f, kvco = table[corner]
        axes.plot(vctrl, f, "-", lw=1, color=COLOURS[corner], label=f"{corner}, code {int(code[0])}")
        other.plot(vctrl, kvco, "--", lw=0.8, color=COLOURS[corner])
    axes.legend(fontsize=7, loc="upper left")
    return save(fig, out / "f_vctrl.png")


def frequency_against_temperature(records, out):
    table = read_records(records / "f_temp.csv", ["code", "temp", "shift_pct"])
    fig, axes = figure("Frequency shift after a 27 C calibration (model)", "temperature (C)", "shift (%)")
    for corner in CORNERS:
        code, temp, shift = table[corner]
        axes.plot(temp, shift, "-", lw=1, color=COLOURS[corner], label=f"{corner}, code {int(code[0])}")
    axes.legend(fontsize=7)
    return save(fig, out / "f_temp.png")


def supply_step(run, out):
    schedule = read_schedule(run, CALIBRATE_SCHEDULE)
    wave = read_waveform(run / "calibrate.txt", CALIBRATE_COLUMNS)
    edge = step_edges(schedule)[0]
    start, end = edge + STEP_WINDOW[0], edge + STEP_WINDOW[1]
    keep = (wave["time"] >= start) & (wave["time"] <= end)

    fig, axes = figure(f"Period after a 100 mV supply step ({run.name}, extracted core)", "time from the step (ns)",
                       "period deviation (%)")
    for name, color in (("rise", "#1c7ed6"), ("fall", "#e8590c")):
        clk = both_edges(wave)[name]
        before = clk[clk < edge]
        if before.size < 17:
            fail(f"fewer than 16 clk periods on the {name} edge before the first supply step")
        reference = (before[-1] - before[-17]) / 16
        inside = clk[(clk >= start) & (clk <= end)]
        deviation = 100 * (np.diff(inside) / reference - 1)
        axes.step((inside[1:] - edge) * 1e9, deviation, where="pre", color=color, lw=1, label=f"{name} edges")
    axes.legend(fontsize=7)
    axes.axhline(1, color="0.5", lw=0.6, ls=":")
    axes.axhline(-1, color="0.5", lw=0.6, ls=":")
    other = axes.twinx()
    other.plot((wave["time"][keep] - edge) * 1e9, wave["vdd"][keep], color="0.4", lw=0.8)
    other.set_ylabel("vdd (V), grey", fontsize=8)
    other.tick_params(labelsize=7)
    return save(fig, out / "supply_step.png")


def plots(records, run, out):
    records, run, out = Path(records), Path(run), Path(out)
    made = [frequency_against_code(records, out), frequency_against_vctrl(records, out),
            frequency_against_temperature(records, out), supply_step(run, out)]
    return "\n".join(str(path) for path in made)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def work():
        if len(argv) != 3:
            fail(USAGE)
        return plots(*argv)

    return guarded(work)


if __name__ == "__main__":
    sys.exit(main())
