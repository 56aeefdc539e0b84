import os
import re
import sys
from pathlib import Path

import numpy as np

from diocal.measure import MeasureError, complain, fail, parse_rows, report, split_header

USAGE = "usage: python3 -m diocal.headroom [--dir DIR] | table RUN..."

OFF_CURRENT = 0.1e-6

PROBE = re.compile(r"@m\.xdut\.(.+)\.msky130_fd_pr__[np]fet_01v8\[(vds|vdsat|id)\]")

# table order and labels
DEVICES = [
    ("xdac.xp0", "unit sources, base"),
    ("xdac.xp1", "unit sources, group 1"),
    ("xdac.xp6", "unit sources, group 6"),
    ("xcore.xc0", "cascode, base"),
    ("xcore.xc1", "cascode, group 1"),
    ("xcore.xc6", "cascode, group 6"),
    ("xdac.xd1", "dump, group 1"),
    ("xdac.xd6", "dump, group 6"),
    ("xbias.xpin", "mirror input"),
    ("xbias.xpinc", "mirror input cascode"),
    ("xbias.xnin_b", "input sink"),
    ("xbias.xnin_c", "input sink cascode"),
    ("xbias.xnt1", "tail sink 1"),
    ("xbias.xnt2", "tail sink 2"),
    ("xbias.xnvbc_b", "vbc sink"),
    ("xbias.xnvbc_c", "vbc sink cascode"),
    ("xbias.xnvbd_b", "vbd sink"),
    ("xbias.xnvbd_c", "vbd sink cascode"),
]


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


def margins(folder):
    devices = read_table(folder / "headroom.txt")
    figures = {"code": read_code(folder)}
    for device, probes in sorted(devices.items()):
        if set(probes) != {"vds", "vdsat", "id"}:
            fail(f"{device} lacks a probe, it has {sorted(probes)}")
        margin = np.abs(probes["vds"]) - np.abs(probes["vdsat"])
        current = np.abs(probes["id"]).mean()
        name = device.split(".")[-1]
        # a switched-off cascode or dump has no saturation to keep
        if current >= OFF_CURRENT:
            figures[f"margin_{name}_mv"] = 1e3 * margin.mean()
        figures[f"id_{name}_ua"] = 1e6 * current
    return figures


def read_figures(folder):
    logs = sorted(Path(folder).glob("spec/headroom/*/post.log"))
    if len(logs) != 1:
        fail(f"{folder} holds {len(logs)} headroom runs, expected one")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(margin_\w+_mv|id_\w+_ua|code)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "code" not in figures:
        fail(f"{logs[0]} holds no headroom figures")
    return figures


def table(folders):
    runs = [(Path(folder).name.removeprefix("headroom_"), read_figures(folder)) for folder in folders]
    rows = [("code", "code")] + [(f"margin_{device.split('.')[-1]}_mv", label) for device, label in DEVICES]
    rows += sorted(
        {(name, name.removeprefix("margin_").removesuffix("_mv")) for _, figures in runs for name in figures
         if name.startswith("margin_")}
        - set(rows)
    )
    lines = [".. list-table:: Margin over saturation, mV", "   :header-rows: 1", "", "   * - Device"]
    lines += [f"     - {corner}" for corner, _ in runs]
    for name, label in rows:
        lines.append(f"   * - {label}")
        for _, figures in runs:
            value = figures.get(name)
            off = name.replace("margin_", "id_").replace("_mv", "_ua") in figures
            lines.append("     - " + (f"{value:.0f}" if value is not None else "off" if off else ""))
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if args[:1] == ["table"]:
            if len(args) < 2:
                fail(USAGE)
            print(table(args[1:]))
            return 0
        if args[:1] == ["--dir"] and len(args) == 2:
            folder = args[1]
        elif not args:
            folder = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set and no --dir was given")
        else:
            fail(USAGE)
        with np.errstate(all="raise", under="ignore"):
            text = report(margins(Path(folder)))
    except MeasureError as error:
        return complain(str(error))
    except Exception as error:
        return complain(f"{type(error).__name__}: {error}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
