"""Settling times of the readout bench, read from the waveform that its deck writes.

The deck writes a table (ngspice wrdata with wr_singlescale and wr_vecnames): a header of
vector names, then one row of numbers per time point.  A falling step starts at the rising edge
of one marker (TX: charge transfer), a rising step at the falling edge of another (RST_N: reset
on).  Each step ends where the next marker edge begins, and its size is read from `lead`
seconds before its own edge to its final value, the output averaged over the last `tail`
seconds of the window.  The settling time is the last moment the output lies more than the
tolerance from that final value.  A step whose output still moves by more than the tolerance
over the last tenth of its window has no final value inside it, and fails.
"""

import argparse
import math
import os
import sys


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Columns of a wrdata table as lists of floats, keyed by vector name."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: waveform file is missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.strip() for line in handle]
    lines = [line for line in lines if line and not line.startswith(("#", "*"))]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in the header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(names)} "
                "(truncated or garbled)")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: line {number}: non-finite value '{field}'")
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 10:
        raise WaveformError(f"{path}: only {len(time)} time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase (garbled)")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, level, direction):
    """Times where values cross level upward ('rise') or downward ('fall'), interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        upward = before < level <= after
        downward = before > level >= after
        if (direction == "rise" and upward) or (direction == "fall" and downward):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


# share of a step's window, at its end, over which the output must already be still
LATE_SHARE = 0.1


def settle_after(time, values, start, end, tolerance, tail):
    """Final value and settling time of values over [start, end)."""
    window = [(t, v) for t, v in zip(time, values) if start <= t < end]
    if len(window) < 10:
        raise WaveformError(f"step window {start:.3e}..{end:.3e} s holds too few points")
    late = [v for t, v in window if t >= end - LATE_SHARE * (end - start)]
    if len(late) >= 2 and max(late) - min(late) > tolerance:
        raise WaveformError(
            f"step at {start * 1e6:.3f} us still moves {(max(late) - min(late)) * 1e3:.2f} mV "
            f"over the last {LATE_SHARE * (end - start) * 1e9:.0f} ns of its "
            f"{(end - start) * 1e6:.3f} us window, more than the {tolerance * 1e3:g} mV "
            "tolerance: not settled before the next edge")
    tail_values = [v for t, v in window if t >= end - tail] or [window[-1][1]]
    final = sum(tail_values) / len(tail_values)
    last_out = None
    for index, (t, v) in enumerate(window):
        if abs(v - final) > tolerance:
            last_out = index
    if last_out is None:
        return final, 0.0
    if last_out == len(window) - 1:
        return final, end - start
    (t0, v0), (t1, v1) = window[last_out], window[last_out + 1]
    d0, d1 = abs(v0 - final) - tolerance, abs(v1 - final) - tolerance
    share = d0 / (d0 - d1) if d0 != d1 else 0.0
    return final, t0 + share * (t1 - t0) - start


def measure(columns, output, fall_marker, rise_marker, tolerance=1e-3, tail=20e-9,
            min_step=0.1, lead=10e-9):
    """Settling of every falling and rising step; returns a dict of figures in us and mV."""
    time = columns[next(iter(columns))]
    for name in (output, fall_marker, rise_marker):
        if name not in columns:
            raise WaveformError(f"no column '{name}' in the waveform")
    out = columns[output]

    def marker_edges(name, direction):
        values = columns[name]
        level = 0.5 * (min(values) + max(values))
        return crossings(time, values, level, direction)

    falls = [(t, "fall") for t in marker_edges(fall_marker, "rise")]
    rises = [(t, "rise") for t in marker_edges(rise_marker, "fall")]
    events = sorted(falls + rises)
    if not falls or not rises:
        raise WaveformError("the waveform needs at least one falling and one rising step")
    results = {"fall": [], "rise": []}
    for index, (start, kind) in enumerate(events):
        end = events[index + 1][0] if index + 1 < len(events) else time[-1]
        initial = _value_at(time, out, start - lead)
        final, settle = settle_after(time, out, start, end, tolerance, tail)
        change = final - initial
        if kind == "fall" and change > -min_step:
            raise WaveformError(
                f"step at {start * 1e6:.3f} us should fall by at least {min_step * 1e3:.0f} mV "
                f"but moves {change * 1e3:+.1f} mV (swapped edge?)")
        if kind == "rise" and change < min_step:
            raise WaveformError(
                f"step at {start * 1e6:.3f} us should rise by at least {min_step * 1e3:.0f} mV "
                f"but moves {change * 1e3:+.1f} mV (swapped edge?)")
        results[kind].append((settle, abs(change)))
    fall = max(results["fall"])
    rise = max(results["rise"])
    return {
        "settle_fall_us": fall[0] * 1e6,
        "settle_rise_us": rise[0] * 1e6,
        "settle_us": max(fall[0], rise[0]) * 1e6,
        "step_fall_mv": fall[1] * 1e3,
        "step_rise_mv": rise[1] * 1e3,
    }


def _value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling figures of a readout waveform.")
    parser.add_argument("waveform")
    parser.add_argument("--output", action="append",
                        help="output column (default outs); give several for the worst of them")
    parser.add_argument("--fall-marker", default="tx")
    parser.add_argument("--rise-marker", default="rst_n")
    parser.add_argument("--tolerance", type=float, default=1e-3)
    args = parser.parse_args(argv)
    outputs = args.output or ["outs"]
    try:
        columns = read_waveform(args.waveform)
        figures = worst(columns, outputs, args.fall_marker, args.rise_marker, args.tolerance)
    except WaveformError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def worst(columns, outputs, fall_marker, rise_marker, tolerance=1e-3):
    """The figures of the output that settles last; with several outputs, also its place in
    the list (1 for the first) as worst_output. Every output must have settled."""
    measured = [measure(columns, output, fall_marker, rise_marker, tolerance)
                for output in outputs]
    place = max(range(len(outputs)), key=lambda k: measured[k]["settle_us"])
    figures = dict(measured[place])
    if len(outputs) > 1:
        figures["settle_fall_us"] = max(one["settle_fall_us"] for one in measured)
        figures["settle_rise_us"] = max(one["settle_rise_us"] for one in measured)
        figures["worst_output"] = place + 1
    return figures


if __name__ == "__main__":
    sys.exit(main())
