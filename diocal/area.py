import re
import sys
from pathlib import Path

from diocal.measure import fail, guarded

USAGE = "usage: python3 -m diocal.area CORE_WIDTH_UM CORE_HEIGHT_UM"
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("core", "bias", "dac", "restorer", "decap")

# a finger's drawn footprint: its gate, plus a contacted diffusion strip beside it and the
# strip's spacing across the finger's width (the kit's generators place fingers at l + 0.29 um)
FINGER_PITCH_ADD = 0.29
FINGER_END_ADD = 0.5
# a MIM's bottom plate and its spacing to the next MIM
MIM_BORDER = 1.34


def parameters(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}


def subcircuits(path):
    # device footprints of each subcircuit, and the subcircuits that it instantiates
    bodies, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = {"devices": 0.0, "calls": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].lower().startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr")), None)
            values = parameters(line)
            if model and "fet" in model:
                fingers = values.get("nf", 1)
                width = values["w"] / fingers
                bodies[current]["devices"] += fingers * (values["l"] + FINGER_PITCH_ADD) * (width + FINGER_END_ADD)
            elif model and "cap_mim" in model:
                bodies[current]["devices"] += (values["w"] + MIM_BORDER) * (values["l"] + MIM_BORDER)
            elif not model:
                name = [word for word in words if "=" not in word][-1]
                bodies[current]["calls"].append(name)
    return bodies


def footprint(bodies, name):
    if name not in bodies:
        fail(f"subcircuit {name} is not in the netlists")
    body = bodies[name]
    return body["devices"] + sum(footprint(bodies, call) for call in body["calls"])


def estimate(core_width, core_height, folder=ROOT / "netlist"):
    bodies = {}
    for block in BLOCKS:
        path = Path(folder) / f"{block}.sp"
        if not path.is_file():
            fail(f"{path} not found")
        bodies.update(subcircuits(path))
    drawn = core_width * core_height
    # the drawn core's area over its devices' footprint, applied to the blocks that are not drawn
    spread = drawn / footprint(bodies, "core")
    areas = {block: footprint(bodies, block) * (1 if block == "core" else spread) for block in BLOCKS}
    areas["core"] = drawn
    lines = [f"{block}_um2 = {area:.0f}" for block, area in areas.items()]
    lines += [f"spread = {spread:.3f}", f"analog_um2 = {sum(areas.values()):.0f}"]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def work():
        if len(argv) != 2:
            fail(USAGE)
        return estimate(float(argv[0]), float(argv[1]))

    return guarded(work)


if __name__ == "__main__":
    sys.exit(main())
