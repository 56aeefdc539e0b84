import json

import numpy as np
import pytest

from diocal import blocks, records
from diocal.measure import MeasureError
from diocal.model import (CODES, STAGES, VCAL, Condition, Dac, FinePath, Model, Ring, calibrate, corner_frequency,
                          count, current_jitter, drift, fit_dac, fit_fine, fit_ring, from_json, lagrange,
                          stage_jitter, to_json)


# a known circuit law: vring = 0.35 + 25 sqrt(I) + 80 I, C = 100 fF + 20 fF/V vring + 5 fF/V2 vring2

VRING_TERMS = np.array([0.35, 25.0, 80.0])
CAPACITANCE_TERMS = np.array([100e-15, 20e-15, 5e-15])
GROUPS = np.array([288e-6, 8e-6, 16e-6, 32e-6, 64e-6, 128e-6, 256e-6])


def known_ring():
    return Ring(VRING_TERMS, CAPACITANCE_TERMS)


def ring_points(levels=7):
    current = np.geomspace(250e-6, 900e-6, levels)
    ring = known_ring()
    return current, ring.frequency(current), ring.vring(current)


def known_condition(vdd=1.8, temp=27.0, scale=1.0):
    fine = FinePath(np.linspace(0.3, 1.5, 25), np.linspace(0.92, 1.08, 25), 8e6)
    return Condition(vdd, temp, known_ring(), Dac(GROUPS * scale, 1.0, 0.01), fine)


def test_ring_fit_recovers_the_law():
    ring = fit_ring(*ring_points())
    assert np.allclose(ring.vring_terms, VRING_TERMS, rtol=1e-6)
    assert np.allclose(ring.capacitance_terms, CAPACITANCE_TERMS, rtol=1e-6)
    current = np.linspace(260e-6, 880e-6, 50)
    assert np.allclose(ring.frequency(current), known_ring().frequency(current), rtol=1e-9)


def test_ring_frequency_follows_charge_per_period():
    # at 1 V and 130 fF, 7 nodes charged once a period: f = I / (7 C V)
    ring = Ring(np.array([1.0, 0.0, 0.0]), np.array([130e-15, 0.0, 0.0]))
    assert ring.frequency(455e-6) == pytest.approx(455e-6 / (STAGES * 130e-15), rel=1e-12)


@pytest.mark.parametrize("bad", ["short", "falling", "negative", "unequal"])
def test_ring_fit_refuses_a_bad_run(bad):
    current, frequency, vring = ring_points()
    if bad == "short":
        current, frequency, vring = current[:4], frequency[:4], vring[:4]
    elif bad == "falling":
        frequency = frequency[::-1]
    elif bad == "negative":
        vring = -vring
    else:
        vring = vring[:-1]
    with pytest.raises(MeasureError):
        fit_ring(current, frequency, vring)


def test_dac_fit_recovers_groups_and_slope():
    codes = [0, 1, 2, 4, 8, 16, 32, 63, 31, 33]
    vrings = [0.7, 1.0, 1.3]
    truth = Dac(GROUPS, 1.0, -0.004)
    currents = np.array([[truth.current(code, v) for v in vrings] for code in codes])
    dac = fit_dac(codes, vrings, currents)
    assert np.allclose(dac.groups, GROUPS, rtol=1e-9)
    assert dac.vring_slope == pytest.approx(-0.004, rel=1e-6)
    assert dac.current(45, 1.0) == pytest.approx(GROUPS[0] + GROUPS[1] + GROUPS[3] + GROUPS[4] + GROUPS[6])


def test_dac_fit_needs_every_group_switched():
    codes = [0, 1, 2, 4, 8, 16, 63]
    currents = np.ones((7, 3)) * 1e-4
    with pytest.raises(MeasureError, match="each group"):
        fit_dac([0, 1, 3, 5, 7, 9, 11], [0.7, 1.0, 1.3], currents)
    with pytest.raises(MeasureError):
        fit_dac(codes, [0.7, 1.0, 1.3], currents[:, :2])


def test_corner_frequency_of_one_pole():
    frequency = np.geomspace(1e4, 1e10, 121)
    gain = 1e-4 / np.sqrt(1 + (frequency / 7.5e6) ** 2)
    assert corner_frequency(frequency, gain) == pytest.approx(7.5e6, rel=0.01)
    with pytest.raises(MeasureError, match="3 dB"):
        corner_frequency(frequency, np.full_like(frequency, 1e-4))


def test_fine_path_scales_and_refuses_outside_its_run():
    vctrl = np.linspace(0.3, 1.5, 49)
    fine = fit_fine(vctrl, 500e-6 * (1 + 0.1 * (vctrl - VCAL)), 500e-6, [1e4, 1e6, 1e8], [1.0, 1.0, 0.1])
    assert fine.scale(VCAL) == pytest.approx(1.0, abs=1e-9)
    assert fine.scale(1.5) == pytest.approx(1.06)
    with pytest.raises(MeasureError, match="outside"):
        fine.scale(1.6)
    with pytest.raises(MeasureError, match="rise"):
        fit_fine(vctrl, 500e-6 * (1 - 0.1 * (vctrl - VCAL)), 500e-6, [1e4, 1e6, 1e8], [1.0, 1.0, 0.1])


def test_condition_settles_vring_and_current():
    condition = known_condition()
    current = condition.current(20)
    assert current == pytest.approx(condition.dac.current(20, condition.ring.vring(current)), rel=1e-9)
    assert condition.frequency(21) > condition.frequency(20)


def test_lagrange_is_exact_on_a_quadratic():
    points = [-40.0, 27.0, 125.0]
    law = lambda t: 3 + 0.01 * t - 2e-5 * t ** 2
    assert lagrange(80.0, points, [law(t) for t in points]) == pytest.approx(law(80.0))


def three_temperature_model(shift):
    # frequency scales by 1 + shift (T - 27) through the dac, supply by 0.5 %/V
    conditions = [known_condition(1.8, t, 1 + shift * (t - 27)) for t in (-40.0, 27.0, 125.0)]
    conditions += [known_condition(v, 27.0, 1 + 0.005 * (v - 1.8)) for v in (1.62, 1.98)]
    return Model("tt", 1.8, 27.0, conditions)


def test_model_supply_and_temperature_come_from_their_runs():
    model = three_temperature_model(1e-4)
    assert model.frequency(30, vdd=1.8, temp=27.0) == pytest.approx(model.condition(1.8, 27.0).frequency(30))
    assert model.frequency(30, temp=125.0) == pytest.approx(model.condition(1.8, 125.0).frequency(30))
    assert model.frequency(30, vdd=1.98) == pytest.approx(model.condition(1.98, 27.0).frequency(30))
    with pytest.raises(MeasureError, match="outside"):
        model.frequency(30, temp=150.0)


def test_drift_keeps_its_sign_and_the_largest_shift():
    rising, falling = three_temperature_model(2e-4), three_temperature_model(-2e-4)
    temperatures = np.arange(-40.0, 125.1, 5.0)
    up, down = drift(rising, 30, temperatures), drift(falling, 30, temperatures)
    assert up > 0 > down
    assert abs(up) > 1


def test_calibration_picks_the_code_nearest_512_mhz():
    model = three_temperature_model(0.0)
    frequency = np.array([model.frequency(code) for code in range(CODES)])
    code = calibrate(model)
    counts = np.floor(frequency * 8 / 32e6 + 0.5)
    assert abs(counts[code] - 128) == np.min(np.abs(counts - 128))


def test_count_is_the_nearest_whole_count_of_eight_reference_cycles():
    assert count(512e6) == 128
    assert count(511.9e6) == 128
    assert count(509.9e6) == 127
    assert count(514.1e6) == 129


def test_current_jitter_of_white_noise():
    # flat density D carried by df/dI: var(T) = D^2 (df/dI)^2 (f0 / 2) / f0^4 for a floor far below f0
    frequency = np.geomspace(1e3, 1e13, 4001)
    f0, slope, density = 500e6, 1e12, 1e-11
    expected = np.sqrt(density ** 2 * slope ** 2 * f0 / 2) / f0 ** 2
    assert current_jitter(f0, slope, frequency, np.full_like(frequency, density)) == pytest.approx(expected, rel=0.02)
    assert current_jitter(f0, 2 * slope, frequency, np.full_like(frequency, density)) == pytest.approx(
        2 * expected, rel=0.02)


def test_stage_jitter_of_a_known_density():
    # 7 times the equilibrium density over 1 / (7 f0) on the ring current, 14 edges a period
    f0, current, density = 500e6, 500e-6, 4e-23
    per_edge = np.sqrt(7 * density / 2 / (7 * f0)) / current
    assert stage_jitter(f0, current, density) == pytest.approx(np.sqrt(14) * per_edge, rel=1e-12)
    assert stage_jitter(f0, current, 4 * density) == pytest.approx(2 * stage_jitter(f0, current, density))


def test_parameters_survive_json(tmp_path):
    model = three_temperature_model(1e-4)
    again = from_json(json.loads(json.dumps(to_json(model))))
    assert again.frequency(40, 1.2, 1.7, 60.0) == pytest.approx(model.frequency(40, 1.2, 1.7, 60.0), rel=1e-12)


def test_garbled_parameters_fail():
    data = to_json(three_temperature_model(0.0))
    del data["conditions"][0]["groups"]
    with pytest.raises(MeasureError, match="groups"):
        from_json(data)
    data = to_json(three_temperature_model(0.0))
    data["conditions"][1]["vring_terms"] = [1.0]
    with pytest.raises(MeasureError, match="incomplete"):
        from_json(data)


# block runs as ngspice writes them

def write_dac_run(folder, damage=None):
    vrings = [0.7, 1.0, 1.3]
    dac = Dac(GROUPS, 1.0, -0.004)
    for code in blocks.CODES_FITTED:
        rows = "".join(f" {v:.8e} {dac.current(code, v):.8e} 6.1e-01 \n" for v in vrings)
        (folder / f"dac_{code}.txt").write_text(" v-sweep current v(vbc) \n" + rows)
    vctrl = np.arange(0.3, 1.5001, 0.025)
    rows = "".join(f" {v:.8e} {5.3e-4 * (1 + 0.08 * (v - 0.9)):.8e} \n" for v in vctrl)
    (folder / "fine.txt").write_text(" v-sweep current \n" + rows)
    frequency = np.geomspace(1e4, 1e10, 61)
    rows = "".join(f" {f:.8e} {1e-4 / np.sqrt(1 + (f / 8e6) ** 2):.8e} \n" for f in frequency)
    (folder / "fine_ac.txt").write_text(" frequency gain \n" + rows)
    if damage == "missing":
        (folder / "dac_16.txt").unlink()
    elif damage == "garbled":
        text = (folder / "dac_16.txt").read_text().replace("6.1e-01", "6.1e-0x", 1)
        (folder / "dac_16.txt").write_text(text)
    elif damage == "truncated":
        text = (folder / "fine.txt").read_text()
        (folder / "fine.txt").write_text(text[:-5])


def test_dac_run_reads_back(tmp_path):
    write_dac_run(tmp_path)
    runs = blocks.read_dac(tmp_path)
    codes = sorted(runs["currents"])
    dac = fit_dac(codes, [0.7, 1.0, 1.3], np.array([runs["currents"][code][1] for code in codes]))
    assert np.allclose(dac.groups, GROUPS, rtol=1e-6)
    assert runs["vbc"] == pytest.approx(0.61)


@pytest.mark.parametrize("damage, message", [("missing", "dac_16.txt not found"),
                                             ("garbled", "not a number"), ("truncated", "truncated")])
def test_a_missing_or_garbled_block_run_fails(tmp_path, damage, message):
    write_dac_run(tmp_path, damage)
    with pytest.raises(MeasureError, match=message):
        blocks.read_dac(tmp_path)


def test_records_need_every_corner(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(to_json(three_temperature_model(0.0))))
    with pytest.raises(MeasureError, match="no model for ss_cold, ff_hot"):
        records.load([path])
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(MeasureError, match="bad.json"):
        records.load([tmp_path / "bad.json"])


def test_condition_header_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.param vdig=1.8\n")
    text = blocks.condition_header(header, 1.62, -40)
    assert ".temp 27" not in text and ".param vdd=1.8" not in text
    assert text.rstrip().splitlines()[-3:] == [".temp -40", ".param vdd=1.62", ".param vdig=1.62"]
    assert ".include models.spice" in text


def test_records_from_three_corners(tmp_path):
    paths = []
    for corner in records.CORNERS:
        model = three_temperature_model(1e-4)
        model.corner = corner
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps(to_json(model)))
        paths.append(path)
    out = tmp_path / "records"
    summary = records.records(out, paths)
    assert len(summary.splitlines()) == 3

    lines = (out / "f_code.csv").read_text().splitlines()
    assert lines[0] == records.STAMP
    assert lines[1] == "corner,code,f_mhz"
    assert len(lines) == 2 + 3 * CODES
    first = [float(line.split(",")[2]) for line in lines[2:2 + CODES]]
    assert np.all(np.diff(first) > 0)

    steps = [float(line.split(",")[2]) for line in (out / "linearity.csv").read_text().splitlines()[3:2 + CODES]]
    assert np.mean(steps) == pytest.approx(1.0, rel=1e-6)
    rows = [line.split(",") for line in (out / "f_temp.csv").read_text().splitlines()[2:]]
    shift = {(row[0], float(row[2])): float(row[4]) for row in rows}
    # the dac current rises by 1e-4 a kelvin, so the shift crosses zero at 27 C
    assert -0.1 < shift["tt", 25.0] < 0 < shift["tt", 30.0] < 0.1
    assert shift["tt", 125.0] > 0 > shift["tt", -40.0]
