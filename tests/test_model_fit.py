"""Fits of the model's laws: known answers, both orders, and bad tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from raikol import model_bench
from raikol.model_fit import FitError, ekv, fit_ekv, fit_line, fit_sink, read_table

CASES = Path(__file__).parent / "cases" / "model"
UT = 0.02585


def sweep(law, gates):
    vg, vs = np.meshgrid(gates, np.arange(0.0, 1.6, 0.005))
    vg, vs = vg.ravel(), vs.ravel()
    return vg, vs, ekv(law["beta"], law["vt0"], law["gamma"], law["phi"], UT, vg, vs)


def test_ekv_known_points():
    # weak inversion: ln^2(1 + e^x) ~ e^(2x), so I ~ 2 n beta U_T^2 exp((V_P - v_s) / U_T)
    beta, vt0 = 1e-3, 0.5
    deep = ekv(beta, vt0, 0.0, 0.8, UT, 0.5, 0.4)
    assert math.isclose(deep, 2 * beta * UT ** 2 * math.exp(-0.4 / UT), rel_tol=1e-3)
    # strong inversion, no body effect: I ~ beta / 2 (V_P - v_s)^2
    strong = ekv(beta, vt0, 0.0, 0.8, UT, 1.5, 0.0)
    assert math.isclose(strong, beta / 2 * 1.0 ** 2, rel_tol=0.02)
    # the body effect lowers the pinch-off voltage and so the current
    assert ekv(beta, vt0, 0.5, 0.8, UT, 1.5, 0.0) < strong


def test_fit_ekv_recovers_a_known_law():
    law = {"beta": 1.2e-3, "vt0": 0.6, "gamma": 0.4, "phi": 0.5}
    vg, vs, current = sweep(law, np.arange(1.0, 1.81, 0.1))
    fit, rms = fit_ekv(vg, vs, current, UT, 5e-8, 2.5e-5)
    assert rms < 1e-3
    for name in law:
        assert math.isclose(fit[name], law[name], rel_tol=0.02, abs_tol=0.01), name


def test_fit_ekv_needs_points_in_range():
    law = {"beta": 1.2e-3, "vt0": 0.6, "gamma": 0.4, "phi": 0.5}
    vg, vs, current = sweep(law, [1.0])
    with pytest.raises(FitError):
        fit_ekv(vg, vs, current, UT, 1.0, 2.0)


def test_fit_sink_known_answer_and_slope_sign():
    voltage = np.arange(0.0, 1.6, 0.01)
    for slope in (0.05, -0.05):
        current = 5e-6 * (1 + slope * (voltage - 0.7)) * (1 - np.exp(-voltage / 0.06))
        fit = fit_sink(voltage, current, 0.7, (0.35, 1.3))
        assert math.isclose(fit["ib"], 5e-6, rel_tol=1e-3)
        # the knee's tail at 0.35 V leans on the straight part: a few per cent
        assert math.isclose(fit["lambda"], slope, rel_tol=0.05)
        assert math.isclose(fit["knee"], 0.06, rel_tol=0.05)


def test_fit_sink_rejects_a_dead_sink():
    voltage = np.arange(0.0, 1.6, 0.01)
    with pytest.raises(FitError):
        fit_sink(voltage, np.zeros_like(voltage), 0.7, (0.35, 1.3))


def test_fit_line_known_answer():
    offset, slope = fit_line([0.0, 1.0, 2.0], [1.0, 3.0, 5.0])
    assert math.isclose(offset, 1.0) and math.isclose(slope, 2.0)
    with pytest.raises(FitError):
        fit_line([1.0, 1.0], [2.0, 3.0])


def test_read_table_good_missing_and_garbled():
    sweep_v, current = read_table(CASES / "sweep.txt", 2)
    assert sweep_v.tolist() == [0.0, 0.1, 0.2] and current[-1] == pytest.approx(-4.9e-6)
    with pytest.raises(FitError):
        read_table(CASES / "absent.txt", 2)
    with pytest.raises(FitError):
        read_table(CASES / "sweep_garbled.txt", 2)
    with pytest.raises(FitError):
        read_table(CASES / "sweep_short_row.txt", 2)


def test_echoed_figures():
    text = "noise\ncolumn_g = 7.5e-05\ncolumn_c = nan\n"
    assert model_bench.echoed(text, "column_g") == 7.5e-05
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(text, "column_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(text, "column_c")


def test_law_level_and_current_agree():
    law = {"beta": 1.1e-3, "vt0": 0.6, "gamma": 0.36, "phi": 0.42}
    level = model_bench.law_level(law, 2200.0, UT, 1.5, 5e-6)
    assert math.isclose(model_bench.law_current(law, 2200.0, UT, 1.5, level), 5e-6, rel_tol=1e-6)
    # the series resistance lowers the column for the same current
    assert level < model_bench.law_level(law, 0.0, UT, 1.5, 5e-6)
