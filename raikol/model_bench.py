"""The model bench: block runs, the model's parameters, and the model against the transistors.

signoff runs this once at each corner, with the channel's blocks (the drawn ones extracted) in
$SIGNOFF_NETLIST and the corner's models in $SIGNOFF_HEADER.  It
  1. runs the block decks of benches/model/ (pixel follower law, column sink, column C and g,
     sample switch and hold, output follower, floating-diffusion kicks) and fits the model's
     parameters to them (raikol.model_fit), written to model.params;
  2. runs benches/readout.sp and benches/linearity.sp on the same netlists, as their own
     benches do, for the transistors' falling step and 12-frame INL;
  3. runs the model (model/raikol_model.sv in Icarus) on the readout's timing with the same
     floating-diffusion step, and on 64-level ramp records on the linearity deck's frames;
  4. prints settle_error_pct (the model's falling settle against the transistors', both from
     the TX rising edge), the split of the estimator's gap, and both INLs.
It exits non-zero when a simulation, a fit or a reading fails.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from raikol import estimator, linearity, settling
from raikol.model_fit import FitError, ekv, fit_ekv, fit_line, fit_sink, read_table

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
BOLTZMANN_OVER_Q = 8.617333e-5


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
    return [vdd - 0.05 * k for k in range(16)]


def pixel_law(corner, folder, ut, low, high):
    vdd = corner["vdd"]
    lines = []
    for index, level in enumerate(fd_levels(vdd)):
        lines += [f"alter vfd dc = {level:.4f}", f"dc vbot 0 {vdd:.4f} 0.005",
                  f"wrdata law_pixel_{index}.txt i(vbot) v(xpix.follower)"]
    title, body = block_body("law_pixel")
    run_deck("law_pixel", deck_text(title, body, control(lines), corner), folder)
    tables = {level: read_table(folder / f"law_pixel_{index}.txt", 3)
              for index, level in enumerate(fd_levels(vdd))}
    gates = np.concatenate([np.full(table[0].size, level) for level, table in tables.items()])
    currents = np.concatenate([table[1] for table in tables.values()])
    sources = np.concatenate([table[2] for table in tables.values()])
    law, rms = fit_ekv(gates, sources, currents, ut, low, high)
    sweeps = {level: table[:2] for level, table in tables.items()}
    return law, rms, sweeps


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


def matched_series(law, ut, sweeps, fd, current):
    """Series resistance that gives the law the swept conductance at the signal level: the
    row select's and the line's resistance, in series with the follower's 1/gm."""
    source = law_source(law, ut, fd, current)
    gm = (law_at(law, ut, fd, source - 1e-4) - law_at(law, ut, fd, source + 1e-4)) / 2e-4
    conductance, _ = swept_conductance(sweeps, fd, current)
    series = 1.0 / conductance - 1.0 / gm
    if not series > 0.0:
        raise BenchError(f"the law's own conductance {gm:.3e} S is below the swept {conductance:.3e} S")
    return series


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


def output_follower(corner, folder, ut, levels):
    vdd = corner["vdd"]
    lines = []
    for index, level in enumerate([0.0] + levels):
        lines += [f"alter vhold_signal dc = {level:.4f}", f"dc vout 0 {vdd:.4f} 0.005",
                  f"wrdata buffer_{index}.txt i(vout)"]
    lines += ["alter vhold_reset dc = 0.8", "ac lin 1 1meg 1meg", "let y = 1 / v(outr)",
              "let c = imag(y) / (2 * pi * 1meg)", 'echo "out_c = $&c"']
    title, body = block_body("buffer")
    body = body + "\nvout outs 0 0\niprobe_out 0 outr dc 0 ac 1\n"
    output = run_deck("buffer", deck_text(title, body, control(lines), corner), folder)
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
    law, rms = fit_ekv(np.array(gates), np.array(sources), np.array(currents), ut,
                       0.02 * sink["ib"], 5.0 * sink["ib"])
    return law, rms, sink, echoed(output, "out_c")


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
    """Follower current into the column bottom, with its series resistance (bisection)."""
    def current_at(source):
        return law_at(law, ut, fd, source)
    low, high = 0.0, current_at(bottom)
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle - current_at(bottom + middle * series) > 0.0:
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
    return law_source(law, ut, fd, current) - current * series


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


def main():
    corner = corner_from_environment()
    folder = corner["folder"]
    blocks = folder / "blocks"
    vdd = corner["vdd"]
    ut = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)

    # 1. block runs and fits
    v_ref = 0.7
    sink = sink_law(corner, blocks, v_ref)
    law, law_rms, sweeps = pixel_law(corner, blocks, ut, 0.01 * sink["ib"], 5.0 * sink["ib"])
    kick = kicks(corner, blocks)

    # the column at the signal level, 400 mV below its reset level. The series resistance is
    # set so that the law's conductance there is the swept one: the fitted law's own gm at I_B
    # is about 6 % low (tt), so R_s comes out near 1.2 kohm where the row select and the line
    # drop 2.2 kohm; left at 2.2 kohm, the model's exponential tail ran some 10 % long
    def bias_at(level):
        return sink["ib"] * (1 + sink["lambda"] * (level - v_ref))
    series = 2e3
    for _ in range(3):
        v_top = law_level(law, series, ut, kick["fd_reset"], bias_at(0.7))
        v_op, fd_op = v_top - 0.4, kick["fd_reset"]
        for _ in range(3):
            fd_op = fd_op - (law_level(law, series, ut, fd_op, bias_at(v_op)) - v_op)
        series = matched_series(law, ut, sweeps, fd_op, bias_at(v_op))
    ib_op = bias_at(v_op)
    g_swept, _ = swept_conductance(sweeps, fd_op, ib_op)
    g_law = (law_current(law, series, ut, fd_op, v_op - 1e-4)
             - law_current(law, series, ut, fd_op, v_op + 1e-4)) / 2e-4
    slope_a = (law_level(law, series, ut, fd_op + 1e-3, ib_op)
               - law_level(law, series, ut, fd_op - 1e-3, ib_op)) / 2e-3

    column_v, column_c, fd_alpha, column_g = column_capacitance(
        corner, blocks, [vdd - 1.45 + 0.1 * k for k in range(7)], fd_op)
    col_c0, col_c1 = fit_line(column_v - v_ref, column_c)
    levels = [round(vdd - 1.5 + 0.1 * k, 3) for k in range(9)]
    sh = sample_hold(corner, blocks, levels)
    level_array = np.array(levels) - v_ref
    sw_s = fit_line(level_array, sh["sw_gs"])
    sw_r = fit_line(level_array, sh["sw_gr"])
    ped_s = fit_line(sh["held_s"] - v_ref, sh["ped_s"])
    ped_r = fit_line(sh["held_r"] - v_ref, sh["ped_r"])
    buffer_law, buffer_rms, buffer_sink, out_c = output_follower(
        corner, blocks, ut, [round(0.3 + 0.1 * k, 3) for k in range(11)])

    ue = ib_op / g_law
    params = {
        "vdd": vdd, "ut": ut,
        "pix_beta": law["beta"], "pix_vt0": law["vt0"], "pix_gamma": law["gamma"],
        "pix_phi": law["phi"], "pix_rs": series,
        "law": 0, "pix_ise": ib_op * math.exp(-(slope_a * fd_op - v_op) / ue), "pix_a": slope_a,
        "pix_ue": ue,
        "sink_ib": sink["ib"], "sink_lambda": sink["lambda"], "sink_knee": sink["knee"],
        "pre_g": sink["pre_g"], "v_ref": v_ref,
        "col_c0": col_c0, "col_c1": col_c1, "fd_alpha": fd_alpha,
        "sw_g0_s": sw_s[0], "sw_g1_s": sw_s[1], "sw_g0_r": sw_r[0], "sw_g1_r": sw_r[1],
        "hold_c_s": float(np.mean(sh["hold_cs"])), "hold_c_r": float(np.mean(sh["hold_cr"])),
        "ped_p0_s": ped_s[0], "ped_p1_s": ped_s[1], "ped_p0_r": ped_r[0], "ped_p1_r": ped_r[1],
        "buf_beta": buffer_law["beta"], "buf_vt0": buffer_law["vt0"],
        "buf_gamma": buffer_law["gamma"], "buf_phi": buffer_law["phi"],
        "buf_ib": buffer_sink["ib"], "buf_lambda": buffer_sink["lambda"],
        "buf_knee": buffer_sink["knee"], "out_c": out_c,
        "fd_reset": kick["fd_reset"], "kick_up": kick["kick_up"], "kick_dn": kick["kick_dn"],
        "kick_scale": 1, "transfer_delay": 60.0, "transfer_ramp": 22.0,
        "col_init": 0.0, "hold_init": 0.0, "out_init": 0.0, "fd_init": kick["fd_reset"],
    }
    # 2. transistors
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

    # 3. the model, on the same step: the transfer's charge is the transistors' FD drop less
    # the kicks and the column's pull that the model adds itself
    binary = compile_model(folder)
    signal = fd_drop + kick["kick_up"] + kick["kick_dn"] - fd_alpha * column_step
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

    # 4. figures
    model_fall = results["model"][0]["settle_fall_us"]
    tran_fall = tran["settle_fall_us"]
    c_column = col_c0 + col_c1 * (v_op - v_ref)
    channel = estimator.Channel(
        corner["name"], c_column=c_column + params["hold_c_s"], g_column=g_law, bias=ib_op,
        r_series=series, r_switch=1.0 / (sw_s[0] + sw_s[1] * (v_op - v_ref)),
        c_hold=params["hold_c_s"],
        tau_buffer=out_c / (buffer_sink["ib"] / (1.3 * ut)))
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
        "model_g_law_us": g_law * 1e6,
        "column_g_swept_us": g_swept * 1e6,
        "column_g_ac_us": column_g * 1e6,
        "fd_alpha": fd_alpha,
        "law_rms_pct": 100.0 * law_rms,
        "buffer_law_rms_pct": 100.0 * buffer_rms,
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
