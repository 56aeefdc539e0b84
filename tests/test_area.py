import pytest

from diocal import area
from diocal.measure import MeasureError


def write_blocks(folder, decap="xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10"):
    # core: one 2-finger 4/0.15 device, so 2 x 0.44 x 2.5 = 2.2 um2 of footprint
    texts = {
        "core": ".subckt core a b\nxp a b a a sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1\n.ends\n",
        "bias": ".subckt bias a b\nxi a b inner\n.ends\n.subckt inner a b\n"
                "xn a b b b sky130_fd_pr__nfet_01v8 w=1.5 l=0.71 ad=1 as=1 pd=1 ps=1\n.ends\n",
        "dac": ".subckt dac a b\n.ends\n",
        "restorer": ".subckt restorer a b\n.ends\n",
        "decap": f".subckt decap a b\n{decap}\n.ends\n",
    }
    for name, text in texts.items():
        (folder / f"{name}.sp").write_text(text)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_footprints_and_spread(tmp_path):
    write_blocks(tmp_path)
    result = figures(area.estimate(2.2, 2.0, tmp_path))
    assert result["spread"] == pytest.approx(2.0)
    assert result["bias_um2"] == pytest.approx(2 * 1.0 * 2.0)
    assert result["decap_um2"] == pytest.approx(2 * 11.34 ** 2, abs=1)
    assert result["analog_um2"] == pytest.approx(4.4 + 4.0 + 2 * 11.34 ** 2, abs=1)


def test_a_missing_subcircuit_fails(tmp_path):
    write_blocks(tmp_path, decap="xc1 a b missing_cell")
    with pytest.raises(MeasureError, match="missing_cell"):
        area.estimate(2.2, 2.0, tmp_path)
