from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from diocal.logic import reference_search
from diocal.measure import fail

STAGES = 7
GROUP_UNITS = np.array([36, 1, 2, 4, 8, 16, 32])
CODES = 64
VCAL = 0.9
VCTRL_RANGE = (0.3, 1.5)

REFERENCE_HZ = 32e6
WINDOW_CYCLES = 8

BOLTZMANN = 1.380649e-23
# period jitter counts flicker noise down to a 1 ms observation
JITTER_FLOOR_HZ = 1e3


# ring: every period charges each of the seven nodes to vring once, so
# f = I / (7 C(vring) vring), with vring(I) = a0 + a1 sqrt(I) + a2 I

@dataclass
class Ring:
    vring_terms: np.ndarray
    capacitance_terms: np.ndarray

    def vring(self, current):
        a0, a1, a2 = self.vring_terms
        return a0 + a1 * np.sqrt(current) + a2 * current

    def capacitance(self, vring):
        c0, c1, c2 = self.capacitance_terms
        return c0 + c1 * vring + c2 * vring ** 2

    def frequency(self, current):
        vring = self.vring(current)
        return current / (STAGES * self.capacitance(vring) * vring)

    def slope(self, current):
        step = 1e-3 * current
        return (self.frequency(current + step) - self.frequency(current - step)) / (2 * step)


def fit_ring(current, frequency, vring):
    current, frequency, vring = (np.asarray(x, dtype=float) for x in (current, frequency, vring))
    if not current.size == frequency.size == vring.size:
        fail("ring run: current, frequency and vring differ in length")
    if current.size < 5:
        fail(f"ring run: {current.size} current levels, at least 5 are needed")
    if np.any(current <= 0) or np.any(frequency <= 0) or np.any(vring <= 0):
        fail("ring run: a current, frequency or vring is not positive")
    if np.any(np.diff(current) <= 0) or np.any(np.diff(frequency) <= 0):
        fail("ring run: frequency does not rise with current")

    root = np.sqrt(current)
    vring_terms = np.linalg.lstsq(np.c_[np.ones_like(root), root, current], vring, rcond=None)[0]
    capacitance = current / (STAGES * frequency * vring)
    capacitance_terms = np.linalg.lstsq(np.c_[np.ones_like(vring), vring, vring ** 2], capacitance,
                                        rcond=None)[0]
    return Ring(vring_terms, capacitance_terms)


# dac: I(code, vring) = (I_base + sum of the groups that the code turns on) (1 + s (vring - v0))

@dataclass
class Dac:
    groups: np.ndarray
    vring_reference: float
    vring_slope: float

    def current(self, code, vring):
        code = np.asarray(code)
        bits = (code[..., None] >> np.arange(6)) & 1
        held = self.groups[0] + bits @ self.groups[1:]
        return held * (1 + self.vring_slope * (vring - self.vring_reference))


def code_matrix(codes):
    codes = np.asarray(codes)
    return np.c_[np.ones(codes.size), (codes[:, None] >> np.arange(6)) & 1]


def fit_dac(codes, vrings, currents):
    # currents[k, j]: code k with the load held at vrings[j]
    codes = np.asarray(codes)
    vrings = np.asarray(vrings, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (codes.size, vrings.size) or vrings.size < 2:
        fail(f"dac run: {currents.shape} currents for {codes.size} codes at {vrings.size} vring levels")
    matrix = code_matrix(codes)
    if np.linalg.matrix_rank(matrix) < 7:
        fail("dac run: the codes do not turn each group on and off")
    if np.any(currents <= 0):
        fail("dac run: a current is not positive")

    middle = vrings.size // 2
    groups = np.linalg.lstsq(matrix, currents[:, middle], rcond=None)[0]
    relative = currents / currents[:, [middle]] - 1
    offset = vrings - vrings[middle]
    slope = np.sum(relative * offset) / (codes.size * np.sum(offset ** 2))
    return Dac(groups, float(vrings[middle]), float(slope))


# fine path: the vctrl pair scales the mirror input, so every unit by the same ratio

@dataclass
class FinePath:
    vctrl: np.ndarray
    ratio: np.ndarray
    bandwidth_hz: float
    law: PchipInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        self.law = PchipInterpolator(self.vctrl, self.ratio)

    def scale(self, vctrl):
        low, high = self.vctrl[0], self.vctrl[-1]
        if np.any(np.asarray(vctrl) < low - 1e-9) or np.any(np.asarray(vctrl) > high + 1e-9):
            fail(f"vctrl {vctrl} lies outside the fine-path run, {low:g} to {high:g} V")
        return self.law(vctrl)


def fit_fine(vctrl, current, held, frequency, gain):
    vctrl, current, frequency, gain = (np.asarray(x, dtype=float) for x in (vctrl, current, frequency, gain))
    if vctrl.size < 5 or vctrl.size != current.size:
        fail("fine-path run: too few or unequal vctrl points")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(current) < 0):
        fail("fine-path run: the current does not rise with vctrl")
    if held <= 0:
        fail("fine-path run: the held current is not positive")
    return FinePath(vctrl, current / held, corner_frequency(frequency, gain))


def corner_frequency(frequency, gain):
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        fail("fine-path ac run: the frequency does not rise")
    if not gain[0] > 0:
        fail("fine-path ac run: no gain at the lowest frequency")
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if not below.size:
        fail("fine-path ac run: the gain never falls by 3 dB")
    k = below[0]
    return float(np.exp(np.interp(np.log(gain[0] / np.sqrt(2)), np.log(gain[[k, k - 1]]),
                                  np.log(frequency[[k, k - 1]]))))


# one supply and temperature: the dac feeds the ring at the vring that the ring sets

@dataclass
class Condition:
    vdd: float
    temp: float
    ring: Ring
    dac: Dac
    fine: FinePath

    def current(self, code, vctrl=VCAL):
        current = self.dac.current(code, self.dac.vring_reference)
        for _ in range(4):
            current = self.dac.current(code, self.ring.vring(current)) * self.fine.scale(vctrl)
        return current

    def frequency(self, code, vctrl=VCAL):
        return self.ring.frequency(self.current(code, vctrl))


def lagrange(x, points, values):
    # quadratic (or linear) through the block runs' supplies or temperatures
    points = np.asarray(points, dtype=float)
    total = 0.0
    for k, (point, value) in enumerate(zip(points, values)):
        others = np.delete(points, k)
        total = total + value * np.prod([(x - other) / (point - other) for other in others], axis=0)
    return total


@dataclass
class Model:
    corner: str
    vdd: float
    temp: float
    conditions: list

    def condition(self, vdd, temp):
        for condition in self.conditions:
            if np.isclose(condition.vdd, vdd) and np.isclose(condition.temp, temp):
                return condition
        fail(f"model {self.corner} has no block run at {vdd:g} V and {temp:g} C")

    def supplies(self):
        return sorted({c.vdd for c in self.conditions if np.isclose(c.temp, self.temp)})

    def temperatures(self):
        return sorted({c.temp for c in self.conditions if np.isclose(c.vdd, self.vdd)})

    def frequency(self, code, vctrl=VCAL, vdd=None, temp=None):
        # temperature at the corner's supply, times the supply's ratio at the corner's temperature
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        temperatures, supplies = self.temperatures(), self.supplies()
        if len(temperatures) < 2 or len(supplies) < 2:
            fail(f"model {self.corner} needs block runs at two temperatures and two supplies at least")
        check_range(temp, temperatures, "temperature")
        check_range(vdd, supplies, "supply")
        over_temp = lagrange(temp, temperatures,
                             [self.condition(self.vdd, t).frequency(code, vctrl) for t in temperatures])
        over_vdd = lagrange(vdd, supplies,
                            [self.condition(v, self.temp).frequency(code, vctrl) for v in supplies])
        return over_temp * over_vdd / self.condition(self.vdd, self.temp).frequency(code, vctrl)

    def current(self, code, vctrl=VCAL):
        return self.condition(self.vdd, self.temp).current(code, vctrl)


def check_range(value, points, what):
    if not min(points) - 1e-9 <= value <= max(points) + 1e-9:
        fail(f"{what} {value:g} lies outside the block runs, {min(points):g} to {max(points):g}")


# the start-up logic's search on the model's counts

def count(frequency):
    # a window at a random phase counts f T on average, so the model takes the nearest whole count
    return int(np.floor(frequency * WINDOW_CYCLES / REFERENCE_HZ + 0.5))


def calibrate(model, vdd=None, temp=None):
    return reference_search(lambda code: count(model.frequency(code, VCAL, vdd, temp)))


# stretch figures

def drift(model, code, temperatures):
    reference = model.frequency(code, VCAL, model.vdd, 27)
    shifts = [model.frequency(code, VCAL, model.vdd, t) / reference - 1 for t in temperatures]
    return 100 * max(shifts, key=abs)


def current_jitter(f0, slope, frequency, density):
    # current noise as frequency noise, averaged over one period:
    # var(T) = integral of S_I (df/dI)^2 sinc^2(f / f0) df / f0^4
    frequency, density = np.asarray(frequency), np.asarray(density)
    keep = frequency >= JITTER_FLOOR_HZ
    if keep.sum() < 3:
        fail("current noise: too few points above the jitter floor")
    weight = np.sinc(frequency[keep] / f0) ** 2
    variance = np.trapezoid(density[keep] ** 2 * slope ** 2 * weight, frequency[keep]) / f0 ** 4
    return np.sqrt(variance)


def stage_jitter(f0, current, equilibrium_density):
    # the ring's dc equilibrium holds each stage at its switching point on I / 7. Each node takes
    # its charge C V_RING from the mean ring current I over 1 / (7 f0), two stage delays, and the
    # white noise is scaled up linearly to that current, which no device's gm outgrows. The charge
    # noise over that time, over the current, is one edge's time error. A shorter, stronger charge
    # gives less, so this choice keeps the larger figure. A period holds 14 independent edges.
    charging_time = 1 / (STAGES * f0)
    switching = equilibrium_density * current / (current / STAGES)
    per_edge = np.sqrt(switching / 2 * charging_time) / current
    return np.sqrt(2 * STAGES) * per_edge


# parameters, as the model bench writes them

def to_json(model):
    return {"corner": model.corner, "vdd": model.vdd, "temp": model.temp, "conditions": [
        {"vdd": c.vdd, "temp": c.temp,
         "vring_terms": [float(x) for x in c.ring.vring_terms],
         "capacitance_terms": [float(x) for x in c.ring.capacitance_terms],
         "groups": [float(x) for x in c.dac.groups],
         "vring_reference": c.dac.vring_reference, "vring_slope": c.dac.vring_slope,
         "vctrl": [float(x) for x in c.fine.vctrl], "ratio": [float(x) for x in c.fine.ratio],
         "bandwidth_hz": c.fine.bandwidth_hz}
        for c in model.conditions]}


def from_json(data, source="model parameters"):
    try:
        conditions = [Condition(
            float(c["vdd"]), float(c["temp"]),
            Ring(np.array(c["vring_terms"], dtype=float), np.array(c["capacitance_terms"], dtype=float)),
            Dac(np.array(c["groups"], dtype=float), float(c["vring_reference"]), float(c["vring_slope"])),
            FinePath(np.array(c["vctrl"], dtype=float), np.array(c["ratio"], dtype=float),
                     float(c["bandwidth_hz"])))
            for c in data["conditions"]]
        model = Model(str(data["corner"]), float(data["vdd"]), float(data["temp"]), conditions)
    except (KeyError, TypeError, ValueError) as error:
        fail(f"{source}: {type(error).__name__} {error}")
    for condition in conditions:
        if condition.ring.vring_terms.size != 3 or condition.ring.capacitance_terms.size != 3 \
                or condition.dac.groups.size != 7:
            fail(f"{source}: a condition at {condition.vdd:g} V and {condition.temp:g} C is incomplete")
    return model
