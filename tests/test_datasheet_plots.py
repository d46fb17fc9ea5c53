import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "datasheet")
RUN = os.path.join(CASES, "run")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

_spec = importlib.util.spec_from_file_location(
    "datasheet_plots", os.path.join(os.path.dirname(HERE), "doc", "datasheet_plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def values(name):
    return plots.read_values(os.path.join(CASES, name))


@pytest.mark.parametrize("table", ["run/spec/values.csv", "values_worst_first.csv"])
def test_worst_corner_in_both_orders(table):
    # ss_hot settles in 0.78 us, tt in 0.60 us; its row stands last in one table, first in the other
    rows = values(table)
    assert plots.worst_corner(rows, "settle", CORNERS) == ("ss_hot", pytest.approx(0.782781))
    record = plots.settling_at_worst(RUN, rows, CORNERS)
    assert record["corner"] == "ss_hot"
    # the ss_hot waveform rises first and falls with a 130 ns pole
    fall, rise = record["edges"]["fall"], record["edges"]["rise"]
    assert fall["settle_us"] == pytest.approx(0.13 * math.log(400), rel=0.02)
    assert rise["settle_us"] == pytest.approx(0.07 * math.log(400), rel=0.03)
    assert fall["final_v"] == pytest.approx(0.4, abs=1e-3)
    assert rise["final_v"] == pytest.approx(0.8, abs=1e-3)


def test_offsets_and_sigma():
    record = plots.read_offsets(RUN, values("run/spec/values.csv"))
    assert record["corner"] == "ss_cold"
    assert record["offsets_mv"] == [1.5, -0.5, 2.5]


def test_model_record():
    record = plots.read_model_ramp(os.path.join(CASES, "model_ramp.txt"))
    assert len(record["fd_mv"]) == 64
    assert record["fd_mv"][-1] == pytest.approx(400)


@pytest.mark.parametrize("call, message", [
    (lambda: values("values_missing.csv"), "missing"),
    (lambda: plots.settling_at_worst(RUN, values("values_worst_missing.csv"), CORNERS), "missing"),
    (lambda: plots.read_offsets(RUN, values("values_sample_missing.csv")), "missing"),
    (lambda: values("values_garbled.csv"), "not a number"),
    (lambda: plots.read_table(os.path.join(CASES, "readout_garbled.txt"), ["outs"]), "garbled"),
    (lambda: plots.read_table(os.path.join(RUN, "spec", "readout", "tt", "readout.txt"),
                              ["outs", "outr"]), "no column outr"),
    (lambda: plots.read_model_ramp(os.path.join(CASES, "model_ramp_short.txt")), "63 rows"),
    (lambda: plots.read_model_ramp(os.path.join(CASES, "model_ramp_header.txt")), "header"),
])
def test_missing_or_garbled_fails(call, message):
    with pytest.raises(plots.DatasheetError, match=message):
        call()


def test_command_fails_loudly(tmp_path, capsys):
    assert plots.main([os.path.join(CASES, "no_such_run"), str(tmp_path)]) == 1
    assert "run folder is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
