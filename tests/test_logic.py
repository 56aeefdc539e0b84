import numpy as np
import pytest

from diocal import logic
from diocal.measure import MeasureError


def searched(counts):
    measured = []

    def measure(code):
        measured.append(code)
        return counts[code]

    return logic.reference_search(measure), measured


def pair_counts(lower, lower_count, upper_count):
    codes = np.arange(logic.CODES)
    return np.where(codes <= lower, lower_count + codes - lower, upper_count + codes - lower - 1)


# reference search

def test_search_exact_target():
    code, measured = searched(100 + np.arange(logic.CODES))
    assert code == 28
    assert measured == [32, 16, 24, 28, 26, 27, 28]


def test_search_tie_lower_measured_second():
    code, measured = searched(pair_counts(16, 125, 131))
    assert code == 16
    assert measured == [32, 16, 24, 20, 18, 17, 16]


def test_search_tie_lower_measured_first():
    code, measured = searched(pair_counts(17, 125, 131))
    assert code == 17
    assert measured == [32, 16, 24, 20, 18, 17, 18]


@pytest.mark.parametrize("lower", [16, 17])
@pytest.mark.parametrize("upper_count, offset", [(130, 1), (132, 0)])
def test_search_one_count_off_the_tie(lower, upper_count, offset):
    assert searched(pair_counts(lower, 125, upper_count))[0] == lower + offset


def test_search_ends_of_the_range():
    assert searched(np.full(logic.CODES, 140))[0] == 0
    code, measured = searched(np.full(logic.CODES, 100))
    assert code == logic.CODES - 1
    assert measured[-2:] == [63, 63]


def test_search_dead_ring():
    assert searched(np.zeros(logic.CODES, dtype=int))[0] == logic.CODES - 1


def test_saturated_count_is_farthest():
    assert logic.distance(300) == logic.distance(256) == 128
    assert logic.distance(0) == 128
    assert logic.table_search(pair_counts(40, 127, 300)) == 40


# law file

GOOD_LAW = "\n".join(
    ["# provenance line", "corner,code,f_mhz"]
    + [f"{corner},{code},{300 + 5 * code + shift:.3f}" for corner, shift in (("tt", 0), ("ss_cold", -40), ("ff_hot", 40))
       for code in range(logic.CODES)]
) + "\n"


def test_law_reads(tmp_path):
    path = tmp_path / "f_code.csv"
    path.write_text(GOOD_LAW)
    laws = logic.read_laws(path)
    assert sorted(laws) == sorted(logic.CORNERS)
    assert laws["tt"][10] == pytest.approx(350)
    assert laws["ff_hot"][63] == pytest.approx(655)


def test_missing_law_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        logic.read_laws(tmp_path / "f_code.csv")


@pytest.mark.parametrize("damage, word", [
    (lambda text: text.replace("corner,code,f_mhz", "corner;code;f_mhz"), "header"),
    (lambda text: text.replace("tt,5,325.000", "tt,5,3x5"), "not a corner"),
    (lambda text: text.replace("tt,5,325.000", "tt,5"), "fields"),
    (lambda text: text.replace("tt,5,325.000\n", ""), "code 5"),
    (lambda text: text.replace("tt,5,", "tt,6,"), "twice"),
    (lambda text: text.replace("tt,5,325.000", "tt,5,-325"), "positive"),
    (lambda text: text.replace("tt,5,325.000", "tt,64,325"), "outside"),
    (lambda text: text.replace("ss_cold,", "ss,"), "ss_cold"),
    (lambda text: text[:-3], "truncated"),
    (lambda text: "# provenance line\n", "header"),
])
def test_garbled_law_fails(tmp_path, damage, word):
    path = tmp_path / "f_code.csv"
    path.write_text(damage(GOOD_LAW))
    with pytest.raises(MeasureError, match=word):
        logic.read_laws(path)


# simulation log

GOOD_LOG = """hold 0.001000 1
done 0.001000 0
code 0.001000 32
lost 0.001000 0 0
range 0.001000 0 0
reference 0.001000 0
release 154.661482
reference 216.876000 1
read 500.001000 fall 32 146 0
code 500.001000 16
read 765.626000 rise 16 0 125
code 765.626000 24
read 1031.251000 fall 24 138 0
code 1031.251000 20
read 1296.876000 rise 20 0 134
code 1296.876000 18
read 1562.501000 fall 18 132 0
code 1562.501000 17
read 1828.126000 rise 17 0 131
code 1828.126000 16
read 2093.751000 fall 16 125 131
hold 2093.751000 0
done 2093.751000 1
end 6185.911482
"""

PAIR_CASE = logic.Case("pair_16_tie", logic.pair_law(16, 500, 524), expect_code=16, expect_tie=True)


def write_log(tmp_path, text):
    path = tmp_path / "case.log"
    path.write_text(text)
    return path


def test_log_checks_clean(tmp_path):
    result = logic.check_case(PAIR_CASE, logic.read_log(write_log(tmp_path, GOOD_LOG)))
    assert result.problems == []
    assert result.code == result.reference_code == 16
    assert result.done_cycles == pytest.approx((2093.751 - 154.661482) / 31.25)


@pytest.mark.parametrize("old, new, word", [
    ("hold 2093.751000 0\n", "hold 2093.751000 0\ncode 2093.751000 17\n", "reference search gives 16"),
    ("fall 16 125 131", "fall 16 125 130", "kept count"),
    ("read 1031.251000 fall 24 138 0", "read 1031.251000 fall 24 98 0", "law gives"),
    ("hold 2093.751000 0", "hold 2100.000000 0", "hold does not fall"),
])
def test_log_checks_catch(tmp_path, old, new, word):
    text = GOOD_LOG.replace(old, new)
    result = logic.check_case(PAIR_CASE, logic.read_log(write_log(tmp_path, text)))
    assert any(word in problem for problem in result.problems), result.problems


def test_late_done_is_a_failure(tmp_path):
    text = GOOD_LOG.replace("release 154.661482", "release 54.661482").replace("2093.751", "2193.751")
    result = logic.check_case(PAIR_CASE, logic.read_log(write_log(tmp_path, text)))
    assert any("reference cycles after the search starts" in problem for problem in result.problems)


@pytest.mark.parametrize("damage, word", [
    (lambda text: text[:text.index("end ")], "no end line"),
    (lambda text: text[:-2], "truncated"),
    (lambda text: text.replace("read 765.626000 rise 16 0 125", "read 765.626000 rise 16 0"), "cannot read"),
    (lambda text: text.replace("rise 16", "both 16"), "cannot read"),
    (lambda text: text + "code 7000.000000 3\n", "follows the end line"),
    (lambda text: text.replace("release 154.661482\n", ""), "no reset release"),
    (lambda text: text.replace("range 0.001000 0 0\n", ""), "no range flags"),
    (lambda text: text.replace("range 0.001000 0 0", "range 0.001000 0"), "cannot read"),
    (lambda text: text.replace("end ", "drive 3000.000000 pdn 1\nend "), "cannot read"),
    (lambda text: text.replace("end ", "sleep 3000.000000 x\nend "), "cannot read"),
])
def test_bad_log_fails(tmp_path, damage, word):
    with pytest.raises(MeasureError, match=word):
        logic.read_log(write_log(tmp_path, damage(GOOD_LOG)))


# lost reference

SEARCH_LINES = GOOD_LOG[GOOD_LOG.index("read 500"):GOOD_LOG.index("end ")]

LOST_LOG = """hold 0.001000 1
done 0.001000 0
code 0.001000 32
lost 0.001000 0 0
range 0.001000 0 0
release 154.661482
read 500.001000 fall 32 146 0
code 500.001000 16
stop 609.376000 1
lost 741.002000 1 67
code 741.002000 32
end 6185.911482
"""

RETURN_LOG = """hold 0.001000 1
done 0.001000 0
code 0.001000 32
lost 0.001000 0 0
range 0.001000 0 0
release 20.000000
stop 46.876000 0
lost 140.000000 1 67
resume 150.000000
lost 154.661482 0 3
""" + SEARCH_LINES + "end 6185.911482\n"

AFTER_DONE_LOG = GOOD_LOG.replace("end ", "stop 2203.126000 0\nlost 2340.000000 1 67\nend ")

LAW = logic.pair_law(16, 500, 524)
LOST_CASE = logic.Case("lost_middle_high", LAW, loss=(14.0, 1, None))
RETURN_CASE = logic.Case("return_pair", LAW, loss=(0.8, 0, 3.0), expect_code=16, expect_tie=True)
AFTER_DONE_CASE = logic.Case("lost_after_done_low", LAW, loss=(65.0, 0, None))


def checked(tmp_path, case, text):
    return logic.check_case(case, logic.read_log(write_log(tmp_path, text)))


def test_lost_reference_checks_clean(tmp_path):
    assert checked(tmp_path, LOST_CASE, LOST_LOG).problems == []
    assert checked(tmp_path, AFTER_DONE_CASE, AFTER_DONE_LOG).problems == []
    result = checked(tmp_path, RETURN_CASE, RETURN_LOG)
    assert result.problems == []
    assert result.code == 16
    assert result.done_cycles == pytest.approx((2093.751 - 154.661482) / 31.25)


@pytest.mark.parametrize("old, new, word", [
    ("lost 741.002000 1 67", "lost 741.002000 1 62", "62 ring periods"),
    ("lost 741.002000 1 67", "lost 741.002000 1 71", "71 ring periods"),
    ("code 741.002000 32\n", "", "(16, 1, 0) when ref_lost rises"),
    ("end ", "code 900.000000 5\nend ", "an output moves"),
    ("end ", "lost 900.000000 0 3\nend ", "changes 2 times"),
    ("lost 741.002000 1 67\n", "", "does not rise"),
    ("stop 609.376000 1", "stop 609.376000 0", "does not stop once"),
])
def test_lost_reference_checks_catch(tmp_path, old, new, word):
    result = checked(tmp_path, LOST_CASE, LOST_LOG.replace(old, new))
    assert any(word in problem for problem in result.problems), result.problems


def test_return_and_after_done_checks_catch(tmp_path):
    late = checked(tmp_path, RETURN_CASE, RETURN_LOG.replace("lost 154.661482 0 3", "lost 154.661482 0 9"))
    assert any("after the reference returns" in problem for problem in late.problems)
    early = checked(tmp_path, RETURN_CASE, RETURN_LOG.replace("lost 154.661482 0 3", "lost 149.000000 0 3"))
    assert any("does not fall" in problem for problem in early.problems)
    moved = checked(tmp_path, AFTER_DONE_CASE, AFTER_DONE_LOG.replace("end ", "code 2400.000000 32\nend "))
    assert any("moves after done" in problem for problem in moved.problems)
    running = checked(tmp_path, PAIR_CASE, AFTER_DONE_LOG.replace("stop 2203.126000 0\n", ""))
    assert any("while the reference runs" in problem for problem in running.problems)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no log"):
        logic.read_log(tmp_path / "case.log")


# reset log

GOOD_RESET = "applied 53.875000\nrelease 306.875000\n" + "".join(
    f"output {name} unknown {int(name == 'hold')} samples 215\n" for name in logic.OUTPUTS
) + "end 3304.875000 done 1\n"


def test_reset_log_counts_unknown_outputs(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text(GOOD_RESET)
    assert logic.read_reset_log(path) == {"unknown_outputs": 1, "samples": 215}


@pytest.mark.parametrize("damage, word", [
    (lambda text: text[:text.index("end ")], "no end line"),
    (lambda text: text.replace("output done unknown 0 samples 215\n", ""), "done"),
    (lambda text: text.replace("output range_high unknown 0 samples 215\n", ""), "range_high"),
    (lambda text: text.replace("samples 215", "samples 0"), "no samples"),
    (lambda text: text.replace("hold unknown 1", "hold unknown x"), "cannot read"),
])
def test_bad_reset_log_fails(tmp_path, damage, word):
    path = tmp_path / "reset.log"
    path.write_text(damage(GOOD_RESET))
    with pytest.raises(MeasureError, match=word):
        logic.read_reset_log(path)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset", "--dir", str(tmp_path)], {}) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


# range flags

@pytest.mark.parametrize("code, windows, flags", [
    (0, [(1, 136), (0, 135)], (1, 0)),
    (0, [(1, 300), (0, 260)], (1, 0)),
    (0, [(1, 130), (0, 128)], (0, 0)),
    (0, [(1, 129), (0, 127)], (0, 0)),
    (63, [(63, 117), (63, 118)], (0, 1)),
    (63, [(63, 127), (63, 128)], (0, 0)),
    (63, [(63, 130), (62, 126)], (0, 0)),
    (20, [(21, 140), (20, 127)], (0, 0)),
])
def test_range_flags(code, windows, flags):
    assert logic.range_flags(code, windows) == flags


def test_range_flag_after_done_is_checked(tmp_path):
    text = GOOD_LOG.replace("done 2093.751000 1\n", "done 2093.751000 1\nrange 2093.751000 1 0\n")
    result = checked(tmp_path, PAIR_CASE, text)
    assert any("range_low and range_high" in problem for problem in result.problems), result.problems
    early = checked(tmp_path, PAIR_CASE, GOOD_LOG.replace("code 1296.876000 18\n", "code 1296.876000 18\nrange 1296.876000 0 1\n"))
    assert any("is set between" in problem for problem in early.problems), early.problems


def test_range_flag_expected_by_the_case(tmp_path):
    case = logic.Case("pair_16_tie", LAW, expect_code=16, expect_range=(1, 0))
    result = checked(tmp_path, case, GOOD_LOG)
    assert any("built for (1, 0)" in problem for problem in result.problems), result.problems


# modes

PD_CASE = logic.Case("pd_after_done", LAW, events=logic.pulse("pd", 75.0, 90.0), expect_searches=1)
PD_LOG = GOOD_LOG.replace("end ", """drive 2500.000000 pd 1
hold 2580.000000 1
drive 2968.750000 pd 0
sleep 2968.750000 0
hold 5030.000000 0
end """)

FORCE_CASE = logic.Case("force_after_done", LAW, events=((74.0, "force_code", 21),) + logic.pulse("force_en", 75.0, 90.0),
                        expect_searches=1)
FORCE_LOG = GOOD_LOG.replace("end ", """drive 2400.000000 force_code 21
drive 2500.000000 force_en 1
code 2500.000000 21
hold 2500.000000 1
done 2500.000000 0
drive 2968.750000 force_en 0
code 2968.750000 16
hold 2968.750000 0
done 2968.750000 1
end """)


def test_modes_check_clean(tmp_path):
    for case, text in ((PD_CASE, PD_LOG), (FORCE_CASE, FORCE_LOG)):
        result = checked(tmp_path, case, text)
        assert result.problems == [], (case.name, result.problems)
        assert result.reference_code == 16
        assert result.range == (0, 0)
        assert result.done_cycles == pytest.approx((2093.751 - 154.661482) / 31.25)


@pytest.mark.parametrize("old, new, word", [
    ("hold 5030.000000 0", "hold 4900.000000 0", "hold is 0"),
    ("hold 5030.000000 0", "hold 5300.000000 0", "hold is 1"),
    ("hold 2580.000000 1", "hold 2700.000000 1", "hold is 0"),
    ("sleep 2968.750000 0", "sleep 2968.750000 5", "runs 5 edges"),
    ("sleep 2968.750000 0\n", "", "no ring edge count"),
    ("hold 2580.000000 1\n", "hold 2580.000000 1\ndone 2700.000000 0\n", "done is 0"),
    ("hold 2580.000000 1\n", "hold 2580.000000 1\nlost 2700.000000 1 40\n", "ref_lost changes"),
    ("drive 2500.000000 pd 1\n", "", "1 of the case's 2 input changes"),
    ("hold 2580.000000 1\n", "hold 2580.000000 1\nread 2600.000000 fall 16 0 0\n", "no search runs"),
])
def test_power_down_check_catches(tmp_path, old, new, word):
    result = checked(tmp_path, PD_CASE, PD_LOG.replace(old, new))
    assert any(word in problem for problem in result.problems), result.problems


@pytest.mark.parametrize("old, new, word", [
    ("code 2500.000000 21", "code 2500.500000 21", "code is 16"),
    ("done 2968.750000 1", "done 2990.000000 1", "done is 0"),
    ("hold 2500.000000 1\n", "hold 2500.000000 1\nhold 2600.000000 0\nhold 2600.000000 1\n", "hold is 0"),
    ("done 2968.750000 1\n", "done 2968.750000 1\nrange 2968.750000 1 0\n", "range is (1, 0)"),
])
def test_force_check_catches(tmp_path, old, new, word):
    result = checked(tmp_path, FORCE_CASE, FORCE_LOG.replace(old, new))
    assert any(word in problem for problem in result.problems), result.problems


def test_request_restarts_the_search(tmp_path):
    # a request after done, and a second search whose windows are the first one's, shifted
    shift = 2570.625
    second = "".join(
        " ".join([fields[0], f"{float(fields[1]) + shift:.6f}", *fields[2:]]) + "\n"
        for fields in (line.split() for line in SEARCH_LINES.splitlines())
    )
    text = GOOD_LOG.replace("end ", f"""drive 2600.000000 cal_req 1
request 2662.500000 1
done 2662.500000 0
hold 2662.500000 1
code 2662.500000 16
reference 2662.600000 0
code 2662.600000 32
drive 2700.000000 cal_req 0
request 2693.750000 0
reference 2787.500000 1
{second}end """).replace("end 6185.911482", "end 9185.911482")
    case = logic.Case("request_after_done", LAW, events=logic.pulse("cal_req", 78.0, 81.0), expect_searches=2)
    result = checked(tmp_path, case, text)
    assert result.problems == [], result.problems
    missing = checked(tmp_path, case, text.replace("reference 2787.500000 1\n", ""))
    assert any("not released" in problem for problem in missing.problems), missing.problems
    late = checked(tmp_path, case, text.replace("done 2662.500000 0", "done 2900.000000 0"))
    assert any("done is 1" in problem for problem in late.problems), late.problems
