import os
import re
import subprocess
from pathlib import Path

import numpy as np

from diocal.measure import (all_periods, clk_edges, fail, find_column, frequency, parse_rows,
                            split_header, time_mean)

ROOT = Path(__file__).resolve().parent.parent
CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# dac group sizes in units, base first
UNITS = np.array([36, 1, 2, 4, 8, 16, 32])
CODES_FITTED = [0, 1, 2, 4, 8, 16, 32, 63, 31, 33]
VCAL = 0.9


# decks

def condition_header(header, vdd, temp):
    # the corner's header with its supply and temperature replaced, so that a block can run
    # at the ends of the ranges with the corner's process, resistors and capacitors
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] or line.lower().startswith((".param vdd=", ".param vdig=")):
            continue
        lines.append(line)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", f".param vdig={vdd:g}"]
    return "\n".join(lines) + "\n"


def group_cascodes(load):
    # the core's own group cascodes from its schematic, drains on the load
    cascodes = []
    for line in (ROOT / "netlist" / "core.sp").read_text().splitlines():
        if re.match(r"xc[0-6]\s", line):
            name, drain, rest = line.split(None, 2)
            if drain != "vring":
                fail(f"netlist/core.sp: {name} has its drain on {drain}, not vring")
            cascodes.append(f"{name} {load} {rest}")
    if len(cascodes) != 7:
        fail(f"netlist/core.sp holds {len(cascodes)} group cascodes, 7 are expected")
    return "\n".join(cascodes)


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(6)]


BIAS_BENCH = """\
* supply
vdd vdd 0 {vdd}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm
vcal vcals 0 {vcal}
rcal vcals vcal 10k
vctrl vctrls 0 {vcal} ac 1
rctrl vctrls vctrl 10k

* hold and code on vdd levels, through 1 kohm
vhold holds 0 {vdd}
rhold holds hold 1k
{codes}

xbias vdd 0 irefp vcal vctrl hold vbp vbc vbd bias
xdac vdd 0 vbp vbc vbd c0 c1 c2 c3 c4 c5 x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 dac
xdecap vdd vbp vbc vbd decap

* load: the group cascodes into vring, through an ammeter
{cascodes}
vload load 0 {vring}
"""


def bias_bench(vdd, vring, code=32):
    codes = "\n".join(f"vc{bit} c{bit}s 0 {level:g}\nrc{bit} c{bit}s c{bit} 1k"
                      for bit, level in enumerate(code_levels(code, vdd)))
    return BIAS_BENCH.format(vdd=vdd, vcal=VCAL, vring=vring, codes=codes, cascodes=group_cascodes("load"))


def dac_deck(header, netlist, vdd, temp, vrings):
    # each fitted code at three vring levels, then the fine path over vctrl at code 32
    lines = ["diocal model block run: bias and dac into the group cascodes",
             condition_header(header, vdd, temp), f".include {netlist}",
             bias_bench(vdd, vrings[1]), ".save i(vload) v(vbc)",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES_FITTED:
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"alter vc{bit} dc = {level:g}")
        lines += [f"dc vload {vrings[0]:g} {vrings[2]:g} {(vrings[2] - vrings[0]) / 2:g}",
                  "let current = i(vload)",
                  f"wrdata dac_{code}.txt current v(vbc)"]
    for bit, level in enumerate(code_levels(32, vdd)):
        lines.append(f"alter vc{bit} dc = {level:g}")
    lines += [f"alter vload dc = {vrings[1]:g}",
              "alter vhold dc = 0",
              "dc vctrl 0.3 1.5 0.025", "let current = i(vload)", "wrdata fine.txt current",
              "ac dec 10 1e4 1e10", "let gain = mag(i(vload))", "wrdata fine_ac.txt gain",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISE_BENCH = """\
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vctrl dec 10 1e3 1e10 1
setplot noise1
wrdata current_noise.txt onoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc
.end
"""


def noise_deck(header, netlist, vdd, temp, vring, code):
    # the ring current's noise, read through a noiseless 1 ohm transresistance
    return "\n".join([
        "diocal model block run: noise of the ring current",
        condition_header(header, vdd, temp), f".include {netlist}",
        bias_bench(vdd, vring, code),
        "hsense sense 0 vload 1",
        "rsense sense 0 1g noisy=0",
        NOISE_BENCH])


RING_LOAD = """\
* supply
vdd vdd 0 {vdd}

* ring current from bench sources with 10 Mohm, split over the groups as at code 63
{feeds}

* group cascode gates at the dac run's vbc, through 10 kohm
vbc vbcs 0 {vbc}
rbc vbcs vbc 10k
rg1 vbc g1 1k
rg2 vbc g2 1k
rg3 vbc g3 1k
rg4 vbc g4 1k
rg5 vbc g5 1k
rg6 vbc g6 1k

xcore vdd 0 vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb core
xrest vdd 0 pha phb clk restorer

* loads: kit clock buffer and 20 fF on clk
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
"""


RING_START = """\
* ring kick and vring near its first level
.ic v(xcore.n3)=0 v(xcore.vring)={vring}
"""


STAGE_NOISE = """\
* probe current into one ring node, for its impedance
iprobe 0 pha dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
print v(pha) v(phb) v(xcore.vring) > equilibrium.txt
ac dec 10 1e9 1e11
let impedance = mag(v(pha))
wrdata stage_ac.txt impedance
noise v(pha) iprobe dec 10 1e9 1e11 1
setplot noise1
wrdata stage_noise.txt onoise_spectrum
.endc
.end
"""


def stage_noise_deck(header, netlist, vdd, temp, current, vbc):
    # the ring at its dc equilibrium, every stage at its switching point
    feeds = []
    for group, units in enumerate(UNITS):
        feeds.append(f"ifeed{group} vdd x{group} dc {current * units / UNITS.sum():.6g}")
        feeds.append(f"rfeed{group} vdd x{group} 10meg")
    return "\n".join([
        "diocal model block run: noise of the ring stages at their switching point",
        condition_header(header, vdd, temp), f".include {netlist}", f".include {CELLS}",
        RING_LOAD.format(feeds="\n".join(feeds), vbc=vbc, vdd=vdd), STAGE_NOISE])


def read_stage_noise(folder):
    impedance = read_table(Path(folder) / "stage_ac.txt", ["frequency", "impedance"])
    noise = read_table(Path(folder) / "stage_noise.txt", ["frequency", "onoise_spectrum"])
    if not np.allclose(impedance["frequency"], noise["frequency"]):
        fail("stage noise: the ac and noise runs have different frequencies")
    return noise["frequency"], (noise["onoise_spectrum"] / impedance["impedance"]) ** 2


def staircase(levels, t_level):
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        points += [(k * t_level, levels[k - 1]), (k * t_level + 1e-9, level)]
    return " ".join(f"{t:.6g} {i:.6g}" for t, i in points)


def ring_deck(header, netlist, vdd, temp, currents, t_level, vbc, vring):
    feeds = []
    for group, units in enumerate(UNITS):
        share = units / UNITS.sum()
        feeds.append(f"ifeed{group} vdd f{group} pwl({staircase(np.asarray(currents) * share, t_level)})")
        feeds.append(f"rfeed{group} vdd f{group} 10meg")
        feeds.append(f"vsense{group} f{group} x{group} 0")
    bench = RING_LOAD.format(vdd=vdd, feeds="\n".join(feeds), vbc=vbc) + RING_START.format(vring=vring)
    t_end = t_level * len(currents)
    sense = " + ".join(f"i(vsense{group})" for group in range(len(UNITS)))
    return "\n".join([
        "diocal model block run: core and restorer on a staircase of ring currents",
        condition_header(header, vdd, temp), f".include {netlist}", f".include {CELLS}", bench,
        ".save v(clk) v(xcore.vring) " + " ".join(f"i(vsense{group})" for group in range(len(UNITS))),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {t_end:.6g} 0 25p",
        "let clk = v(clk)", "let vring = v(xcore.vring)", f"let current = {sense}",
        "wrdata ring.txt clk vring current", ".endc", ".end"]) + "\n"


CHECK_BENCH = """\
* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm
vcal vcals 0 {vcal}
rcal vcals vcal 10k
vctrl vctrls 0 {vcal}
rctrl vctrls vctrl 10k

* hold high and the code, through 1 kohm
vhold holds 0 {vdd}
rhold holds hold 1k
{codes}

xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, the logic's buffer input on clk_logic
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

* ring kick
.ic v(xdut.xcore.n3)=0

.save v(clk)
.control
set wr_singlescale
set wr_vecnames
tran 10p {t_end:.6g} 0 25p
let clk = v(clk)
wrdata check.txt clk
.endc
.end
"""


def top_level():
    # the top level's wiring; its blocks come from the sign-off netlist
    lines = (ROOT / "netlist" / "diocal.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def check_deck(header, netlist, vdd, temp, code, t_end):
    codes = []
    for bit, level in enumerate(code_levels(code, vdd)):
        codes += [f"vcode{bit} code{bit}s 0 {level:g}", f"rcode{bit} code{bit}s code{bit} 1k"]
    return "\n".join([
        "diocal model check: the whole circuit at the model's code, hold high",
        condition_header(header, vdd, temp), f".include {netlist}", f".include {CELLS}", top_level(),
        CHECK_BENCH.format(vdd=vdd, vcal=VCAL, codes="\n".join(codes), t_end=t_end)])


def read_check(folder, t_start, t_end):
    wave = read_table(Path(folder) / "check.txt", ["time", "clk"])
    if wave["time"][-1] < t_end * (1 - 1e-6):
        fail(f"check.txt ends at {wave['time'][-1]:.6g} s, before {t_end:.6g} s")
    inside = all_periods(clk_edges(wave), t_start, t_end, 16, "the whole-circuit run")
    middle = inside[inside.size // 2]
    halves = frequency(inside[inside <= middle]), frequency(inside[inside >= middle])
    return frequency(inside), halves[1] / halves[0] - 1


# runs

def run_deck(folder, name, text):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    words = log.read_text()
    if status != 0 or re.search(r"^\s*error|fatal|singular matrix|timestep too small", words,
                                 re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed on {deck} (status {status}), see {log}")
    if re.search(r"transient op|gmin stepping failed.*\n.*source stepping failed", words, re.IGNORECASE):
        fail(f"{deck}: the operating point was not found, see {log}")
    return log


def read_table(path, names):
    # a wrdata table whose first column is the sweep, the time or the frequency
    path = Path(path)
    if not path.is_file():
        fail(f"{path} not found")
    data = path.read_bytes()
    if not data.endswith(b"\n"):
        fail(f"{path} is truncated, its last row has no line end")
    number, header, body = split_header(data, path)
    values = parse_rows(body, len(header), path, number)
    return {name: values[:, find_column(header, name, path)] for name in names}


def read_dac(folder):
    currents, vbc = {}, []
    for code in CODES_FITTED:
        wave = read_table(Path(folder) / f"dac_{code}.txt", ["v-sweep", "current", "v(vbc)"])
        if wave["current"].size != 3:
            fail(f"dac_{code}.txt holds {wave['current'].size} points, 3 are expected")
        currents[code] = (wave["v-sweep"], wave["current"])
        vbc.append(wave["v(vbc)"][1])
    fine = read_table(Path(folder) / "fine.txt", ["v-sweep", "current"])
    ac = read_table(Path(folder) / "fine_ac.txt", ["frequency", "gain"])
    return {"currents": currents, "vbc": float(np.mean(vbc)), "held": float(currents[32][1][1]),
            "fine": (fine["v-sweep"], fine["current"]), "ac": (ac["frequency"], ac["gain"])}


def read_ring(folder, count, t_level, t_read):
    wave = read_table(Path(folder) / "ring.txt", ["time", "clk", "vring", "current"])
    edges = clk_edges(wave)
    points = []
    for k in range(count):
        end = (k + 1) * t_level
        start = end - t_read
        inside = all_periods(edges, start, end, 8, f"ring level {k}")
        middle = inside[inside.size // 2]
        halves = frequency(inside[inside <= middle]), frequency(inside[inside >= middle])
        points.append((time_mean(wave["time"], wave["current"], start, end), frequency(inside),
                       time_mean(wave["time"], wave["vring"], start, end), halves[1] / halves[0] - 1))
    return np.array(points).T


def read_noise(folder):
    spectrum = read_table(Path(folder) / "current_noise.txt", ["frequency", "onoise_spectrum"])
    parts = {}
    for line in (Path(folder) / "noise_parts.txt").read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            parts[match.group(1).lower()] = float(match.group(2))
    if "onoise_total" not in parts:
        fail("noise_parts.txt has no onoise_total")
    return spectrum["frequency"], spectrum["onoise_spectrum"], parts

