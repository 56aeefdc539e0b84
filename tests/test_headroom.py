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


def test_off_group_has_no_margin(tmp_path):
    cascode = "@m.xdut.xcore.xc1.msky130_fd_pr__pfet_01v8"
    dump = "@m.xdut.xdac.xd1.msky130_fd_pr__pfet_01v8"
    header = ["time"] + [f"{device}[{probe}]" for device in (cascode, dump) for probe in ("vds", "vdsat", "id")]
    rows = [[1e-9, -1.0, -0.03, -2e-9, -1.4, -0.07, -8e-6], [2e-9, -1.0, -0.03, -2e-9, -1.4, -0.07, -8e-6]]
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (tmp_path / "headroom.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("schedule code 42 t_start 2.6E-07 t_end 3E-07\n")
    got = figures(run(folder=tmp_path))
    assert "margin_xc1_mv" not in got and got["id_xc1_ua"] == pytest.approx(0.002, abs=1e-5)
    assert got["margin_xd1_mv"] == pytest.approx(1330, abs=1e-3)
    (tmp_path / "run.log").write_text("schedule code 43 t_start 2.6E-07 t_end 3E-07\n")
    got = figures(run(folder=tmp_path))
    assert "margin_xd1_mv" not in got and got["margin_xc1_mv"] == pytest.approx(970, abs=1e-3)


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


def test_table_lacking_devices_fails(tmp_path):
    for corner, pmos in (("tt", -0.32), ("ss_cold", -0.16)):
        folder = tmp_path / f"headroom_{corner}" / "spec" / "headroom" / corner
        folder.mkdir(parents=True)
        write_run(folder, [[1e-9, pmos, -0.10, -8e-6, 0.15, 0.10, 4e-6], [2e-9, pmos, -0.10, -8e-6, 0.15, 0.10, 4e-6]])
    result = run("table", str(tmp_path / "headroom_tt"), str(tmp_path / "headroom_ss_cold"))
    assert result.returncode != 0 and "conducts" in result.stderr


def test_table_rows(tmp_path, monkeypatch):
    from diocal import headroom
    figures = {"code": 42, "margin_xp0_mv": 61.2, "margin_xp6_mv": 90, "id_xc1_ua": 0.002, "margin_xc0_mv": 70}
    figures.update({f"margin_{name}_mv": 200 for name in
                    ("xd1", "xpin", "xpinc", "xnin_b", "xnin_c", "xnt1", "xnt2", "xnvbc", "xnvbd_b", "xnvbd_c")})
    monkeypatch.setattr(headroom, "read_figures", lambda folder: figures)
    lines = headroom.table(["build/runs/headroom_tt"]).splitlines()
    assert lines[3:5] == ["   * - Device", "     - tt"]
    row = lines.index("   * - unit sources")
    assert lines[row + 1] == "     - 61"
    row = lines.index("   * - off-group cascodes, leak into vring (nA)")
    assert lines[row + 1] == "     - 2"


def test_table_missing_run_fails(tmp_path):
    assert run("table", str(tmp_path / "headroom_tt")).returncode != 0
