import json
import os
import sys
from pathlib import Path

import numpy as np

from diocal import blocks
from diocal.measure import fail, guarded, report
from diocal.model import (CODES, VCAL, VCTRL_RANGE, Condition, Model, calibrate, current_jitter, drift,
                          fit_dac, fit_fine, fit_ring, stage_jitter, to_json)

USAGE = "usage: python3 -m diocal.model_bench (in a command bench, with SIGNOFF_DIR, _HEADER and _NETLIST set)"

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 27.0, 125.0)
VRING_LEVELS = (0.7, 1.0, 1.3)
RING_LEVELS = 7
RING_SPAN = 0.1
T_LEVEL = 150e-9
T_READ = 50e-9
T_CHECK = 400e-9
T_CHECK_READ = 150e-9
# the white plateau of a ring node's noise current, above the ring's own poles
STAGE_BAND_HZ = (5e9, 5e10)
POLY_RESISTORS = ("xbias.xrref", "xbias.xrv", "xbias.xrr")
DRIFT_TEMPERATURES = np.arange(-40.0, 125.1, 5.0)


def block_conditions(vdd, temp):
    over_temp = [(vdd, t) for t in sorted(set(TEMPERATURES) | {temp})]
    over_vdd = [(v, temp) for v in sorted(set(SUPPLIES) | {vdd}) if not np.isclose(v, vdd)]
    return over_temp + over_vdd


def run_condition(folder, header, netlist, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    blocks.run_deck(folder, "dac", blocks.dac_deck(header, netlist, vdd, temp, VRING_LEVELS))
    runs = blocks.read_dac(folder)
    codes = sorted(runs["currents"])
    currents = np.array([runs["currents"][code][1] for code in codes])
    dac = fit_dac(codes, VRING_LEVELS, currents)
    fine = fit_fine(*runs["fine"], runs["held"], *runs["ac"])

    # ring levels cover code 0 at the lowest vctrl to code 63 at the highest, with margin
    low = dac.current(0, VRING_LEVELS[1]) * fine.scale(VCTRL_RANGE[0]) * (1 - RING_SPAN)
    high = dac.current(CODES - 1, VRING_LEVELS[1]) * fine.scale(VCTRL_RANGE[1]) * (1 + RING_SPAN)
    levels = np.geomspace(low, high, RING_LEVELS)
    blocks.run_deck(folder, "ring", blocks.ring_deck(header, netlist, vdd, temp, levels, T_LEVEL,
                                                     runs["vbc"], VRING_LEVELS[1]))
    current, frequency, vring, settle = blocks.read_ring(folder, RING_LEVELS, T_LEVEL, T_READ)
    ring = fit_ring(current, frequency, vring)
    residual = np.max(np.abs(ring.frequency(current) / frequency - 1))
    condition = Condition(vdd, temp, ring, dac, fine)
    return condition, {"vbc": runs["vbc"], "settle": float(np.max(np.abs(settle))),
                       "residual": float(residual)}


def poly_noise(parts):
    # every poly resistor of the bias must show thermal noise at the output
    noisy = 0
    for name in POLY_RESISTORS:
        keys = [key for key in parts if key.startswith(f"onoise_total_r.{name}.") and key.endswith("_thermal")]
        if not keys:
            fail(f"the noise run lists no thermal noise of {name}")
        if not sum(parts[key] for key in keys) > 0:
            fail(f"{name} makes no thermal noise in the noise run")
        noisy += 1
    return noisy


def bench(environ):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        if not environ.get(name):
            fail(f"{name} is not set; {USAGE}")
    folder = Path(environ["SIGNOFF_DIR"])
    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])

    # block runs at the corner and at the ends of the supply and temperature ranges
    conditions, quality = [], []
    for run_vdd, run_temp in block_conditions(vdd, temp):
        condition, checks = run_condition(folder / f"blocks_{run_vdd:g}V_{run_temp:g}C", header, netlist,
                                          run_vdd, run_temp)
        conditions.append(condition)
        quality.append(checks)
    model = Model(environ["SIGNOFF_CORNER"], vdd, temp, conditions)
    (folder / "model.json").write_text(json.dumps(to_json(model), indent=1) + "\n")

    # the code that the logic's search finds on the model's counts, and the transistors there
    code = calibrate(model)
    f_model = model.frequency(code)
    blocks.run_deck(folder, "check", blocks.check_deck(header, netlist, vdd, temp, code, T_CHECK))
    f_transistors, check_settle = blocks.read_check(folder, T_CHECK - T_CHECK_READ, T_CHECK)

    # jitter estimate: ring current noise and the stages' own noise
    here = model.condition(vdd, temp)
    current = here.current(code)
    vring = float(here.ring.vring(current))
    blocks.run_deck(folder, "noise", blocks.noise_deck(header, netlist, vdd, temp, vring, code))
    noise_frequency, density, parts = blocks.read_noise(folder)
    from_current = current_jitter(f_model, here.ring.slope(current), noise_frequency, density)
    blocks.run_deck(folder, "stage", blocks.stage_noise_deck(header, netlist, vdd, temp, current,
                                                             quality[0]["vbc"]))
    stage_frequency, stage_density = blocks.read_stage_noise(folder)
    band = (stage_frequency >= STAGE_BAND_HZ[0]) & (stage_frequency <= STAGE_BAND_HZ[1])
    from_stages = stage_jitter(f_model, current, float(np.median(stage_density[band])))

    # drift after a calibration at 27 C
    code_27 = calibrate(model, vdd, 27.0)
    supplies = model.supplies()
    f_low, f_high = (model.frequency(code, VCAL, v) for v in (supplies[0], supplies[-1]))

    return {
        "agree_pct": 100 * abs(f_model / f_transistors - 1),
        "code": code,
        "f_model_mhz": f_model / 1e6,
        "f_transistors_mhz": f_transistors / 1e6,
        "jitter_ps": 1e12 * np.hypot(from_current, from_stages),
        "jitter_current_ps": 1e12 * from_current,
        "jitter_stages_ps": 1e12 * from_stages,
        "poly_resistors_noisy": poly_noise(parts),
        "drift_pct": abs(drift(model, code_27, DRIFT_TEMPERATURES)),
        "drift_code": code_27,
        "tune_up_pct": 100 * (model.frequency(code, VCTRL_RANGE[1]) / f_model - 1),
        "tune_down_pct": 100 * (1 - model.frequency(code, VCTRL_RANGE[0]) / f_model),
        "f_min_mhz": model.frequency(0) / 1e6,
        "f_max_mhz": model.frequency(CODES - 1) / 1e6,
        "kvco_mhz_per_v": kvco(model, code, VCAL) / 1e6,
        "fine_bandwidth_mhz": here.fine.bandwidth_hz / 1e6,
        "push_pct_per_v": 100 * (f_high - f_low) / f_model / (supplies[-1] - supplies[0]),
        "ring_settle_pct": 100 * max(q["settle"] for q in quality),
        "ring_fit_pct": 100 * max(q["residual"] for q in quality),
        "check_settle_pct": 100 * abs(check_settle),
    }


def kvco(model, code, vctrl, step=0.01):
    return (model.frequency(code, vctrl + step) - model.frequency(code, vctrl - step)) / (2 * step)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ

    def work():
        if argv:
            fail(USAGE)
        return report(bench(environ))

    return guarded(work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
