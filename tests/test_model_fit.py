"""Fits of the model's laws: known answers, both orders, and bad tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from raikol import model_bench
from raikol.model_fit import (FitError, crossing, ekv, fit_ekv, fit_line, fit_parabola,
                              fit_series, fit_sink, read_table, series_resistance,
                              sink_current)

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
    for slope, bend in ((0.05, 0.0), (-0.05, 0.0), (0.045, -0.06)):
        x = voltage - 0.7
        current = 5e-6 * (1 + slope * x + bend * x * x) * (1 - np.exp(-voltage / 0.06))
        fit = fit_sink(voltage, current, 0.7, (0.35, 1.3))
        assert math.isclose(fit["ib"], 5e-6, rel_tol=1e-4)
        assert math.isclose(fit["lambda"], slope, rel_tol=1e-3)
        assert math.isclose(fit["lambda2"], bend, abs_tol=1e-4)
        assert math.isclose(fit["knee"], 0.06, rel_tol=1e-3)
        assert sink_current(fit, voltage) == pytest.approx(current, rel=1e-4, abs=1e-12)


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


SERIES = {"r0": 2000.0, "g_sel": 4e-3, "v_on": 1.0}


def test_law_level_and_current_agree():
    law = {"beta": 1.1e-3, "vt0": 0.6, "gamma": 0.36, "phi": 0.42}
    level = model_bench.law_level(law, SERIES, UT, 1.5, 5e-6)
    assert math.isclose(model_bench.law_current(law, SERIES, UT, 1.5, level), 5e-6, rel_tol=1e-6)
    # the series drop lowers the column for the same current, by I R_s at that level
    bare = model_bench.law_level(law, {"r0": 0.0, "g_sel": 1e9, "v_on": 1.0}, UT, 1.5, 5e-6)
    assert math.isclose(bare - level, 5e-6 * series_resistance(SERIES, level), rel_tol=1e-3)


def test_series_resistance_rises_toward_v_on_and_stops():
    assert series_resistance(SERIES, 0.5) == pytest.approx(2000.0 + 1 / (4e-3 * 0.5))
    assert series_resistance(SERIES, 0.8) > series_resistance(SERIES, 0.5)
    # held 50 mV below V_on, never infinite or negative
    assert series_resistance(SERIES, 1.2) == pytest.approx(series_resistance(SERIES, 0.95))


def test_fit_series_recovers_a_known_drop():
    level = np.linspace(0.35, 0.75, 17)
    for series in (SERIES, {"r0": 1500.0, "g_sel": 8e-3, "v_on": 0.9}):
        current = 5e-6 * (1 + 0.01 * (level - 0.7))
        fit, rms = fit_series(level, current * series_resistance(series, level), current)
        assert rms < 1e-7
        for name in series:
            assert math.isclose(fit[name], series[name], rel_tol=0.01), name


def test_fit_series_refuses_bad_drops():
    level = np.linspace(0.35, 0.75, 5)
    drop = 5e-6 * series_resistance(SERIES, level)
    with pytest.raises(FitError):
        fit_series(level[:3], drop[:3], np.full(3, 5e-6))
    with pytest.raises(FitError):
        fit_series(level, -drop, np.full(5, 5e-6))
    with pytest.raises(FitError):
        fit_series(np.full(5, 0.5), drop, np.full(5, 5e-6))


def test_fit_ekv_with_its_transfer_recovers_the_law():
    law = {"beta": 1.0e-3, "vt0": 0.62, "gamma": 0.38, "phi": 0.5}
    vg, vs, current = sweep(law, np.arange(0.9, 1.66, 0.05))
    # the source levels at 5 uA, from the law itself
    gates = np.arange(1.2, 1.61, 0.025)
    sources = np.array([model_bench.law_source(law, UT, gate, 5e-6) for gate in gates])
    fit, rms = fit_ekv(vg, vs, current, UT, 5e-8, 2.5e-5,
                       transfer=(gates, sources, np.full(gates.size, 5e-6)))
    assert rms < 1e-3
    for name in law:
        assert math.isclose(fit[name], law[name], rel_tol=0.02, abs_tol=0.01), name
    with pytest.raises(FitError):
        fit_ekv(vg, vs, current, UT, 5e-8, 2.5e-5,
                transfer=(gates, sources, np.zeros(gates.size)))


def test_fit_ekv_transfer_outweighs_the_log_current():
    # a sweep whose currents at the operating point are 10 % high: the log-current fit moves
    # its source level, the transfer holds it where the transfer says
    law = {"beta": 1.0e-3, "vt0": 0.62, "gamma": 0.38, "phi": 0.5}
    vg, vs, current = sweep(law, np.arange(0.9, 1.66, 0.05))
    gates = np.arange(1.2, 1.61, 0.05)
    sources = np.array([model_bench.law_source(law, UT, gate, 5e-6) for gate in gates])
    high = current * 1.1
    alone, _ = fit_ekv(vg, vs, high, UT, 5e-8, 2.5e-5)
    held, _ = fit_ekv(vg, vs, high, UT, 5e-8, 2.5e-5,
                      transfer=(gates, sources, np.full(gates.size, 5e-6)))
    moved = [abs(model_bench.law_source(alone, UT, gate, 5e-6) - source)
             for gate, source in zip(gates, sources)]
    kept = [abs(model_bench.law_source(held, UT, gate, 5e-6) - source)
            for gate, source in zip(gates, sources)]
    assert max(moved) > 1e-3 and max(kept) < 1e-4


def test_fit_parabola_known_answer():
    x = np.array([-0.3, -0.1, 0.0, 0.2, 0.4])
    offset, slope, curvature = fit_parabola(x, -4e-3 + 2e-3 * x + 3e-3 * x * x)
    assert (offset, slope, curvature) == pytest.approx((-4e-3, 2e-3, 3e-3))
    with pytest.raises(FitError):
        fit_parabola([0.1, 0.1, 0.2], [1.0, 2.0, 3.0])


def test_crossing_known_answer_and_none():
    assert crossing([0.0, 1.0, 2.0], [2.0, 1.0, -1.0]) == pytest.approx(1.5)
    assert crossing([0.0, 1.0, 2.0], [-2.0, -1.0, 1.0]) == pytest.approx(1.5)
    with pytest.raises(FitError):
        crossing([0.0, 1.0, 2.0], [3.0, 2.0, 1.0])


def test_pixel_transfer_finds_the_sink_current():
    # a follower whose current falls 10 uA/V from 10 uA at BOT = 0, a flat 5 uA sink
    bottom = np.arange(0.0, 1.0, 0.005)
    tables = {1.5 - 0.1 * k: (bottom, 1e-5 - 1e-5 * (bottom + 0.1 * k), bottom + 0.02)
              for k in range(4)}
    sink = (bottom, np.full(bottom.size, 5e-6))
    transfer = model_bench.pixel_transfer(tables, sink)
    assert transfer["fd"] == pytest.approx([1.2, 1.3, 1.4, 1.5])
    assert transfer["column"] == pytest.approx([0.2, 0.3, 0.4, 0.5])
    assert transfer["source"] == pytest.approx([0.22, 0.32, 0.42, 0.52])
    assert transfer["current"] == pytest.approx([5e-6] * 4)
    # a sweep that never reaches the sink's current is left out, and too few levels fail
    tables[1.0] = (bottom, np.full(bottom.size, 1e-6), bottom)
    assert model_bench.pixel_transfer(tables, sink)["fd"].size == 4
    with pytest.raises(model_bench.BenchError):
        model_bench.pixel_transfer({1.5: tables[1.5], 1.0: tables[1.0]}, sink)


def test_static_comparison_of_known_bows():
    signals = np.linspace(0.0, 0.4, 81)
    straight = 0.7 * signals
    # a parabola's distance from its least-squares line is b S^2 / 6 at the ends
    bowed = 0.7 * signals - 0.05 * signals ** 2
    figures = model_bench.static_comparison(signals, bowed, straight)
    assert figures["transistor_static_inl_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_static_inl_mv"] == pytest.approx(1e3 * 0.05 * 0.16 / 6, rel=0.03)
    assert figures["static_difference_mv"] == pytest.approx(figures["model_static_inl_mv"])
    # slopes over the first and last 50 mV: 0.7 - 0.05 * 0.05 and 0.7 - 0.05 * 0.75
    assert figures["model_slope_fall_pct"] == pytest.approx(
        100 * 0.05 * 0.7 / (0.7 - 0.05 * 0.05), rel=1e-6)
    # swapped, the difference is the same and the slopes trade places
    swapped = model_bench.static_comparison(signals, straight, bowed)
    assert swapped["static_difference_mv"] == pytest.approx(figures["static_difference_mv"])
    assert swapped["transistor_slope_fall_pct"] == pytest.approx(figures["model_slope_fall_pct"])
    assert swapped["model_slope_fall_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bias_bench_needs_signoffs_environment(monkeypatch):
    from raikol import model_bias
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bias.main()
