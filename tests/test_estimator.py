import math

import pytest

from raikol import estimator


def test_chain_of_two_sections_is_55_ns():
    # 20 kohm into 2 pF, then 10 kohm to 0.5 pF
    assert estimator.elmore_chain([(20e3, 2e-12), (10e3, 0.5e-12)]) == pytest.approx(55e-9)


def test_driver_into_distributed_line_is_55_ns():
    # 10 kohm driver, 20 kohm and 2 pF of line, 0.5 pF load: R_d(C_w + C_L) + R_w(C_w/2 + C_L)
    many = estimator.driven_line_elmore(10e3, 20e3, 2e-12, 0.5e-12, sections=2000)
    assert many == pytest.approx(55e-9, rel=1e-3)


@pytest.mark.parametrize("sections", [1, 2, 5, 10, 40])
def test_uniform_ladder_matches_closed_form(sections):
    chain = estimator.uniform_ladder(1.4e3, 1e-12, sections)
    closed = 1.4e3 * 1e-12 * (sections + 1) / (2 * sections)
    assert estimator.elmore_chain(chain) == pytest.approx(closed)
    assert estimator.ladder_elmore(1.4e3, 1e-12, sections) == pytest.approx(closed)


def test_long_ladder_tends_to_half_rc():
    assert estimator.ladder_elmore(1e3, 1e-12, 10000) == pytest.approx(0.5e-9, rel=1e-3)


def test_two_equal_poles_leave_nine_times_the_error_at_8_tau():
    tau = 40e-9
    ratio = estimator.two_pole_error(8 * tau, tau, tau) / math.exp(-8)
    assert ratio == pytest.approx(9.0)


def test_two_pole_error_is_continuous_near_equal_poles():
    tau = 40e-9
    assert estimator.two_pole_error(8 * tau, tau, tau * (1 + 1e-6)) == pytest.approx(
        estimator.two_pole_error(8 * tau, tau, tau), rel=1e-4)


def test_chain_response_reproduces_two_equal_poles():
    tau = 40e-9
    times, out = estimator.chain_response(lambda t: 1.0 if t <= 0 else 0.0, [tau, tau], 8 * tau)
    assert out[-1] == pytest.approx(9 * math.exp(-8), rel=2e-3)


def test_hard_turn_budget_known_value():
    # 400 mV, 5 uA, 62.5 uS, 2.5 pF: slew 0.32 V at 2 V/us, then 40 ns * ln(80 mV / 1 mV)
    expected = 0.32 * 2.5e-12 / 5e-6 + 40e-9 * math.log(80)
    assert estimator.slew_exponential_time(0.4, 5e-6, 62.5e-6, 2.5e-12, 1e-3) == pytest.approx(
        expected)


def test_small_step_does_not_slew():
    tau = 2.5e-12 / 62.5e-6
    assert estimator.slew_exponential_time(0.05, 5e-6, 62.5e-6, 2.5e-12, 1e-3) == pytest.approx(
        tau * math.log(50))


def test_exponential_follower_matches_closed_form():
    exact = estimator.exponential_follower_time(0.4, 5e-6, 2.5e-12, 1.35, 1e-3)
    closed = estimator.exponential_follower_closed_form(0.4, 5e-6, 2.5e-12, 1.35, 1e-3)
    assert exact == pytest.approx(closed, rel=0.01)


def test_integrated_exponential_follower_matches_exact_time():
    law = estimator.exponential_law(5e-6, 1.35)
    times, errors = estimator.column_fall(0.4, 5e-6, 2.5e-12, law, 1e-6, steps=40000)
    crossed = next(t for t, e in zip(times, errors) if e < 1e-3)
    exact = estimator.exponential_follower_time(0.4, 5e-6, 2.5e-12, 1.35, 1e-3)
    assert crossed == pytest.approx(exact, rel=0.005)


def test_doubled_bias_is_caught_by_the_budget():
    single = estimator.budget(estimator.CORNERS["tt"], 5e-6)["fall_us"]
    double = estimator.budget(estimator.CORNERS["tt"], 10e-6)["fall_us"]
    assert double < 0.75 * single


def test_falling_edge_is_slower_than_rising_edge():
    row = estimator.budget(estimator.CORNERS["ss_cold"], 5e-6)
    assert row["fall_us"] > row["rise_us"]


def test_sample_counts_add_the_margin():
    counts = estimator.sample_counts(fall_us=0.5, rise_us=0.3, clock_hz=20e6, margin=1.3)
    assert counts == {"reset_sample": 8, "signal_sample": 13}
