"""Merges the fingers of each MOS device in Magic's extracted core into one device with nf."""
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8$")
SIZES = ("w", "ad", "as", "pd", "ps")


def merge(text):
    # magic writes one device a finger; fingers that share gate, bulk, length and both nets are one device,
    # and every capacitor is kept as extracted
    groups = defaultdict(list)
    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.match(fields[5]):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        try:
            values = dict(item.split("=", 1) for item in fields[6:])
            finger = {name: float(values[name]) for name in SIZES}
            length = values["l"]
        except (ValueError, KeyError) as error:
            raise SystemExit(f"line {number}: cannot read the device sizes ({error}): {line}")
        key = (min(drain, source), max(drain, source), gate, bulk, model, length)
        # ad and pd belong to the first net of the merged device
        if drain != key[0]:
            finger["ad"], finger["as"], finger["pd"], finger["ps"] = finger["as"], finger["ad"], finger["ps"], finger["pd"]
        if key not in groups:
            kept.append(key)
        groups[key].append(finger)

    lines, count = [], 0
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        count += 1
        first, second, gate, bulk, model, length = item
        total = {name: sum(finger[name] for finger in groups[item]) for name in SIZES}
        sizes = " ".join(f"{name}={total[name]:.6g}" for name in SIZES)
        lines.append(f"Xm{count} {first} {gate} {second} {bulk} {model} {sizes} l={length} nf={len(groups[item])}")
    return "\n".join(lines) + "\n"


def main(source, target):
    Path(target).write_text(merge(Path(source).read_text()))


if __name__ == "__main__":
    main(*sys.argv[1:])
