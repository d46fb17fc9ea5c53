"""Integral nonlinearity of the CDS output against the floating-diffusion signal.

The linearity deck writes one row per frame: the floating-diffusion signal (its drop from the
reset sample to the signal sample) and the differential CDS output, both in volts.  A
least-squares line is fitted over frames whose signal lies within the swing; the INL is the
largest distance of a frame from that line.
"""

import argparse
import sys


class FrameError(Exception):
    pass


def read_frames(path):
    """(signal, output) pairs from a table with a header 'frame signal output'."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip() and line[0] not in "#*"]
    except FileNotFoundError:
        raise FrameError(f"{path}: frame table is missing") from None
    if not lines:
        raise FrameError(f"{path}: frame table is empty")
    if lines[0] != ["frame", "signal", "output"]:
        raise FrameError(f"{path}: header must be 'frame signal output'")
    frames = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise FrameError(f"{path}: line {number} has {len(fields)} fields, expected 3")
        try:
            signal, output = float(fields[1]), float(fields[2])
        except ValueError:
            raise FrameError(f"{path}: line {number} is not numeric") from None
        frames.append((signal, output))
    if len(frames) < 3:
        raise FrameError(f"{path}: {len(frames)} frames, at least 3 are needed")
    return frames


def fit_line(frames):
    count = len(frames)
    mean_x = sum(x for x, _ in frames) / count
    mean_y = sum(y for _, y in frames) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in frames)
    if sxx == 0:
        raise FrameError("every frame has the same signal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in frames) / sxx
    return slope, mean_y - slope * mean_x


def inl(frames, swing=0.4):
    """Gain, offset and the worst deviation (signed) from the best-fit line."""
    used = [(x, y) for x, y in frames if -0.01 <= x <= swing * 1.05]
    if len(used) < 3:
        raise FrameError(f"fewer than 3 frames within the {swing * 1e3:.0f} mV swing")
    slope, offset = fit_line(used)
    worst = max((y - (slope * x + offset) for x, y in used), key=abs)
    span = max(x for x, _ in used) - min(x for x, _ in used)
    return {"gain": slope, "offset_mv": offset * 1e3, "inl_mv": abs(worst) * 1e3,
            "inl_signed_mv": worst * 1e3, "span_mv": span * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL of the CDS output.")
    parser.add_argument("table")
    parser.add_argument("--swing", type=float, default=0.4)
    args = parser.parse_args(argv)
    try:
        figures = inl(read_frames(args.table), args.swing)
    except FrameError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
