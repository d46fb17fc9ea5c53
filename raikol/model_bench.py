"""The model bench: the model's parameters from block runs, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from raikol import estimator, linearity, settling
from raikol.model_fit import (FitError, crossing, ekv, fit_ekv, fit_line, fit_parabola,
                              fit_series, fit_sink, read_table, series_resistance,
                              sink_current)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
BOLTZMANN_OVER_Q = 8.617333e-5
V_REF = 0.7

# FD levels of the DC transfer fits: the reset level to a 450 mV signal
SWING_TOP, SWING_BOTTOM = 0.02, 0.45


class BenchError(Exception):
    pass


# ---- decks ------------------------------------------------------------------------------------

def without_includes(path):
    return "".join(line for line in open(path, encoding="ascii")
                   if not line.lower().startswith(".include"))


def common_subcircuits():
    """The channel's top level and the bench's own subcircuits, with no includes: the blocks
    come from $SIGNOFF_NETLIST."""
    parts = [ROOT / "spice" / "raikol_channel.sp", ROOT / "benches" / "common" / "drivers.sp",
             ROOT / "benches" / "common" / "reference.sp",
             ROOT / "benches" / "common" / "photodiode.sp"]
    return "\n".join(without_includes(path) for path in parts)


def deck_text(title, body, control, corner):
    return (f"{title}\n.include {corner['header']}\n.include {corner['netlist']}\n"
            f"{common_subcircuits()}\n{body}\n{control}\n.end\n")


def block_body(name):
    lines = open(BLOCKS / f"{name}.sp", encoding="ascii").read().splitlines()
    return lines[0], "\n".join(lines[1:])


def run_deck(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text, encoding="ascii")
    log = folder / f"{name}.log"
    with open(log, "w", encoding="ascii") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=1800)
    output = log.read_text(encoding="ascii", errors="replace")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}: {errors[:3] or done.returncode}")
    return output


def echoed(output, name):
    """A 'name = value' line that a deck echoed; a missing or unreadable one fails."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise BenchError(f"the deck printed no '{name}'")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"'{name}' is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name}' is not finite")
    return value


def control(lines):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + \
        "\n".join(lines) + "\n.endc"


# ---- block runs and fits -------------------------------------------------------------------

def fd_levels(vdd):
    return [vdd - 0.025 * k for k in range(32)]


def pixel_law(corner, folder, ut, sink, fd_reset):
    """The follower law, its series resistance and the column's DC transfer at the sink's
    current, from BOT swept at each FD level."""
    vdd = corner["vdd"]
    lines = []
    for index, level in enumerate(fd_levels(vdd)):
        lines += [f"alter vfd dc = {level:.4f}", f"dc vbot 0 {vdd:.4f} 0.005",
                  f"wrdata law_pixel_{index}.txt i(vbot) v(xpix.follower)"]
    title, body = block_body("law_pixel")
    run_deck("law_pixel", deck_text(title, body, control(lines), corner), folder)
    tables = {level: read_table(folder / f"law_pixel_{index}.txt", 3)
              for index, level in enumerate(fd_levels(vdd))}
    transfer = pixel_transfer(tables, sink["sweep"])
    swing = ((transfer["fd"] <= fd_reset + SWING_TOP)
             & (transfer["fd"] >= fd_reset - SWING_BOTTOM))
    if swing.sum() < 8:
        raise BenchError(f"only {int(swing.sum())} FD levels within the swing")
    gates = np.concatenate([np.full(table[0].size, level) for level, table in tables.items()])
    currents = np.concatenate([table[1] for table in tables.values()])
    sources = np.concatenate([table[2] for table in tables.values()])
    # the transfer at the fitted sink's current, so that law and sink together give the
    # transistors' column levels
    bias = np.array([sink_model(sink, level) for level in transfer["column"][swing]])
    law, rms = fit_ekv(gates, sources, currents, ut, 0.01 * sink["ib"], 5.0 * sink["ib"],
                       transfer=(transfer["fd"][swing], transfer["source"][swing], bias))
    series, series_rms = fit_series(transfer["column"][swing],
                                    transfer["source"][swing] - transfer["column"][swing], bias)
    sweeps = {level: table[:2] for level, table in tables.items()}
    return {"law": law, "rms": rms, "series": series, "series_rms": series_rms,
            "sweeps": sweeps, "transfer": transfer}


def pixel_transfer(tables, sink_sweep):
    """At each FD level: the column and follower source levels where the follower carries the
    swept sink's current, and that current."""
    sink_voltage, sink_current = sink_sweep
    rows = []
    for level, (bottom, current, source) in sorted(tables.items()):
        excess = current - np.interp(bottom, sink_voltage, sink_current)
        try:
            column = crossing(bottom, excess)
        except FitError:
            continue
        rows.append((level, column, float(np.interp(column, bottom, source)),
                     float(np.interp(column, bottom, current))))
    if len(rows) < 4:
        raise BenchError(f"the follower carries the sink's current at only {len(rows)} FD levels")
    table = np.array(rows).T
    return dict(zip(("fd", "column", "source", "current"), table))


def swept_conductance(sweeps, fd, current):
    """The conductance into the column bottom at a current, from the sweep at the nearest FD
    level (V_bot falls as the current rises)."""
    level = min(sweeps, key=lambda value: abs(value - fd))
    bottom, flowing = sweeps[level]
    order = np.argsort(flowing)
    low = np.interp(0.98 * current, flowing[order], bottom[order])
    high = np.interp(1.02 * current, flowing[order], bottom[order])
    if not low > high:
        raise BenchError(f"the sweep at FD {level:.3f} V does not cross {current:.2e} A")
    return 0.04 * current / (low - high), level


def law_conductance(law, series, ut, fd, bottom):
    return (law_current(law, series, ut, fd, bottom - 1e-4)
            - law_current(law, series, ut, fd, bottom + 1e-4)) / 2e-4


def matched_series(law, series, ut, sweeps, fd, current):
    """The series resistance with R_0 moved so that the law has the swept conductance at the
    signal level; G_sel and V_on keep the swept drop's slope over the swing."""
    conductance, _ = swept_conductance(sweeps, fd, current)

    def excess(r0):
        moved = {**series, "r0": r0}
        return law_conductance(law, moved, ut, fd, law_level(law, moved, ut, fd, current)) \
            - conductance

    low = 1.0 - float(series_resistance({**series, "r0": 0.0},
                                        law_level(law, series, ut, fd, current)))
    high = low + 1e5
    if not excess(low) > 0.0:
        raise BenchError(f"the law's own conductance is below the swept {conductance:.3e} S")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            low = middle
        else:
            high = middle
    return {**series, "r0": 0.5 * (low + high)}


def sink_law(corner, folder, v_ref):
    vdd = corner["vdd"]
    lines = [f"dc vcolumn 0 {vdd:.4f} 0.005", "wrdata sink.txt i(vcolumn)",
             f"alter vprecharge dc = {vdd:.4f}", f"dc vcolumn 0 {vdd:.4f} 0.005",
             "wrdata sink_pre.txt i(vcolumn)"]
    title, body = block_body("sink")
    run_deck("sink", deck_text(title, body, control(lines), corner), folder)
    voltage, current = read_table(folder / "sink.txt", 2)
    _, current_pre = read_table(folder / "sink_pre.txt", 2)
    fit = fit_sink(voltage, -current, v_ref, (0.35, vdd - 0.5))
    at = np.argmin(abs(voltage - 1.0))
    fit["pre_g"] = float((current[at] - current_pre[at]) / voltage[at])
    fit["sweep"] = (voltage, -current)
    return fit


def column_capacitance(corner, folder, levels, fd_signal):
    lines = ["alter vfd dc = 0"]
    for index, level in enumerate(levels):
        lines += [f"alter vlevel dc = {level:.4f}", "op", "let v_bottom = v(bot)",
                  f'echo "column_v_{index} = $&v_bottom"', "ac lin 1 1meg 1meg",
                  "let c = imag(1 / v(bot)) / (2 * pi * 1meg)", f'echo "column_c_{index} = $&c"']
    lines += ["alter rfeed = 1e12", f"alter vfd dc = {fd_signal:.4f}", "ac lin 1 1meg 1meg",
              "let alpha = real(v(xpix.fd) / v(bot))", "let g = real(1 / v(bot))",
              'echo "fd_alpha = $&alpha"', 'echo "column_g = $&g"']
    title, body = block_body("column")
    output = run_deck("column", deck_text(title, body, control(lines), corner), folder)
    v = np.array([echoed(output, f"column_v_{i}") for i in range(len(levels))])
    c = np.array([echoed(output, f"column_c_{i}") for i in range(len(levels))])
    return v, c, echoed(output, "fd_alpha"), echoed(output, "column_g")


def sample_hold(corner, folder, levels):
    lines = ["alter iprobe_signal acmag = 1", "alter iprobe_reset acmag = 1"]
    for index, level in enumerate(levels):
        lines += [f"alter vcolumn dc = {level:.4f}", "ac lin 1 1meg 1meg",
                  "let ys = 1 / v(vs)", "let yr = 1 / v(vr)",
                  "let gs = real(ys)", "let gr = real(yr)",
                  "let cs = imag(ys) / (2 * pi * 1meg)", "let cr = imag(yr) / (2 * pi * 1meg)",
                  f'echo "sw_gs_{index} = $&gs"', f'echo "sw_gr_{index} = $&gr"',
                  f'echo "hold_cs_{index} = $&cs"', f'echo "hold_cr_{index} = $&cr"',
                  "tran 0.2n 400n 0 0.2n",
                  "meas tran vs_before find v(vs) at=195n", "meas tran vs_after find v(vs) at=380n",
                  "meas tran vr_before find v(vr) at=195n", "meas tran vr_after find v(vr) at=380n",
                  "let ps = vs_after - vs_before", "let pr = vr_after - vr_before",
                  f'echo "ped_s_{index} = $&ps"', f'echo "ped_r_{index} = $&pr"',
                  f'echo "held_s_{index} = $&vs_before"', f'echo "held_r_{index} = $&vr_before"']
    title, body = block_body("sh")
    output = run_deck("sh", deck_text(title, body, control(lines), corner), folder)
    table = {}
    for key in ("sw_gs", "sw_gr", "hold_cs", "hold_cr", "ped_s", "ped_r", "held_s", "held_r"):
        table[key] = np.array([echoed(output, f"{key}_{i}") for i in range(len(levels))])
    return table


def output_follower(corner, folder, ut, levels, span):
    """The output follower's law, fitted to its sweeps and to its DC transfer at its sink's
    current over span (hold levels), its sink, its load, and the transfer itself."""
    vdd = corner["vdd"]
    lines = []
    for index, level in enumerate([0.0] + levels):
        lines += [f"alter vhold_signal dc = {level:.4f}", f"dc vout 0 {vdd:.4f} 0.005",
                  f"wrdata buffer_{index}.txt i(vout)"]
    lines += ["alter vhold_reset dc = 0.8", "ac lin 1 1meg 1meg", "let y = 1 / v(outr)",
              "let c = imag(y) / (2 * pi * 1meg)", 'echo "out_c = $&c"']
    title, body = block_body("buffer")
    output = run_deck("buffer", deck_text(title, body + "\nvout outs 0 0\n"
                                          "iprobe_out 0 outr dc 0 ac 1\n",
                                          control(lines), corner), folder)
    # the transfer with both outputs free on their sinks, as in a frame; the followers share
    # their drain cascode, so a held output would starve the other follower's drain
    run_deck("buffer_transfer", deck_text(title, body, control([
        f"dc vhold_signal 0.2 {vdd - 0.2:.4f} 0.005", "wrdata buffer_transfer.txt v(outs)"]),
        corner), folder)
    voltage, sink_current = read_table(folder / "buffer_0.txt", 2)
    sink_current = -sink_current
    sink = fit_sink(voltage, sink_current, 0.7, (0.35, vdd - 0.5))
    gates, sources, currents = [], [], []
    for index, level in enumerate(levels, start=1):
        v, current = read_table(folder / f"buffer_{index}.txt", 2)
        if v.size != voltage.size:
            raise BenchError("buffer sweeps differ in length")
        gates += [level] * v.size
        sources += list(v)
        currents += list(current + sink_current)
    hold, out = read_table(folder / "buffer_transfer.txt", 2)
    swing = (hold >= span[0]) & (hold <= span[1])
    if swing.sum() < 8:
        raise BenchError(f"the buffer's transfer has only {int(swing.sum())} points in the swing")
    law, rms = fit_ekv(np.array(gates), np.array(sources), np.array(currents), ut,
                       0.02 * sink["ib"], 5.0 * sink["ib"],
                       transfer=(hold[swing], out[swing],
                                 np.array([sink_model(sink, level) for level in out[swing]])))
    return law, rms, sink, echoed(output, "out_c"), (hold, out)


def kicks(corner, folder):
    lines = ["tran 0.2n 1.4u 0 0.2n"]
    moments = (("fd_before", "990n"), ("fd_high", "1030n"), ("fd_late", "1195n"),
               ("fd_after", "1240n"))
    for name, moment in moments:
        lines += [f"meas tran {name} find v(xpix.fd) at={moment}", f'echo "{name} = $&{name}"']
    title, body = block_body("kick")
    output = run_deck("kick", deck_text(title, body, control(lines), corner), folder)
    values = {name: echoed(output, name) for name, _ in moments}
    return {"fd_reset": values["fd_before"],
            "kick_up": values["fd_high"] - values["fd_before"],
            "kick_dn": values["fd_after"] - values["fd_late"]}


# ---- transistor decks -------------------------------------------------------------------------

def light_start(name):
    """Start of the light packet in a bench deck's 'vlight light 0 PWL(0 0 T ...' line (s)."""
    text = open(ROOT / "benches" / f"{name}.sp", encoding="ascii").read()
    found = re.search(r"^vlight light 0 PWL\(0 0 (\d+(?:\.\d+)?)n ", text, re.MULTILINE)
    if not found:
        raise BenchError(f"benches/{name}.sp: no 'vlight light 0 PWL(0 0 Tn ...' line")
    return float(found.group(1)) * 1e-9


def transistor_deck(name, extra, corner, folder):
    lines = open(ROOT / "benches" / f"{name}.sp", encoding="ascii").read().splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.lower().startswith(".include")
                             and line.strip().lower() != ".end"]
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".endc")
    body = body[:end] + extra + body[end:]
    return run_deck(name, deck_text(title, "\n".join(body), "", corner), folder)


# ---- the model --------------------------------------------------------------------------------

def compile_model(folder):
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "model" / "raikol_model.sv"),
                    str(ROOT / "model" / "raikol_model_tb.sv")], check=True, timeout=300)
    return binary


def run_model(binary, params, mode, signal, out):
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+mode={mode}",
                           f"+signal={signal:.6f}", f"+out={out}"],
                          capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise BenchError(f"model run failed: {done.stdout[-500:]} {done.stderr[-500:]}")


def write_params(path, params, note):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# {note}\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def settle_fall(path, column="outs"):
    columns = settling.read_waveform(path)
    return settling.measure(columns, column, "tx", "rst_n")


# ---- main -------------------------------------------------------------------------------------

def law_at(law, ut, fd, source):
    """The fitted follower law's current at a gate and a source level."""
    return float(ekv(law["beta"], law["vt0"], law["gamma"], law["phi"], ut, fd, source))


def law_current(law, series, ut, fd, bottom):
    """Follower current into the column bottom, through its series resistance (bisection)."""
    resistance = float(series_resistance(series, bottom))

    def current_at(source):
        return law_at(law, ut, fd, source)
    low, high = 0.0, current_at(bottom)
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle - current_at(bottom + middle * resistance) > 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def law_source(law, ut, fd, current):
    """The follower's source level at which it carries current (bisection)."""
    low, high = -1.0, fd
    for _ in range(80):
        middle = 0.5 * (low + high)
        if law_at(law, ut, fd, middle) > current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def law_level(law, series, ut, fd, current):
    """Column-bottom level at which the follower carries current."""
    source = law_source(law, ut, fd, current)
    level = source - current * float(series_resistance(series, source))
    for _ in range(6):
        level = source - current * float(series_resistance(series, level))
    return level


def corner_from_environment():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"signoff's environment lacks {missing}") from None


def sink_model(sink, v):
    return float(sink_current(sink, v))


def column_bias(corner, blocks, ut):
    """The sink, the diffusion's reset level and kicks, the follower law and its series
    resistance, and the column's operating point at the signal level, 400 mV below its reset
    level."""
    sink = sink_law(corner, blocks, V_REF)
    kick = kicks(corner, blocks)
    pixel = pixel_law(corner, blocks, ut, sink, kick["fd_reset"])
    law, series = pixel["law"], pixel["series"]
    v_op = law_level(law, series, ut, kick["fd_reset"], sink_model(sink, 0.7)) - 0.4
    fd_op = kick["fd_reset"]
    for _ in range(3):
        fd_op = fd_op - (law_level(law, series, ut, fd_op, sink_model(sink, v_op)) - v_op)
    return {"sink": sink, "kick": kick, "pixel": pixel, "law": law, "v_op": v_op,
            "fd_op": fd_op, "ib_op": sink_model(sink, v_op)}


def column_tail(bias, ut):
    """The series resistance for the falling step's tail, and the law's conductance and slope
    at the signal level with it.  R_0 is moved so that the law's conductance there is the
    swept one: the fitted law's own gm at I_B is a few per cent low, and left at the swept
    drop the model's exponential tail ran some 10 % long."""
    law, fd_op, ib_op = bias["law"], bias["fd_op"], bias["ib_op"]
    series = matched_series(law, bias["pixel"]["series"], ut, bias["pixel"]["sweeps"], fd_op,
                            ib_op)
    v_op = law_level(law, series, ut, fd_op, ib_op)
    g_swept, _ = swept_conductance(bias["pixel"]["sweeps"], fd_op, ib_op)
    return {"series": series, "v_op": v_op, "g_swept": g_swept,
            "g_law": law_conductance(law, series, ut, fd_op, v_op),
            "slope_a": (law_level(law, series, ut, fd_op + 1e-3, ib_op)
                        - law_level(law, series, ut, fd_op - 1e-3, ib_op)) / 2e-3}


# ---- static CDS transfer ----------------------------------------------------------------------

def static_cds(output, fd_reset, swing=0.4, count=81):
    """Signals from 0 to swing and the CDS output at each, from output(fd) of the chain."""
    signals = np.linspace(0.0, swing, count)
    reset = output(fd_reset)
    return signals, np.array([reset - output(fd_reset - signal) for signal in signals])


def transistor_chain(pixel_transfer_table, pedestal, buffer_transfer):
    """The buffer's output against FD from the transistors' swept DC transfers: the column at
    the sink's current, the held level after the switch opens, the output at its sink's
    current."""
    order = np.argsort(pixel_transfer_table["fd"])
    column = CubicSpline(pixel_transfer_table["fd"][order], pixel_transfer_table["column"][order])
    held, step = pedestal
    order = np.argsort(held)
    step_at = CubicSpline(held[order], step[order])
    hold, out = buffer_transfer
    buffer = CubicSpline(hold, out)

    def output(fd):
        level = float(column(fd))
        return float(buffer(level + float(step_at(level))))
    return output


def model_chain(params):
    """The same chain from the model's laws and parameters."""
    law = {key: params[f"pix_{key}"] for key in ("beta", "vt0", "gamma", "phi")}
    series = {"r0": params["pix_r0"], "g_sel": params["pix_gsel"], "v_on": params["pix_von"]}
    sink, buffer_sink = ({"ib": params[f"{prefix}_ib"], "lambda": params[f"{prefix}_lambda"],
                          "lambda2": params[f"{prefix}_lambda2"], "knee": params[f"{prefix}_knee"],
                          "v_ref": params["v_ref"]} for prefix in ("sink", "buf"))
    ut = params["ut"]

    def output(fd):
        column = brentq(lambda v: law_current(law, series, ut, fd, v) - sink_model(sink, v),
                        1e-3, fd)
        x = column - params["v_ref"]
        hold = column + params["ped_p0_s"] + params["ped_p1_s"] * x + params["ped_p2_s"] * x * x
        return brentq(lambda v: float(ekv(params["buf_beta"], params["buf_vt0"],
                                          params["buf_gamma"], params["buf_phi"], ut, hold, v))
                      - sink_model(buffer_sink, v), 1e-3, params["vdd"])
    return output


def slope_fall_pct(signals, cds, width=0.05):
    """How much the slope over the last width of the swing falls below that over the first."""
    first = signals <= signals[0] + width + 1e-9
    last = signals >= signals[-1] - width - 1e-9
    start = np.polyfit(signals[first], cds[first], 1)[0]
    end = np.polyfit(signals[last], cds[last], 1)[0]
    return 100.0 * (start - end) / start


def static_comparison(signals, model_cds, transistor_cds):
    """Figures of the static comparison (mV, %)."""
    def off_line(values):
        return values - np.polyval(np.polyfit(signals, values, 1), signals)
    return {
        "static_difference_mv": 1e3 * float(np.max(abs(off_line(model_cds - transistor_cds)))),
        "model_static_inl_mv": 1e3 * float(np.max(abs(off_line(model_cds)))),
        "transistor_static_inl_mv": 1e3 * float(np.max(abs(off_line(transistor_cds)))),
        "model_slope_fall_pct": slope_fall_pct(signals, model_cds),
        "transistor_slope_fall_pct": slope_fall_pct(signals, transistor_cds),
    }


def fit_model(corner, blocks, ut):
    """The model's parameters from the block runs, and the figures of their fits."""
    vdd = corner["vdd"]
    v_ref = V_REF
    bias = column_bias(corner, blocks, ut)
    tail = column_tail(bias, ut)
    bias.update(tail)
    sink, kick, law, series = bias["sink"], bias["kick"], bias["law"], tail["series"]
    v_op, fd_op, ib_op, g_law = tail["v_op"], bias["fd_op"], bias["ib_op"], tail["g_law"]
    slope_a = tail["slope_a"]
    pixel_table = bias["pixel"]["transfer"]
    column_span = np.interp([kick["fd_reset"] - SWING_BOTTOM, kick["fd_reset"] + SWING_TOP],
                            pixel_table["fd"], pixel_table["column"])

    column_v, column_c, fd_alpha, column_g = column_capacitance(
        corner, blocks, [vdd - 1.45 + 0.1 * k for k in range(7)], fd_op)
    col_c0, col_c1 = fit_line(column_v - v_ref, column_c)
    levels = [round(vdd - 1.5 + 0.1 * k, 3) for k in range(9)]
    sh = sample_hold(corner, blocks, levels)
    level_array = np.array(levels) - v_ref
    sw_s = fit_line(level_array, sh["sw_gs"])
    sw_r = fit_line(level_array, sh["sw_gr"])
    # the pedestal over the swing only; near 0.1 V, far below it, the step changes sign
    near = {}
    for side in ("s", "r"):
        held = sh[f"held_{side}"]
        keep = (held >= column_span[0] - 0.1) & (held <= column_span[1] + 0.1)
        near[side] = (held[keep], sh[f"ped_{side}"][keep])
    ped_s = fit_parabola(near["s"][0] - v_ref, near["s"][1])
    ped_r = fit_parabola(near["r"][0] - v_ref, near["r"][1])
    buffer_law, buffer_rms, buffer_sink, out_c, buffer_transfer = output_follower(
        corner, blocks, ut, [round(0.3 + 0.1 * k, 3) for k in range(11)],
        (column_span[0] - 0.05, column_span[1] + 0.05))

    ue = ib_op / g_law
    params = {
        "vdd": vdd, "ut": ut,
        "pix_beta": law["beta"], "pix_vt0": law["vt0"], "pix_gamma": law["gamma"],
        "pix_phi": law["phi"], "pix_r0": series["r0"], "pix_gsel": series["g_sel"],
        "pix_von": series["v_on"],
        "law": 0, "pix_ise": ib_op * math.exp(-(slope_a * fd_op - v_op) / ue), "pix_a": slope_a,
        "pix_ue": ue,
        "sink_ib": sink["ib"], "sink_lambda": sink["lambda"], "sink_lambda2": sink["lambda2"],
        "sink_knee": sink["knee"],
        "pre_g": sink["pre_g"], "v_ref": v_ref,
        "col_c0": col_c0, "col_c1": col_c1, "fd_alpha": fd_alpha,
        "sw_g0_s": sw_s[0], "sw_g1_s": sw_s[1], "sw_g0_r": sw_r[0], "sw_g1_r": sw_r[1],
        "hold_c_s": float(np.mean(sh["hold_cs"])), "hold_c_r": float(np.mean(sh["hold_cr"])),
        "ped_p0_s": ped_s[0], "ped_p1_s": ped_s[1], "ped_p2_s": ped_s[2],
        "ped_p0_r": ped_r[0], "ped_p1_r": ped_r[1], "ped_p2_r": ped_r[2],
        "buf_beta": buffer_law["beta"], "buf_vt0": buffer_law["vt0"],
        "buf_gamma": buffer_law["gamma"], "buf_phi": buffer_law["phi"],
        "buf_ib": buffer_sink["ib"], "buf_lambda": buffer_sink["lambda"],
        "buf_lambda2": buffer_sink["lambda2"],
        "buf_knee": buffer_sink["knee"], "out_c": out_c,
        "fd_reset": kick["fd_reset"], "kick_up": kick["kick_up"], "kick_dn": kick["kick_dn"],
        "kick_scale": 1, "transfer_delay": 60.0, "transfer_ramp": 22.0,
        "col_init": 0.0, "hold_init": 0.0, "out_init": 0.0, "fd_init": kick["fd_reset"],
    }

    # the static CDS transfer, the model's against the transistors', before any transient
    signals, transistor_cds = static_cds(
        transistor_chain(pixel_table, near["s"], buffer_transfer), kick["fd_reset"])
    _, model_cds = static_cds(model_chain(params), kick["fd_reset"])
    figures = {"column_g_ac_us": column_g * 1e6, "fd_alpha": fd_alpha,
               "law_rms_pct": 100.0 * bias["pixel"]["rms"],
               "buffer_law_rms_pct": 100.0 * buffer_rms,
               "series_fit_rms_mv": 1e3 * bias["pixel"]["series_rms"],
               "model_r_series_kohm": 1e-3 * float(series_resistance(series, v_op)),
               **static_comparison(signals, model_cds, transistor_cds)}
    return params, bias, figures


def main():
    corner = corner_from_environment()
    folder = corner["folder"]
    ut = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    params, bias, fit_figures = fit_model(corner, folder / "blocks", ut)
    kick, series, v_op, ib_op = bias["kick"], bias["series"], bias["v_op"], bias["ib_op"]

    # transistors
    # the readout deck's measured transfer: TX's mid-level crossing at the channel (the
    # settling reader's marker; the deck keeps tx only inside the measured frame) and the
    # light packet's start, from the deck's own PWL
    readout = transistor_deck("readout", [
        "meas tran fd_step_before find v(xchan.xpix.fd) at=3.24u",
        'echo "fd_step_before = $&fd_step_before"', 'echo "fd_step_after = $&fd_late"',
        "let tx_half = v(vdd)[0] / 2", "meas tran t_tx_mark when v(tx)=$&tx_half rise=1",
        'echo "t_tx_mark = $&t_tx_mark"'],
        corner, folder / "readout")
    params["transfer_delay"] = (light_start("readout") - echoed(readout, "t_tx_mark")) * 1e9
    note = (f"model parameters from the block runs of raikol/model_bench.py at {corner['name']} "
            f"(generated)")
    write_params(folder / "model.params", params, note)
    write_params(folder / "model_no_kick.params", {**params, "kick_scale": 0}, note + ", no kicks")
    write_params(folder / "model_exponential.params", {**params, "kick_scale": 0, "law": 1},
                 note + ", no kicks, exponential law")
    fd_drop = echoed(readout, "fd_step_before") - echoed(readout, "fd_step_after")
    column_step = echoed(readout, "column_step_mv") * 1e-3
    tran = settle_fall(folder / "readout" / "readout.txt")
    transistor_deck("linearity", [], corner, folder / "linearity")
    tran_frames = linearity.read_frames(folder / "linearity" / "frames.txt")
    tran_inl = linearity.inl(tran_frames)

    # the model, on the same step: the transfer's charge is the transistors' FD drop less
    # the kicks and the column's pull that the model adds itself
    binary = compile_model(folder)
    signal = fd_drop + kick["kick_up"] + kick["kick_dn"] - params["fd_alpha"] * column_step
    results = {}
    for variant in ("model", "model_no_kick", "model_exponential"):
        wave = folder / f"{variant}_step.txt"
        run_model(binary, folder / f"{variant}.params", "step", signal, wave)
        results[variant] = (settle_fall(wave), settle_fall(wave, "col"))
    ramp = folder / "model_frames.txt"
    run_model(binary, folder / "model.params", "ramp", 0.4, ramp)
    model_frames = linearity.read_frames(ramp)
    model_inl = linearity.inl(model_frames)
    with open(folder / "model_ramp.txt", "w", encoding="ascii") as handle:
        handle.write("fd_mv cds_mv inl_mv\n")
        # the distance from the best-fit line of raikol.linearity, as the INL figure reads it
        slope, offset = model_inl["gain"], model_inl["offset_mv"] * 1e-3
        for signal_level, output in model_frames:
            handle.write(f"{signal_level * 1e3:.4f} {output * 1e3:.4f} "
                         f"{(output - slope * signal_level - offset) * 1e3:.4f}\n")

    # figures
    model_fall = results["model"][0]["settle_fall_us"]
    tran_fall = tran["settle_fall_us"]
    c_column = params["col_c0"] + params["col_c1"] * (v_op - V_REF)
    channel = estimator.Channel(
        corner["name"], c_column=c_column + params["hold_c_s"], g_column=bias["g_law"],
        bias=ib_op, r_series=float(series_resistance(series, v_op)),
        r_switch=1.0 / (params["sw_g0_s"] + params["sw_g1_s"] * (v_op - V_REF)),
        c_hold=params["hold_c_s"], tau_buffer=params["out_c"] / (params["buf_ib"] / (1.3 * ut)))
    budget = estimator.budget(channel, ib_op)
    figures = {
        "settle_error_pct": abs(model_fall - tran_fall) / tran_fall * 100.0,
        "model_settle_fall_us": model_fall,
        "transistor_settle_fall_us": tran_fall,
        "model_settle_rise_us": results["model"][0]["settle_rise_us"],
        "transistor_settle_rise_us": tran["settle_rise_us"],
        "estimate_fall_us": budget["fall_us"],
        "estimate_fall_law_us": budget["fall_law_us"],
        "split_law_ns": 1e3 * (results["model_no_kick"][1]["settle_fall_us"]
                               - results["model_exponential"][1]["settle_fall_us"]),
        "split_poles_ns": 1e3 * (results["model_no_kick"][0]["settle_fall_us"]
                                 - results["model_no_kick"][1]["settle_fall_us"]),
        "split_kick_ns": 1e3 * (model_fall - results["model_no_kick"][0]["settle_fall_us"]),
        "split_residual_ns": 1e3 * (tran_fall - model_fall),
        "model_step_mv": results["model"][0]["step_fall_mv"],
        "transistor_step_mv": tran["step_fall_mv"],
        "model_inl_mv": abs(model_inl["inl_mv"]),
        "transistor_inl_mv": abs(tran_inl["inl_mv"]),
        "inl_difference_mv": abs(abs(model_inl["inl_mv"]) - abs(tran_inl["inl_mv"])),
        "model_gain": model_inl["gain"],
        "transistor_gain": tran_inl["gain"],
        "model_i_b_ua": ib_op * 1e6,
        "model_c_column_pf": 1e12 * c_column,
        "model_g_law_us": bias["g_law"] * 1e6,
        "column_g_swept_us": bias["g_swept"] * 1e6,
        **fit_figures,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, settling.WaveformError, linearity.FrameError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
