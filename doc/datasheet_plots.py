"""Generator of the datasheet's plots and key-parameter table (doc/datasheet_plots.py).

    python doc/datasheet_plots.py RUN_DIR OUT_DIR [--run TEXT] [--wake-from DIR] [--wake-run TEXT]

RUN_DIR is a signoff output folder (build/signoff/raikol). The generator reads its
spec/values.csv and what the benches wrote in spec/BENCH/CORNER/, and writes into OUT_DIR:

    datasheet_settling.png   both settling edges at the worst corner for the settle row
    datasheet_linearity.png  CDS output and INL against the floating-diffusion signal
    datasheet_wakeup.png     the sequencer's lines and the two outputs after wake, at tt
    datasheet_offset.png     offset histogram of the mismatch set, with its sigma
    datasheet_sequence.png   timing diagram of one row, from the same waveform

and the key-parameter table of OUT_DIR/datasheet.md, between its two marker comments. Every
input is read and checked before anything is drawn: a missing or garbled file, a missing
column, or a figure that disagrees with values.csv stops it with a message and exit code 1.
--run names the run in every figure and in the table; --wake-from takes the channel bench's
wake.txt from another output folder (a signoff sim of the channel bench), named by --wake-run.
"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from raikol import linearity, settling  # noqa: E402

CONFIG = ROOT / "signoff" / "raikol.toml"
SEQUENCER = ROOT / "rtl" / "raikol_sequencer.sv"
SEQUENCED_BENCH = ROOT / "benches" / "common" / "sequenced.sp"
DEFAULT_RUN = "signoff run of signoff/raikol.toml, commit <to be filled>"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["fd_mv", "cds_mv", "inl_mv"]
MODEL_LEVELS = 64
WAKE_CORNER = "tt"
WAKE_COLUMNS = ["wake", "bias_en", "pre", "rst_n", "tx", "sel", "shr", "shs", "ready", "outr", "outs"]
CORE = ["raikol_bias", "raikol_sink", "raikol_sh", "raikol_buffers"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#17becf", "ss_hot": "#d62728", "ff_hot": "#2ca02c"}
TABLE_BEGIN = "<!-- key parameters: begin -->"
TABLE_END = "<!-- key parameters: end -->"
TOLERANCE_V = 1e-3       # the settle row's band, as raikol.settling uses it
PNG_SIZE = (6.4, 4.0)    # inches at 100 dpi: 640 x 400 px
PNG_DPI = 100
REST = " (pixel, column, drivers: schematic)"


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# readers

def read_values(path):
    """Rows of a signoff values.csv as dicts, value as float, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: values table is missing")
    with open(path, encoding="utf-8", errors="replace", newline="") as handle:
        lines = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not lines:
        raise DatasheetError(f"{path}: values table is empty")
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header must be '{','.join(VALUES_HEADER)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected 5")
        record = dict(zip(VALUES_HEADER, fields))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(record["value"]):
            raise DatasheetError(f"{path}: line {number}: value is not finite")
        rows.append(record)
    if not rows:
        raise DatasheetError(f"{path}: values table has no rows")
    return rows


def row_values(rows, name):
    """{where: value} of one row, in file order; the row must be present."""
    found = {record["where"]: record["value"] for record in rows if record["row"] == name}
    if not found:
        raise DatasheetError(f"values.csv has no row '{name}'")
    return found


def worst_corner(rows, name, corners):
    """(corner, value) of the largest value of a row over the named corners."""
    values = {where: value for where, value in row_values(rows, name).items() if where in corners}
    if not values:
        raise DatasheetError(f"row '{name}' has no value at any of {', '.join(corners)}")
    corner = max(values, key=values.get)
    return corner, values[corner]


def read_table(path, columns):
    """A wrdata table (header of vector names) as columns; the named ones must be there."""
    try:
        table = settling.read_waveform(str(path))
    except settling.WaveformError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in columns if name not in table]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} (has {', '.join(table)})")
    return table


def read_corners():
    """Corner names in the order of the specification."""
    corners = [corner["name"] for corner in read_config()["corner"]]
    if not corners:
        raise DatasheetError(f"{CONFIG}: no corners")
    return corners


def read_config():
    """signoff/raikol.toml with its included limits file; each [[spec]] notes where it stood."""
    def load(path):
        try:
            with open(path, "rb") as handle:
                return tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"{path}: configuration is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    own = load(CONFIG)
    limits = load(ROOT / own["include"])
    for spec in own.get("spec", []):
        spec["own"] = True
    return {"corner": limits.get("corner", []) + own.get("corner", []),
            "spec": limits.get("spec", []) + own.get("spec", [])}


def core_source(run_dir):
    """'extracted core' when the drawn core's netlists in the run are Magic extractions."""
    kinds = set()
    for cell in CORE:
        extracted = Path(run_dir) / "netlists" / f"{cell}.spice"
        schematic = Path(run_dir) / "netlists" / f"{cell}.schematic.spice"
        if extracted.is_file():
            with open(extracted, encoding="ascii", errors="replace") as handle:
                first = handle.readline()
            if "extracted" not in first:
                raise DatasheetError(f"{extracted}: first line does not say it is extracted")
            kinds.add("extracted core")
        elif schematic.is_file():
            kinds.add("schematic")
        else:
            raise DatasheetError(f"{Path(run_dir) / 'netlists'}: no netlist of {cell}")
    if len(kinds) != 1:
        raise DatasheetError("the drawn core is part extracted, part schematic in this run")
    return kinds.pop()


def bench_source(run_dir, bench, core):
    """The source of a bench's figures: the core's source when the bench holds the core."""
    folders = sorted((Path(run_dir) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"{Path(run_dir) / 'spec' / bench}: no run of bench {bench}")
    with open(folders[0], encoding="ascii", errors="replace") as handle:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    # a bench may hold some of the drawn leaves (the column-spread bench: the bias and the
    # sinks); every drawn leaf in a run has the same source
    held = [cell for cell in CORE if cell in cells]
    return core if held else "schematic"


def settling_at_worst(run_dir, rows, corners):
    """Both edges of the readout waveform at the corner with the largest settle value."""
    corner, value = worst_corner(rows, "settle", corners)
    path = Path(run_dir) / "spec" / "readout" / corner / "readout.txt"
    table = read_table(path, ["outs", "tx", "rst_n"])
    time, out = table["time"], table["outs"]
    try:
        figures = settling.measure(table, "outs", "tx", "rst_n", TOLERANCE_V)
    except settling.WaveformError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not math.isclose(figures["settle_us"], value, rel_tol=1e-3, abs_tol=1e-3):
        raise DatasheetError(f"{path}: settles in {figures['settle_us']:.4f} us, but values.csv "
                             f"gives {value:.4f} us at {corner} (another run?)")

    def edge(marker, direction):
        values = table[marker]
        found = settling.crossings(time, values, 0.5 * (min(values) + max(values)), direction)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} {direction} edges of {marker}, expected 1")
        return found[0]

    fall_start, rise_start = edge("tx", "rise"), edge("rst_n", "fall")
    edges = {}
    for kind, start, end in (("fall", fall_start, rise_start if rise_start > fall_start else time[-1]),
                             ("rise", rise_start, fall_start if fall_start > rise_start else time[-1])):
        final, settle = settling.settle_after(time, out, start, end, TOLERANCE_V, 20e-9)
        window = [(t - start, v) for t, v in zip(time, out) if start - 0.1e-6 <= t < end]
        edges[kind] = {"t_us": [t * 1e6 for t, _ in window],
                       "error_mv": [(v - final) * 1e3 for _, v in window],
                       "final_v": final, "settle_us": settle * 1e6}
    return {"corner": corner, "value": value, "edges": edges, "path": path}


def frame_deviations(path, inl_value):
    """FD signal, CDS output and deviation from the best-fit line, all in mV, for one corner."""
    try:
        frames = linearity.read_frames(str(path))
        figures = linearity.inl(frames)
    except linearity.FrameError as error:
        raise DatasheetError(str(error)) from None
    used = [(x, y) for x, y in frames if -0.01 <= x <= 0.4 * 1.05]
    slope, offset = linearity.fit_line(used)
    if not math.isclose(figures["inl_mv"], inl_value, rel_tol=1e-3, abs_tol=2e-3):
        raise DatasheetError(f"{path}: INL {figures['inl_mv']:.4f} mV, but values.csv gives "
                             f"{inl_value:.4f} mV (another run?)")
    return {"fd_mv": [x * 1e3 for x, _ in used], "cds_mv": [y * 1e3 for _, y in used],
            "inl_mv": [(y - slope * x - offset) * 1e3 for x, y in used]}


def read_model_ramp(path):
    """The model bench's 64-level record: header 'fd_mv cds_mv inl_mv', then 64 rows."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: model record is missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith(("#", "*"))]
    if not lines:
        raise DatasheetError(f"{path}: model record is empty")
    if lines[0] != MODEL_HEADER:
        raise DatasheetError(f"{path}: header must be '{' '.join(MODEL_HEADER)}'")
    if len(lines) - 1 != MODEL_LEVELS:
        raise DatasheetError(f"{path}: {len(lines) - 1} rows, expected {MODEL_LEVELS}")
    record = {name: [] for name in MODEL_HEADER}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise DatasheetError(f"{path}: row {number} has {len(fields)} fields, expected 3")
        for name, field in zip(MODEL_HEADER, fields):
            try:
                value = float(field)
            except ValueError:
                raise DatasheetError(f"{path}: row {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {number}: '{field}' is not finite")
            record[name].append(value)
    return record


def linearity_records(run_dir, rows, corners):
    """Transistor frames at every corner of the linearity row, and any model records."""
    inl_values = row_values(rows, "linearity")
    frames, model = {}, {}
    for corner in corners:
        if corner not in inl_values:
            continue
        frames[corner] = frame_deviations(
            Path(run_dir) / "spec" / "linearity" / corner / "frames.txt", inl_values[corner])
        ramp = Path(run_dir) / "spec" / "model" / corner / "model_ramp.txt"
        if ramp.is_file():
            model[corner] = read_model_ramp(ramp)
    if not frames:
        raise DatasheetError("the linearity row has no value at any corner")
    return frames, model


def read_offsets(run_dir, rows):
    """Per-sample offsets of the mismatch set, checked against the offset_sigma row."""
    ((where, sigma),) = row_values(rows, "offset_sigma").items()
    match = re.fullmatch(r"(\S+), sigma of (\d+) samples", where)
    if not match:
        raise DatasheetError(f"offset_sigma: cannot read corner and count from '{where}'")
    corner, count = match.group(1), int(match.group(2))
    offsets = []
    for sample in range(1, count + 1):
        log = Path(run_dir) / "spec" / "readout" / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: run log of the mismatch set is missing")
        with open(log, encoding="ascii", errors="replace") as handle:
            found = re.findall(r"^offset_mv = (\S+)\s*$", handle.read(), re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} lines 'offset_mv = ...', expected 1")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise DatasheetError(f"{log}: offset_mv '{found[0]}' is not a number") from None
    if count < 2:
        raise DatasheetError("offset_sigma: fewer than 2 samples")
    if not math.isclose(statistics.stdev(offsets), sigma, rel_tol=1e-4):
        raise DatasheetError(f"sigma of the {count} offsets is {statistics.stdev(offsets):.4f} mV, "
                             f"but values.csv gives {sigma:.4f} mV (another run?)")
    return {"corner": corner, "offsets_mv": offsets, "sigma_mv": sigma}


def sequencer_parameters():
    """The sequencer's cycle counts from its RTL, and the bench clock's period."""
    if not SEQUENCER.is_file():
        raise DatasheetError(f"{SEQUENCER}: sequencer source is missing")
    text = SEQUENCER.read_text(encoding="ascii")
    cycles = {name: int(value) for name, value in
              re.findall(r"parameter\s+int\s+(\w+)_CYCLES\s*=\s*(\d+)", text)}
    for name in ("PRE", "SHUTTER", "BIAS", "RESET", "SAMPLE_R", "TRANSFER", "SAMPLE_S", "READY"):
        if name not in cycles:
            raise DatasheetError(f"{SEQUENCER}: no parameter {name}_CYCLES")
    bench = SEQUENCED_BENCH.read_text(encoding="ascii")
    period = re.search(r"^\.param cycle = (\d+(?:\.\d+)?)n\s*$", bench, re.MULTILINE)
    if not period:
        raise DatasheetError(f"{SEQUENCED_BENCH}: no '.param cycle = ...n'")
    return cycles, float(period.group(1)) * 1e-9


def line_edges(table, name):
    """Times a control line leaves its level: rising at 10 %, falling at 90 % of its swing.

    The drivers' delays differ little at that point, while RST_N's release is slowed on
    purpose, so its half-swing point lags by a third of a cycle."""
    values, time = table[name], table["time"]
    low, high = min(values), max(values)
    if high - low < 0.5:
        raise DatasheetError(f"wake.txt: line {name} never switches")
    return (settling.crossings(time, values, low + 0.1 * (high - low), "rise"),
            settling.crossings(time, values, low + 0.9 * (high - low), "fall"))


def wake_records(wake_dir, rows):
    """The wake-up waveform at tt and the durations of one row, checked against the RTL."""
    path = Path(wake_dir) / "spec" / "channel" / WAKE_CORNER / "wake.txt"
    table = read_table(path, WAKE_COLUMNS)
    wakeup = row_values(rows, "wakeup")
    if WAKE_CORNER not in wakeup:
        raise DatasheetError(f"the wakeup row has no value at {WAKE_CORNER}")
    edges = {name: line_edges(table, name) for name in WAKE_COLUMNS[:-2]}
    time = table["time"]
    half = settling.crossings(time, table["wake"], 0.5 * max(table["wake"]), "rise")
    if len(half) != 1:
        raise DatasheetError(f"{path}: {len(half)} rising edges of wake, expected 1")
    t_wake = half[0]
    holds = settling.crossings(time, table["shs"], 0.5 * max(table["shs"]), "fall")
    t_first = t_wake + wakeup[WAKE_CORNER] * 1e-6
    if not any(abs(hold - t_first) < 5e-9 for hold in holds):
        raise DatasheetError(f"{path}: the wakeup figure {wakeup[WAKE_CORNER]:.4f} us falls on no "
                             "signal-sample hold edge (another run?)")

    cycles, period = sequencer_parameters()
    rows_start = edges["sel"][0]
    if len(rows_start) < 3:
        raise DatasheetError(f"{path}: {len(rows_start)} rows, at least 3 are needed")
    row = 1  # the second row after wake, whose rows before and after are the same
    start, end = rows_start[row], rows_start[row + 1]

    def first(times, after):
        later = [t for t in times if t > after - 10e-9]
        if not later:
            raise DatasheetError(f"{path}: a line does not switch inside row {row}")
        return later[0]

    reset_on = first(edges["rst_n"][1], start)
    reset_off = first(edges["rst_n"][0], reset_on + 20e-9)
    hold_r = first(edges["shr"][1], start)
    tx_on = first(edges["tx"][0], hold_r)
    tx_off = first(edges["tx"][1], tx_on + 20e-9)
    hold_s = first(edges["shs"][1], tx_off)
    ready_on = first(edges["ready"][0], hold_s)
    ready_off = first(edges["ready"][1], ready_on + 20e-9)
    marks = [("RESET", reset_on, reset_off, cycles["RESET"]),
             ("SAMPLE_R", reset_off, hold_r, cycles["SAMPLE_R"]),
             ("GAP", hold_r, tx_on, 1),
             ("TRANSFER", tx_on, tx_off, cycles["TRANSFER"]),
             ("SAMPLE_S", tx_off, hold_s, cycles["SAMPLE_S"]),
             ("HOLD", hold_s, ready_on, 1),
             ("READY", ready_on, ready_off, cycles["READY"]),
             ("IDLE", ready_off, end, 1)]
    states = []
    for name, begin, finish, expected in marks:
        measured = (finish - begin) / period
        if abs(measured - expected) > 0.3:
            raise DatasheetError(f"{path}: {name} lasts {measured:.2f} cycles in the waveform, "
                                 f"the sequencer's RTL gives {expected}")
        states.append((name, begin, finish, expected))
    total = sum(state[3] for state in states)
    if abs((end - start) / period - total) > 0.3:
        raise DatasheetError(f"{path}: a row lasts {(end - start) / period:.2f} cycles, "
                             f"the RTL gives {total}")
    return {"table": table, "t_wake": t_wake, "wakeup_us": wakeup[WAKE_CORNER],
            "row": row, "start": start, "end": end, "states": states, "period": period,
            "path": path}


# ---------------------------------------------------------------------------------------------
# plots

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=PNG_SIZE, dpi=PNG_DPI, **options)


def finish(figure, png, footer):
    figure.text(0.005, 0.005, footer, fontsize=6, color="#555555", ha="left", va="bottom")
    figure.savefig(png, dpi=PNG_DPI, metadata={"Software": "doc/datasheet_plots.py",
                                               "Description": footer})
    plt.close(figure)


def plot_settling(record, png, run, source):
    figure, axes = new_figure(1, 2, sharey=True)
    titles = {"fall": "falling step, from TX rising", "rise": "rising step, from RST_N falling"}
    for axis, kind in zip(axes, ("fall", "rise")):
        edge = record["edges"][kind]
        if not edge["t_us"]:
            raise DatasheetError(f"no points in the {kind} window")
        axis.axhspan(-1, 1, color="#9ecae1", alpha=0.6, lw=0, label="1 mV band")
        axis.plot(edge["t_us"], edge["error_mv"], color=COLOURS.get(record["corner"], "k"), lw=1.1,
                  label="OUTS - final value")
        axis.axvline(edge["settle_us"], color="k", ls="--", lw=0.8)
        axis.annotate(f"{edge['settle_us']:.3f} us", (edge["settle_us"], 30), xytext=(4, 0),
                      textcoords="offset points", fontsize=7)
        axis.axvline(1.5, color="#aa0000", ls=":", lw=0.8)
        axis.annotate("limit 1.5 us", (1.5, -200), xytext=(-3, 0), textcoords="offset points",
                      fontsize=7, ha="right", color="#aa0000")
        axis.set_yscale("symlog", linthresh=1)
        axis.set_xlim(-0.1, min(1.6, max(edge["t_us"])))
        axis.set_xlabel("time from the edge (us)", fontsize=8)
        axis.set_title(f"{titles[kind]}, final {edge['final_v']:.3f} V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, lw=0.5)
    axes[0].set_ylabel("OUTS - final value (mV, linear within 1 mV)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Settling of a 400 mV column step at {record['corner']}, the worst corner "
                    f"for settle ({record['value']:.3f} us); {source}", fontsize=8.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, png, f"{run}; spec/readout/{record['corner']}/readout.txt; {source}{REST}")


def plot_linearity(frames, model, corners, png, run, source):
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for corner in corners:
        if corner not in frames:
            continue
        colour = COLOURS.get(corner, "k")
        record = frames[corner]
        top.plot(record["fd_mv"], record["cds_mv"], "o-", ms=3, lw=0.8, color=colour, label=corner)
        bottom.plot(record["fd_mv"], record["inl_mv"], "o-", ms=3, lw=0.8, color=colour)
        if corner in model:
            ramp = model[corner]
            top.plot(ramp["fd_mv"], ramp["cds_mv"], "--", lw=0.8, color=colour)
            bottom.plot(ramp["fd_mv"], ramp["inl_mv"], "--", lw=0.8, color=colour)
    handles, labels = top.get_legend_handles_labels()
    handles.append(Line2D([], [], color="k", marker="o", ms=3, lw=0.8))
    labels.append(f"transistors ({source}), 10 frames")
    missing = [corner for corner in frames if corner not in model]
    if model:
        handles.append(Line2D([], [], color="k", ls="--", lw=0.8))
        labels.append("model, 64-level ramp")
    if missing:
        handles.append(Line2D([], [], color="none"))
        labels.append("model records (spec/model/CORNER/model_ramp.txt): "
                      + ("not in this run" if not model else "not at " + ", ".join(missing)))
    top.legend(handles, labels, fontsize=6, loc="upper left", ncol=2)
    top.set_ylabel("CDS output (mV)", fontsize=8)
    bottom.set_ylabel("from best-fit line (mV)", fontsize=8)
    bottom.set_xlabel("floating-diffusion signal (mV)", fontsize=8)
    bottom.axhline(0, color="k", lw=0.5)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, lw=0.5)
    worst = max(frames, key=lambda c: max(abs(v) for v in frames[c]["inl_mv"]))
    inl = max(abs(v) for v in frames[worst]["inl_mv"])
    top.set_title(f"CDS output and INL over a 400 mV swing: the transistors' INL at most "
                  f"{inl:.2f} mV ({worst}), limit 8 mV", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, png, f"{run}; spec/linearity/CORNER/frames.txt; {source}{REST}")


LANE_NAMES = {"wake": "WAKE", "bias_en": "BIAS_EN, EN", "pre": "PRE", "rst_n": "RST_N",
              "tx": "TX", "sel": "SEL", "shr": "SHR", "shs": "SHS", "ready": "READY"}


def draw_lanes(axis, table, names, t0, t1, origin, scale):
    """Each line as a lane, scaled to its own high level; x is (time - origin) * scale."""
    time = table["time"]
    window = [index for index, t in enumerate(time) if t0 <= t <= t1]
    if len(window) < 10:
        raise DatasheetError("the plotted window holds too few points")
    xs = [(time[i] - origin) * scale for i in window]
    for lane, name in enumerate(names):
        values = table[name]
        high = max(values)
        base = len(names) - 1 - lane
        axis.plot(xs, [base + 0.75 * values[i] / high for i in window], lw=0.9, color="#333333")
        axis.text(-0.01, base + 0.35, LANE_NAMES[name], transform=axis.get_yaxis_transform(),
                  ha="right", va="center", fontsize=7)
    axis.set_yticks([])
    axis.set_ylim(-0.2, len(names))
    axis.set_xlim(xs[0], xs[-1])
    return window, xs


def plot_wake(record, png, run, source):
    table, t_wake = record["table"], record["t_wake"]
    t0, t1 = t_wake - 0.25e-6, record["end"] + 0.2e-6
    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    window, xs = draw_lanes(top, table, WAKE_COLUMNS[:-2], t0, t1, t_wake, 1e6)
    first = record["wakeup_us"]
    for axis in (top, bottom):
        axis.axvline(0, color="#888888", ls=":", lw=0.8)
        axis.axvline(first, color="#aa0000", ls="--", lw=0.8)
        axis.tick_params(labelsize=7)
    bottom.plot(xs, [table["outr"][i] for i in window], lw=0.9, label="OUTR")
    bottom.plot(xs, [table["outs"][i] for i in window], lw=0.9, label="OUTS")
    bottom.annotate(f"first settled sample\n{first:.2f} us after wake", (first, 0.05),
                    xycoords=("data", "axes fraction"), xytext=(-4, 0), textcoords="offset points",
                    ha="right", va="bottom", fontsize=7, color="#aa0000")
    bottom.set_ylabel("V", fontsize=8)
    bottom.set_xlabel("time from wake rising (us)", fontsize=8)
    bottom.legend(fontsize=7, loc="upper right", ncol=2)
    bottom.grid(alpha=0.3, lw=0.5)
    top.set_title(f"Wake-up at {WAKE_CORNER}, rows 0 (lit) and 1 (dark): the lines at the channel; "
                  f"{source}", fontsize=8)
    figure.tight_layout(rect=(0.06, 0.03, 1, 1))
    finish(figure, png, f"{run}; spec/channel/{WAKE_CORNER}/wake.txt; {source}{REST}")


def plot_offsets(record, png, run, source):
    offsets = record["offsets_mv"]
    if not offsets:
        raise DatasheetError("no offsets to draw")
    mean = statistics.mean(offsets)
    sigma = record["sigma_mv"]
    figure, axis = new_figure()
    axis.hist(offsets, bins=12, color="#6baed6", edgecolor="#2171b5")
    axis.axvline(mean, color="k", lw=0.9)
    for side in (-1, 1):
        axis.axvline(mean + side * sigma, color="k", ls="--", lw=0.8)
    axis.annotate(f"mean {mean:.2f} mV (solid)\nsigma {sigma:.2f} mV (dashed: mean +- sigma)\n"
                  "limit on sigma: 4 mV", (0.02, 0.95), xycoords="axes fraction", va="top",
                  fontsize=7)
    axis.set_xlabel("CDS offset of a dark frame, OUTR - OUTS (mV)", fontsize=8)
    axis.set_ylabel("runs", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, lw=0.5)
    axis.set_title(f"CDS offset of the {len(offsets)}-run mismatch set at {record['corner']}; "
                   f"{source}", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, png, f"{run}; offset_mv in spec/readout/{record['corner']}_sample_N/run.log; "
           f"{source}{REST}")


def plot_sequence(record, png, run, source):
    table, period = record["table"], record["period"]
    start, end = record["start"], record["end"]
    names = ["sel", "rst_n", "shr", "tx", "shs", "ready"]
    figure, axis = new_figure()
    draw_lanes(axis, table, names, start - 2 * period, end + 2 * period, start, 1 / period)
    shade = ["#eeeeee", "#ffffff"]
    for index, (name, begin, finish_t, cycles) in enumerate(record["states"]):
        x0, x1 = (begin - start) / period, (finish_t - start) / period
        axis.axvspan(x0, x1, color=shade[index % 2], zorder=0)
        axis.text(0.5 * (x0 + x1), len(names) + (0.4 if index % 2 else -0.05), f"{name} {cycles}",
                  ha="center", va="bottom", fontsize=6)
    axis.set_ylim(-0.2, len(names) + 0.8)
    axis.set_xticks(range(0, 45, 4))
    axis.grid(axis="x", alpha=0.3, lw=0.5)
    axis.set_xlabel(f"clock cycles of {period * 1e9:.0f} ns from SEL rising", fontsize=8)
    axis.tick_params(labelsize=7)
    total = sum(state[3] for state in record["states"])
    axis.set_title(f"One row, {total} cycles ({total * period * 1e6:.3g} us): row {record['row']} "
                   f"after wake at {WAKE_CORNER}, simulated; states and cycles as in the RTL",
                   fontsize=8)
    figure.tight_layout(rect=(0.06, 0.03, 1, 1))
    finish(figure, png, f"{run}; spec/channel/{WAKE_CORNER}/wake.txt; {source}{REST}")


# ---------------------------------------------------------------------------------------------
# key-parameter table

# (row, parameter, decimals, unit shown[, source where the run's netlists do not tell it])
KEY_ROWS = [
    ("settle", "settling, worse edge, 400 mV column step to 1 mV", 3, None),
    ("settle_mismatch", "settling, {count}-run mismatch set at {corner}", 3, None),
    ("offset_sigma", "CDS offset sigma, {count}-run mismatch set at {corner}", 2, None),
    ("linearity", "INL over a 400 mV floating-diffusion swing", 2, None),
    ("review_unequal_linearity", "INL, vddd at 1.62 V and at 1.98 V, the worse", 2, None),
    ("function", "CDS gain, whole channel with its sequencer", 3, None),
    ("review_unequal_supplies", "CDS gain, vddd at the other end of its range", 3, None),
    ("wakeup", "wake-up, wake input to the first settled sample", 3, None),
    ("review_first_row", "first row after wake against a long-window reference", 2, None),
    ("review_adc_spread", "ADC reads at 20, 50 and 90 % of its window, spread", 3, None),
    ("review_adc_settled", "ADC reads of the steady lit rows against the reference", 2, None),
    ("active_power", "active power, bench reference included", 1, None),
    ("powerdown_current", "power-down current, analog supply", 2, None),
    ("review_unpowered", "power-down current, vddd at 0 V", 2, None),
    ("review_powerdown_budget", "power-down current, analog supply, the channel's own budget", 2,
     None),
    ("review_row_vdd_off_pixel", "VDD_PIX current a column, VDD at 0 V, a row running", 2, None),
    ("review_row_vdd_off_forward", "forward bias between the domains, VDD at 0 V, a row running",
     3, None),
    ("review_row_pixel_off_forward",
     "forward bias between the domains, VDD_PIX at 0 V, a row running", 3, None),
    ("review_power_up_order", "forward bias between the domains, either power-up order", 3, None),
    ("review_black_sun", "black sun: CDS with a sun of 1 nA to 1 uA above the frame without", 1,
     None),
    ("review_clamp_reset", "anti-eclipse clamp's share of a normal reset sample", 3, None),
    ("noise", "output noise, an estimate from .noise", 0, "uV rms"),
    ("budget_column_tau", "column time constant at the sink, 5 uA", 1, None),
    ("review_array_settle", "group of eight: whole lit row, worst column's settling", 3, None),
    ("review_array_wake", "group of eight: wake-up to a first row settled in every column", 3,
     None),
    ("review_array_power", "group of eight: active power a column, bias shared", 1, None),
    ("review_array_powerdown", "group of eight: power-down current a column", 2, None),
    ("review_column_spread", "group of eight: column current sigma against the group, "
     "{count}-run mismatch set at {corner}", 2, None),
    ("review_reset_release", "RST_N release edge, 10 to 90 %", 1, None),
    ("model_agreement", "model's falling-step settling against the extracted transistors", 1, None,
     "model against extracted core"),
    ("model_linearity", "model's 64-level INL against the transistors' 12-frame INL", 2, None,
     "model against extracted core"),
    ("sequencer_bench", "sequencer bench failures, around the model", 0, None,
     "RTL in Icarus, model at tt"),
    ("sequencer_reset", "sequencer outputs unknown after reset", 0, None, "RTL in Icarus"),
    ("flow_setup_slack", "sequencer setup slack, slow and fast corners, 5 % derate", 2, None,
     "routed sequencer, sky130hd"),
    ("flow_hold_slack", "sequencer hold slack, slow and fast corners, 5 % derate", 2, None,
     "routed sequencer, sky130hd"),
    ("flow_violations", "sequencer detailed-routing violations", 0, None,
     "routed sequencer, sky130hd"),
]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = f"at least {low:g}"
    if spec.get("stretch"):
        text += " (stretch)"
    elif spec.get("own"):
        text += " (own row)"
    return text


def placeholder(parameter, unit, limit, corners):
    """A marked row for a figure that this run does not hold (the model's, until it is built)."""
    return table_row([f"**placeholder:** {parameter}", "to be filled", "to be filled",
                      "to be filled", unit, limit] + [""] * len(corners) + ["model, not in this run"])


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def key_table(run_dir, rows, corners, model, run, source):
    """The key-parameter table's lines: a note that it is generated, then the rows."""
    specs = {spec["name"]: spec for spec in read_config()["spec"]}
    head = ["parameter", "min", "typ", "max", "unit", "limit"] + corners + ["source"]
    lines = [table_row(head), "|" + "---|" * len(head)]
    blank = [""] * len(corners)
    for name, parameter, decimals, unit_shown, *source_given in KEY_ROWS:
        if name not in specs:
            raise DatasheetError(f"{CONFIG}: no [[spec]] row '{name}'")
        spec = specs[name]
        bench = spec["figure"].split(".")[0]
        unit, limit = unit_shown or spec.get("unit", ""), limit_text(spec)
        found = [record for record in rows if record["row"] == name]
        if not found:
            if bench != "model":
                raise DatasheetError(f"values.csv has no row '{name}'")
            # a model row absent from the run: marked, never filled in
            lines.append(placeholder(parameter, unit, limit, corners))
            continue
        row_source = source_given[0] if source_given else bench_source(run_dir, bench, source)

        def fmt(value):
            return f"{value:.{decimals}f}"

        wheres = [record["where"] for record in found]
        samples = [re.fullmatch(r"(\S+) sample (\d+)", where) for where in wheres]
        sigmas = [re.fullmatch(r"(\S+), sigma of (\d+) samples", where) for where in wheres]
        sigma = sigmas[0]
        if all(samples):
            # every run of a mismatch set: its spread
            values = [record["value"] for record in found]
            text = parameter.format(count=len(values), corner=samples[0].group(1))
            lines.append(table_row([text, fmt(min(values)), "", fmt(max(values)), unit, limit]
                                   + blank + [row_source]))
            continue
        if sigma and len(found) == 1:
            text = parameter.format(count=sigma.group(2), corner=sigma.group(1))
            lines.append(table_row([text, "", fmt(found[0]["value"]), "", unit, limit]
                                   + blank + [row_source]))
            continue
        if all(sigmas):
            # a mismatch set's sigma at each of several corners
            per_corner = {match.group(1): record["value"] for match, record in zip(sigmas, found)}
            if not set(per_corner) <= set(corners):
                raise DatasheetError(f"values.csv: row '{name}' at unknown places {wheres}")
            values = list(per_corner.values())
            text = parameter.format(count=sigma.group(2), corner="each corner")
            lines.append(table_row([text, fmt(min(values)),
                                    fmt(per_corner["tt"]) if "tt" in per_corner else "",
                                    fmt(max(values)), unit, limit]
                                   + [fmt(per_corner[c]) if c in per_corner else "" for c in corners]
                                   + [row_source]))
            continue
        # one value a corner, or several where the row sweeps a parameter (at = {...}): the
        # one nearest its limit
        per_corner = {}
        for record in found:
            corner = record["where"].split()[0]
            if corner not in corners:
                raise DatasheetError(f"values.csv: row '{name}' at unknown place '{record['where']}'")
            per_corner.setdefault(corner, []).append(record["value"])
        if any(len(values) > 1 for values in per_corner.values()):
            if "max" in spec and "min" not in spec:
                per_corner = {corner: [max(values)] for corner, values in per_corner.items()}
            elif "min" in spec and "max" not in spec:
                per_corner = {corner: [min(values)] for corner, values in per_corner.items()}
            else:
                raise DatasheetError(f"row '{name}' sweeps a parameter between two limits")
        per_corner = {corner: values[0] for corner, values in per_corner.items()}
        values = [per_corner[corner] for corner in corners if corner in per_corner]
        if len(values) == 1:
            cells = ["", fmt(values[0]), ""]
        else:
            cells = [fmt(min(values)), fmt(per_corner["tt"]) if "tt" in per_corner else "",
                     fmt(max(values))]
        lines.append(table_row([parameter] + cells + [unit, limit]
                               + [fmt(per_corner[c]) if c in per_corner else "" for c in corners]
                               + [row_source]))
    # the model's INL over its 64-level ramp, from the records drawn in the linearity plot
    parameter = "INL of the model's 64-level ramp"
    if model:
        inl = {corner: max(abs(v) for v in record["inl_mv"]) for corner, record in model.items()}
        values = list(inl.values())
        cells = [f"{min(values):.2f}", f"{inl['tt']:.2f}" if "tt" in inl else "", f"{max(values):.2f}"]
        lines.append(table_row([parameter] + cells + ["mV", "none"]
                               + [f"{inl[c]:.2f}" if c in inl else "" for c in corners] + ["model"]))
    else:
        lines.append(placeholder(parameter, "mV", "none", corners))
    note = (f"Generated by `doc/datasheet_plots.py` from spec/values.csv of the {run}; "
            "do not edit between the markers.")
    return [note, ""] + lines


def datasheet_parts(datasheet):
    """The datasheet's text before the table's begin marker and after its end marker."""
    if not datasheet.is_file():
        raise DatasheetError(f"{datasheet}: datasheet is missing")
    text = datasheet.read_text(encoding="utf-8")
    if (text.count(TABLE_BEGIN) != 1 or text.count(TABLE_END) != 1
            or text.index(TABLE_BEGIN) > text.index(TABLE_END)):
        raise DatasheetError(f"{datasheet}: needs one '{TABLE_BEGIN}', then one '{TABLE_END}'")
    head, rest = text.split(TABLE_BEGIN)
    return head, rest.split(TABLE_END)[1]


def write_table(datasheet, parts, table):
    head, tail = parts
    datasheet.write_text(head + TABLE_BEGIN + "\n" + "\n".join(table) + "\n" + TABLE_END + tail,
                         encoding="utf-8")


# ---------------------------------------------------------------------------------------------

def generate(run_dir, out_dir, run=DEFAULT_RUN, wake_from=None, wake_run=None):
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    wake_dir = Path(wake_from) if wake_from else run_dir
    wake_run = wake_run or run
    if not run_dir.is_dir():
        raise DatasheetError(f"{run_dir}: run folder is missing")
    if not out_dir.is_dir():
        raise DatasheetError(f"{out_dir}: output folder is missing")
    # read and check everything before drawing anything
    corners = read_corners()
    rows = read_values(run_dir / "spec" / "values.csv")
    source = core_source(run_dir)
    wake_source = core_source(wake_dir)
    settle = settling_at_worst(run_dir, rows, corners)
    frames, model = linearity_records(run_dir, rows, corners)
    offsets = read_offsets(run_dir, rows)
    wake = wake_records(wake_dir, read_values(wake_dir / "spec" / "values.csv")
                        if wake_dir != run_dir else rows)
    table = key_table(run_dir, rows, corners, model, run, source)
    parts = datasheet_parts(out_dir / "datasheet.md")
    pngs = {name: out_dir / f"datasheet_{name}.png"
            for name in ("settling", "linearity", "wakeup", "offset", "sequence")}
    plot_settling(settle, pngs["settling"], run, source)
    plot_linearity(frames, model, corners, pngs["linearity"], run, source)
    plot_wake(wake, pngs["wakeup"], wake_run, wake_source)
    plot_offsets(offsets, pngs["offset"], run, source)
    plot_sequence(wake, pngs["sequence"], wake_run, wake_source)
    write_table(out_dir / "datasheet.md", parts, table)
    return pngs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots and key-parameter table of the datasheet.")
    parser.add_argument("run_dir", help="signoff output folder, e.g. build/signoff/raikol")
    parser.add_argument("out_dir", help="folder of datasheet.md and the PNGs, e.g. doc")
    parser.add_argument("--run", default=DEFAULT_RUN, help="the run's name in figures and table")
    parser.add_argument("--wake-from", help="output folder with spec/channel/tt/wake.txt")
    parser.add_argument("--wake-run", help="that folder's run name")
    args = parser.parse_args(argv)
    try:
        pngs = generate(args.run_dir, args.out_dir, args.run, args.wake_from, args.wake_run)
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for png in pngs.values():
        print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
