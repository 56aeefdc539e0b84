import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """* core, extracted by Magic
.subckt core a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.7 ps=5 w=4 l=0.25
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.3 as=0.58 ps=4.29 w=4 l=0.25
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=4.75 w=4.75
C0 a b 1.5e-15
.ends core
"""


def test_fingers_merge_with_their_junctions():
    lines = merge_fingers.merge(EXTRACTED).splitlines()
    devices = [line.split() for line in lines if line.startswith("Xm")]
    assert len(devices) == 2
    merged = dict(item.split("=") for item in devices[0][6:])
    assert devices[0][1:6] == ["a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert [float(merged[name]) for name in ("w", "ad", "as", "pd", "ps")] == pytest.approx([8, 1.16, 1.3, 8.58, 9.3])
    assert merged["nf"] == "2" and merged["l"] == "0.25"
    assert dict(item.split("=") for item in devices[1][6:])["l"] == "0.15"
    assert "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=4.75 w=4.75" in lines
    assert "C0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends core"


def test_device_without_length_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(EXTRACTED.replace(" l=0.15", ""))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "line 5" in result.stderr
    assert not (tmp_path / "out.spice").exists()
