import os

import pytest

from raikol import estimator, settling

CASES = os.path.join(os.path.dirname(__file__), "cases", "settling")
EXPECTED_FALL_US = estimator.slew_exponential_time(0.4, 5e-6, 62.5e-6, 2.5e-12, 1e-3) * 1e6


def figures(name):
    return settling.measure(settling.read_waveform(os.path.join(CASES, name)), "outs", "tx",
                            "rst_n")


def test_known_slew_then_exponential_fall():
    result = figures("fall_first_fall_worse.txt")
    assert result["settle_fall_us"] == pytest.approx(EXPECTED_FALL_US, rel=0.02)
    assert result["step_fall_mv"] == pytest.approx(400, abs=1)


def test_doubled_bias_is_caught():
    result = figures("doubled_bias.txt")
    assert result["settle_fall_us"] != pytest.approx(EXPECTED_FALL_US, rel=0.02)
    assert result["settle_fall_us"] < 0.6 * EXPECTED_FALL_US


@pytest.mark.parametrize("name, worse", [
    ("fall_first_fall_worse.txt", "fall"),
    ("fall_first_rise_worse.txt", "rise"),
    ("rise_first_fall_worse.txt", "fall"),
    ("rise_first_rise_worse.txt", "rise"),
])
def test_worse_edge_in_both_orders(name, worse):
    result = figures(name)
    assert result["settle_fall_us"] != pytest.approx(result["settle_rise_us"], rel=0.1)
    assert result["settle_us"] == result[f"settle_{worse}_us"]


def test_rise_with_known_pole():
    # 100 ns pole from 400 mV to 1 mV
    result = figures("rise_first_rise_worse.txt")
    assert result["settle_rise_us"] == pytest.approx(0.1 * 5.991, rel=0.02)


def test_edge_still_moving_at_window_end_fails():
    # 400 mV rising edge, 1 us time constant, 1.5 us window: 89 mV short and still moving
    with pytest.raises(settling.WaveformError, match="still moves .* not settled"):
        figures("still_moving.txt")


def test_swapped_edge_fails():
    with pytest.raises(settling.WaveformError, match="swapped edge"):
        figures("swapped_edge.txt")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("truncated.txt", "truncated"),
    ("garbled.txt", "not a number"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(settling.WaveformError, match=message):
        figures(name)


def test_command_exits_non_zero_on_bad_waveform(capsys):
    assert settling.main([os.path.join(CASES, "garbled.txt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    assert settling.main([os.path.join(CASES, "fall_first_fall_worse.txt")]) == 0
    printed = capsys.readouterr().out
    assert "settle_us = " in printed and "settle_fall_us = " in printed


def test_worst_of_several_outputs():
    # the nominal column is slower than the doubled-bias one, wherever it stands in the list
    slow = settling.read_waveform(os.path.join(CASES, "fall_first_fall_worse.txt"))
    fast = settling.read_waveform(os.path.join(CASES, "doubled_bias.txt"))
    columns = {"time": slow["time"], "tx": slow["tx"], "rst_n": slow["rst_n"],
               "outs1": fast["outs"], "outs2": slow["outs"], "outs3": fast["outs"]}
    result = settling.worst(columns, ["outs1", "outs2", "outs3"], "tx", "rst_n")
    assert result["worst_output"] == 2
    assert result["settle_us"] == pytest.approx(figures("fall_first_fall_worse.txt")["settle_us"])


def test_one_unsettled_output_fails_the_worst():
    # an edge still moving at its window's end, in either column of two, fails the whole
    moving = settling.read_waveform(os.path.join(CASES, "still_moving.txt"))
    columns = dict(moving, outs2=moving["outs"])
    with pytest.raises(settling.WaveformError, match="not settled"):
        settling.worst(columns, ["outs", "outs2"], "tx", "rst_n")
