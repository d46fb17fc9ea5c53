"""Settling budget for the Raikol column: slew, then exponential, then the pole chain.

A falling column step slews at I_B/C until the remaining error is I_B/gm, then decays with
tau = C/gm.  A rising step is pulled up by the pixel follower and hardly slews.  Both edges then
pass the sample-and-hold and buffer poles.  The estimator also gives the Elmore delay of the
driver, the column ladder and the load, and it integrates the large-signal follower law
C de/dt = -I_B + I_SF(e) that the behavioural model uses.
"""

import argparse
import math
from dataclasses import dataclass

THERMAL_VOLTAGE = 0.02585


# Elmore delay

def elmore_chain(sections):
    """Elmore delay at the far end of series (R, C) sections, driver first."""
    delay = 0.0
    upstream = 0.0
    for resistance, capacitance in sections:
        upstream += resistance
        delay += upstream * capacitance
    return delay


def uniform_ladder(resistance, capacitance, sections):
    """A uniform ladder of total R and C cut into equal sections."""
    return [(resistance / sections, capacitance / sections)] * sections


def ladder_elmore(resistance, capacitance, sections):
    """Closed form of elmore_chain(uniform_ladder(...)): RC(n+1)/(2n)."""
    return resistance * capacitance * (sections + 1) / (2 * sections)


def driven_line_elmore(r_driver, r_wire, c_wire, c_load, sections=5):
    """Driver resistance into a distributed line and a lumped load."""
    chain = [(r_driver, 0.0)] + uniform_ladder(r_wire, c_wire, sections)
    chain[-1] = (chain[-1][0], chain[-1][1] + c_load)
    return elmore_chain(chain)


# Small-signal pole chains

def two_pole_error(time, tau1, tau2):
    """Normalised error of two cascaded unity-gain poles after a unit step."""
    if math.isclose(tau1, tau2, rel_tol=1e-9):
        return (1 + time / tau1) * math.exp(-time / tau1)
    return (tau1 * math.exp(-time / tau1) - tau2 * math.exp(-time / tau2)) / (tau1 - tau2)


def chain_response(drive, taus, t_end, step=None):
    """Pass a waveform drive(t) through cascaded first-order poles (exact per step for ramps)."""
    step = step or min([t_end / 20000] + [tau / 50 for tau in taus if tau > 0])
    states = [drive(0.0)] * len(taus)
    times, outputs = [0.0], [states[-1] if taus else drive(0.0)]
    time = 0.0
    while time < t_end:
        time += step
        value = drive(time)
        for index, tau in enumerate(taus):
            if tau <= 0:
                states[index] = value
            else:
                states[index] = value + (states[index] - value) * math.exp(-step / tau)
            value = states[index]
        times.append(time)
        outputs.append(value)
    return times, outputs


def settle_time(times, values, final, tolerance):
    """Last time the waveform lies outside final +- tolerance (0 if it never does)."""
    last = 0.0
    for time, value in zip(times, values):
        if abs(value - final) > tolerance:
            last = time
    return last


# Large-signal column step

def slew_exponential_time(step, bias, gm, capacitance, tolerance):
    """Hard-turn budget: slew at I_B/C down to an error of I_B/gm, then tau*ln(.)."""
    tau = capacitance / gm
    turn = bias / gm
    if step <= turn:
        return tau * math.log(step / tolerance) if step > tolerance else 0.0
    return (step - turn) * capacitance / bias + tau * math.log(turn / tolerance)


def exponential_follower_time(step, bias, capacitance, slope_factor, tolerance, ut=THERMAL_VOLTAGE):
    """Exact time of C de/dt = -I_B (1 - exp(-e / n U_T)) from step down to tolerance."""
    nut = slope_factor * ut
    tau = capacitance * nut / bias
    return tau * math.log(math.expm1(step / nut) / math.expm1(tolerance / nut))


def exponential_follower_closed_form(step, bias, capacitance, slope_factor, tolerance,
                                     ut=THERMAL_VOLTAGE):
    """Large-step limit of exponential_follower_time: C dV / I_B + tau ln(n U_T / e)."""
    nut = slope_factor * ut
    tau = capacitance * nut / bias
    return capacitance * step / bias + tau * math.log(nut / tolerance)


def exponential_law(bias, slope_factor, ut=THERMAL_VOLTAGE):
    """Follower current against column error for a weak-inversion follower."""
    nut = slope_factor * ut
    return lambda error: bias * math.exp(-error / nut)


def square_law(bias, gm):
    """Follower current against column error in strong inversion (Vov = 2 I_B / gm)."""
    overdrive = 2 * bias / gm

    def current(error):
        drive = max(overdrive - error, 0.0)
        return bias * (drive / overdrive) ** 2
    return current


def column_fall(step, bias, capacitance, follower, t_end, steps=20000):
    """Integrate C de/dt = -I_B + I_SF(e) from e = step; returns (times, errors)."""
    dt = t_end / steps
    error = step
    times, errors = [0.0], [error]
    for index in range(1, steps + 1):
        # midpoint rule
        slope = (-bias + follower(error)) / capacitance
        middle = error + 0.5 * dt * slope
        error += dt * (-bias + follower(middle)) / capacitance
        times.append(index * dt)
        errors.append(error)
    return times, errors


# Budget of the whole channel

@dataclass
class Channel:
    """Operating point of one corner, from block simulations (benches/column.sp and others)."""
    name: str
    c_column: float            # F at BOT, selected pixel at the signal level, switch tracking
    g_column: float            # S at BOT at the bias below, read at 1 MHz
    bias: float                # A, column bias of that measurement
    r_series: float            # ohm, row select plus half the ladder, in series with 1/gm
    r_switch: float            # ohm, sample switch on-resistance
    c_hold: float              # F
    tau_buffer: float          # s, output follower into the ADC load
    step: float = 0.4
    tolerance: float = 1e-3

    def gm_per_amp(self):
        """Follower gm/I_D that reproduces g_column with r_series in series."""
        return 1.0 / ((1.0 / self.g_column - self.r_series) * self.bias)


def column_conductance(channel, bias):
    """Conductance into the column bottom for another bias (follower gm scales with I_B)."""
    return 1.0 / (1.0 / (channel.gm_per_amp() * bias) + channel.r_series)


def downstream_taus(channel):
    return [channel.r_switch * channel.c_hold, channel.tau_buffer]


def budget(channel, bias):
    """Falling and rising settling times to the buffer output for one column bias."""
    conductance = column_conductance(channel, bias)
    tau_column = channel.c_column / conductance
    turn = bias / conductance
    fall_hard = slew_exponential_time(channel.step, bias, conductance, channel.c_column,
                                      channel.tolerance)
    horizon = 4e-6
    taus = downstream_taus(channel)

    # falling edge, hard turn: slew, then exponential, through the chain
    def hard_drive(time):
        if time <= 0:
            return channel.step
        slew_end = (channel.step - turn) * channel.c_column / bias
        if time < slew_end:
            return channel.step - time * bias / channel.c_column
        return turn * math.exp(-(time - slew_end) / tau_column)
    times, out = chain_response(hard_drive, taus, horizon)
    fall = settle_time(times, out, 0.0, channel.tolerance)

    # falling edge, exponential-law follower integrated, through the chain; the law's slope
    # is matched to the measured conductance, so n U_T = I_B / g
    law = exponential_law(bias, turn / THERMAL_VOLTAGE)
    fall_times, errors = column_fall(channel.step, bias, channel.c_column, law, horizon)
    step_width = fall_times[1]

    def law_drive(time):
        index = min(int(time / step_width), len(errors) - 1)
        return errors[index] if time > 0 else channel.step
    times, out = chain_response(law_drive, taus, horizon)
    fall_law = settle_time(times, out, 0.0, channel.tolerance)

    # rising edge: no slew, the column pole then the chain
    times, out = chain_response(lambda t: channel.step if t <= 0 else 0.0,
                                [tau_column] + taus, horizon)
    rise = settle_time(times, out, 0.0, channel.tolerance)
    return {
        "bias_ua": bias * 1e6,
        "gm_us": conductance * 1e6,
        "tau_ns": tau_column * 1e9,
        "turn_mv": turn * 1e3,
        "slew_v_per_us": bias / channel.c_column * 1e-6,
        "fall_hard_us": fall_hard * 1e6,
        "fall_us": fall * 1e6,
        "fall_law_us": fall_law * 1e6,
        "rise_us": rise * 1e6,
    }


# g and C at 5 uA from benches/column.sp (signoff sim, schematic) at each corner; r_series
# from the row-select drop in benches/pixel_transfer.sp (4-6 mV at 5 uA) plus half the
# 1.76 kohm ladder at the corner's sheet resistance and temperature; r_switch and tau_buffer
# from the sample-and-hold and buffer block runs (ss_hot: the same track setup as
# benches/column.sp, a 1 uA step into the hold node and an AC probe at the output).
CORNERS = {
    "tt": Channel("tt", c_column=4.13e-12, g_column=75.5e-6, bias=5e-6, r_series=1.75e3,
                  r_switch=4e3, c_hold=1.0e-12, tau_buffer=8e-9),
    "ss_cold": Channel("ss_cold", c_column=4.42e-12, g_column=81.4e-6, bias=5e-6,
                       r_series=1.62e3, r_switch=5.8e3, c_hold=1.0e-12,
                       tau_buffer=10e-9),
    "ss_hot": Channel("ss_hot", c_column=4.30e-12, g_column=66.8e-6, bias=5e-6,
                      r_series=2.40e3, r_switch=4.4e3, c_hold=1.0e-12,
                      tau_buffer=4.5e-9),
    "ff_hot": Channel("ff_hot", c_column=3.88e-12, g_column=69.3e-6, bias=5e-6,
                      r_series=1.92e3, r_switch=3e3, c_hold=1.0e-12,
                      tau_buffer=6e-9),
}

CLOCK_HZ = 20e6
MARGIN = 1.3


def sample_counts(fall_us, rise_us, clock_hz=CLOCK_HZ, margin=MARGIN):
    """Sample windows in clock counts: the slowest corner's settling plus 30 %."""
    period_us = 1e6 / clock_hz
    return {
        "reset_sample": math.ceil(margin * rise_us / period_us),
        "signal_sample": math.ceil(margin * fall_us / period_us),
    }


def table(biases, corners=CORNERS):
    rows = []
    for name, channel in corners.items():
        for bias in biases:
            rows.append((name, budget(channel, bias)))
    return rows


def format_table(rows):
    header = ("| corner | I_B (uA) | gm (uS) | tau (ns) | I_B/gm (mV) | slew (V/us) "
              "| fall, hard turn (us) | fall, with chain (us) | fall, exponential law (us) "
              "| rise (us) |")
    lines = [header, "|" + "---|" * 10]
    for name, row in rows:
        lines.append(
            f"| {name} | {row['bias_ua']:.1f} | {row['gm_us']:.0f} | {row['tau_ns']:.1f} "
            f"| {row['turn_mv']:.1f} | {row['slew_v_per_us']:.2f} | {row['fall_hard_us']:.3f} "
            f"| {row['fall_us']:.3f} | {row['fall_law_us']:.3f} | {row['rise_us']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bias-ua", type=float, nargs="+", default=[3, 4, 5, 6, 8])
    parser.add_argument("--chosen-ua", type=float, default=5.0)
    parser.add_argument("--measured-fall-us", type=float, default=0.0,
                        help="slowest simulated falling settle, timed from the transfer")
    parser.add_argument("--measured-rise-us", type=float, default=0.0,
                        help="slowest simulated rising settle, timed from reset on")
    args = parser.parse_args(argv)
    print(format_table(table([b * 1e-6 for b in args.bias_ua])))
    worst = [budget(channel, args.chosen_ua * 1e-6) for channel in CORNERS.values()]
    fall = max([row["fall_law_us"] for row in worst] + [args.measured_fall_us])
    rise = max([row["rise_us"] for row in worst] + [args.measured_rise_us])
    counts = sample_counts(fall, rise)
    print()
    print(f"chosen I_B = {args.chosen_ua:.1f} uA: slowest fall {fall:.3f} us, "
          f"slowest rise {rise:.3f} us (estimate, or the simulated figure where larger)")
    print(f"sample windows at {CLOCK_HZ / 1e6:.0f} MHz with {MARGIN:.1f}x margin: "
          f"reset sample (reset and sample) {counts['reset_sample']} cycles, "
          f"signal sample (transfer and sample) {counts['signal_sample']} cycles")


if __name__ == "__main__":
    main()
