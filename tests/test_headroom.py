import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PFET = "@m.xdut.xdac.xp0.msky130_fd_pr__pfet_01v8"
NFET = "@m.xdut.xbias.xnt1.msky130_fd_pr__nfet_01v8"


def run(*args, folder=None):
    environ = dict(os.environ)
    environ.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environ["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", "diocal.headroom", *args]
    return subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True, timeout=60)


def write_run(folder, rows, code="44", tail="\n"):
    header = ["time"] + [f"{device}[{probe}]" for device in (PFET, NFET) for probe in ("vds", "vdsat", "id")]
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "headroom.txt").write_text("\n".join(lines) + tail)
    (folder / "run.log").write_text(f"schedule code {code} t_start 2.6E-07 t_end 3E-07\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# pmos sizes are negative in the probes, nmos positive
ROWS = [
    [1e-9, -0.30, -0.10, -8e-6, 0.15, 0.10, 4e-6],
    [2e-9, -0.32, -0.10, -8e-6, 0.17, 0.10, 4e-6],
]


def test_margins_known(tmp_path):
    write_run(tmp_path, ROWS)
    got = figures(run(folder=tmp_path))
    assert got["code"] == 44
    assert got["margin_xp0_mv"] == pytest.approx(210, abs=1e-3)
    assert got["margin_xnt1_mv"] == pytest.approx(60, abs=1e-3)
    assert got["id_xp0_ua"] == pytest.approx(8, abs=1e-4)
    assert got["id_xnt1_ua"] == pytest.approx(4, abs=1e-4)


def test_triode_is_negative(tmp_path):
    rows = [[1e-9, -0.05, -0.10, -8e-6, 0.02, 0.10, 4e-6], [2e-9, -0.05, -0.10, -8e-6, 0.02, 0.10, 4e-6]]
    write_run(tmp_path, rows)
    got = figures(run("--dir", str(tmp_path)))
    assert got["margin_xp0_mv"] == pytest.approx(-50, abs=1e-3)
    assert got["margin_xnt1_mv"] == pytest.approx(-80, abs=1e-3)


def test_off_device_has_no_margin(tmp_path):
    rows = [[1e-9, -0.30, -0.10, -8e-6, 1.2, 0.03, 1e-12], [2e-9, -0.30, -0.10, -8e-6, 1.2, 0.03, 1e-12]]
    write_run(tmp_path, rows)
    got = figures(run(folder=tmp_path))
    assert "margin_xnt1_mv" not in got and got["id_xnt1_ua"] == pytest.approx(0, abs=1e-4)
    assert got["margin_xp0_mv"] == pytest.approx(200, abs=1e-3)


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("schedule code 44\n")
    result = run(folder=tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr


def test_truncated_file_fails(tmp_path):
    write_run(tmp_path, ROWS, tail="")
    assert run(folder=tmp_path).returncode != 0


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, ROWS)
    (tmp_path / "run.log").write_text("no schedule here\n")
    assert run(folder=tmp_path).returncode != 0


def test_lacking_probe_fails(tmp_path):
    write_run(tmp_path, ROWS)
    text = (tmp_path / "headroom.txt").read_text().replace(f"{NFET}[vdsat]", "v(other)")
    (tmp_path / "headroom.txt").write_text(text)
    result = run(folder=tmp_path)
    assert result.returncode != 0 and "xnt1" in result.stderr


def test_table(tmp_path):
    for corner, margin in (("tt", "120.5"), ("ss_cold", "61.2")):
        folder = tmp_path / f"headroom_{corner}" / "spec" / "headroom" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"code = 31\nmargin_xp0_mv = {margin}\n")
    result = run("table", str(tmp_path / "headroom_tt"), str(tmp_path / "headroom_ss_cold"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "     - tt" in lines and "     - ss_cold" in lines
    row = lines.index("   * - unit sources, base")
    assert lines[row + 1:row + 3] == ["     - 120", "     - 61"]


def test_table_missing_run_fails(tmp_path):
    assert run("table", str(tmp_path / "headroom_tt")).returncode != 0
