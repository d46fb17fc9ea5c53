import os

import pytest

from raikol import linearity

CASES = os.path.join(os.path.dirname(__file__), "cases", "linearity")


def result(name):
    return linearity.inl(linearity.read_frames(os.path.join(CASES, name)))


def test_straight_line_has_no_inl():
    figures = result("straight.txt")
    assert figures["gain"] == pytest.approx(0.75)
    assert figures["offset_mv"] == pytest.approx(3.0)
    assert figures["inl_mv"] < 1e-6


def test_known_bow():
    # y = 0.75 x - 0.1 x^2 over 0..0.4 V: the best line leaves the parabola's ends and middle
    # 0.1 * 0.4^2 / 8 = 2 mV away
    assert result("bowed.txt")["inl_mv"] == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("name, sign", [("high_worst.txt", 1), ("low_worst.txt", -1)])
def test_worst_deviation_in_both_directions(name, sign):
    figures = result(name)
    assert figures["inl_signed_mv"] * sign > 0
    assert 3.5 < figures["inl_mv"] < 5.0


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("short.txt", "at least 3"),
    ("bad_header.txt", "header"),
    ("garbled.txt", "not numeric"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(linearity.FrameError, match=message):
        result(name)


def test_command_exit_status(capsys):
    assert linearity.main([os.path.join(CASES, "garbled.txt")]) == 1
    assert linearity.main([os.path.join(CASES, "straight.txt")]) == 0
    assert "inl_mv = " in capsys.readouterr().out
