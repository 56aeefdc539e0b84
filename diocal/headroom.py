import os
import re
import sys
from pathlib import Path

import numpy as np

from diocal.measure import fail, guarded, parse_rows, report, split_header

USAGE = "usage: python3 -m diocal.headroom [--dir DIR] | table RUN..."

PROBE = re.compile(r"@m\.xdut\.(.+)\.msky130_fd_pr__[np]fet_01v8\[(vds|vdsat|id)\]")

# table rows: a label and the devices whose smallest margin it shows
ROWS = [
    ("unit sources", [f"xp{k}" for k in range(7)]),
    ("on-group cascodes", [f"xc{k}" for k in range(7)]),
    ("dumps of off groups", [f"xd{k}" for k in range(1, 7)]),
    ("mirror input", ["xpin"]),
    ("mirror input cascode", ["xpinc"]),
    ("input sink", ["xnin_b"]),
    ("input sink cascode", ["xnin_c"]),
    ("tail sinks", ["xnt1", "xnt2"]),
    ("vbc sink", ["xnvbc"]),
    ("vbd sink", ["xnvbd_b"]),
    ("vbd sink cascode", ["xnvbd_c"]),
]
OFF_CASCODES = [f"xc{k}" for k in range(1, 7)]


def read_table(path):
    if not path.is_file():
        fail(f"{path} not found")
    data = path.read_bytes()
    if not data.strip() or not data.endswith(b"\n"):
        fail(f"{path} is empty or truncated")
    number, header, body = split_header(data, path)
    values = parse_rows(body, len(header), path, number)
    devices = {}
    for column, name in enumerate(header):
        match = PROBE.fullmatch(name)
        if match:
            devices.setdefault(match.group(1), {})[match.group(2)] = values[:, column]
    if not devices:
        fail(f"{path.name} holds no device probes")
    return devices


def read_code(folder):
    log = folder / "run.log"
    if not log.is_file():
        fail(f"{log} not found")
    codes = re.findall(r"schedule code (\d+)", log.read_text(errors="replace"))
    if len(codes) != 1:
        fail(f"{log} gives {len(codes)} codes, expected one")
    return int(codes[0])


def switched_off(device, code):
    # group k is on when bit k-1 of the code is set: its cascode conducts, its dump is off
    match = re.fullmatch(r"x([cd])([1-6])", device)
    if not match:
        return False
    on = bool(code >> (int(match.group(2)) - 1) & 1)
    return on if match.group(1) == "d" else not on


def margins(folder):
    devices = read_table(folder / "headroom.txt")
    code = read_code(folder)
    figures = {"code": code}
    for device, probes in sorted(devices.items()):
        if set(probes) != {"vds", "vdsat", "id"}:
            fail(f"{device} lacks a probe, it has {sorted(probes)}")
        margin = np.abs(probes["vds"]) - np.abs(probes["vdsat"])
        name = device.split(".")[-1]
        if not switched_off(name, code):
            figures[f"margin_{name}_mv"] = 1e3 * margin.mean()
        figures[f"id_{name}_ua"] = 1e6 * np.abs(probes["id"]).mean()
    return figures


def read_figures(folder):
    runs = sorted(path.parent for path in Path(folder).glob("spec/headroom/*/headroom.txt"))
    if len(runs) != 1:
        fail(f"{folder} holds {len(runs)} headroom runs, expected one")
    return margins(runs[0])


def smallest(figures, devices):
    margins = [figures[f"margin_{device}_mv"] for device in devices if f"margin_{device}_mv" in figures]
    if not margins:
        fail(f"no device of {', '.join(devices)} conducts")
    return f"{min(margins):.0f}"


def off_leak(figures):
    # a cascode without a margin is switched off, and its current leaks into vring
    currents = [
        figures[f"id_{device}_ua"] for device in OFF_CASCODES
        if f"margin_{device}_mv" not in figures and f"id_{device}_ua" in figures
    ]
    if not currents:
        return "none off"
    leak = 1e3 * sum(currents)
    return f"{leak:.2g}" if leak >= 0.001 else "< 0.001"


def table(folders):
    runs = [(Path(folder).name.removeprefix("headroom_"), read_figures(folder)) for folder in folders]
    lines = [".. list-table:: Margin over saturation (mV), schematic", "   :header-rows: 1", "", "   * - Device"]
    lines += [f"     - {corner}" for corner, _ in runs]
    lines.append("   * - code")
    lines += [f"     - {figures['code']:.0f}" for _, figures in runs]
    for label, devices in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {smallest(figures, devices)}" for _, figures in runs]
    lines.append("   * - off-group cascodes, leak into vring (nA)")
    lines += [f"     - {off_leak(figures)}" for _, figures in runs]
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv

    def work():
        if args[:1] == ["table"]:
            if len(args) < 2:
                fail(USAGE)
            return table(args[1:])
        if args[:1] == ["--dir"] and len(args) == 2:
            folder = args[1]
        elif not args:
            folder = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set and no --dir was given")
        else:
            fail(USAGE)
        return report(margins(Path(folder)))

    return guarded(work)


if __name__ == "__main__":
    sys.exit(main())
