"""gm/ID table of the kit devices used in the channel, written to doc/gmid.md."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "gmid.md"

WIDTH_UM = 2.0
VDS = 0.9
TEMPERATURE = 27
GATE_START, GATE_STOP, GATE_STEP = -0.40, 1.80, 0.01
TARGETS = (5, 8, 10, 12, 15, 18, 20, 22)

# name, polarity, lengths (um)
DEVICES = (
    ("nfet_01v8", "n", (0.5, 1.0, 2.0, 4.0)),
    ("nfet_01v8_lvt", "n", (0.5, 1.0, 2.0)),
    ("pfet_01v8", "p", (0.5, 1.0, 2.0)),
    ("nfet_03v3_nvt", "n", (0.5, 0.9)),
)

QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")


def instance(device, length):
    return "x_{}_{}".format(device, str(length).replace(".", "p"))


def internal(device, length):
    return "@m.{}.msky130_fd_pr__{}".format(instance(device, length), device)


def gate_points():
    count = int(round((GATE_STOP - GATE_START) / GATE_STEP)) + 1
    return [round(GATE_START + k * GATE_STEP, 4) for k in range(count)]


def sweep_deck(library):
    area = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    junctions = "ad={a:.3f} as={a:.3f} pd={p:.3f} ps={p:.3f}".format(a=area, p=perimeter)
    lines = [
        "gm/ID sweep",
        ".lib {} tt".format(library),
        ".temp {}".format(TEMPERATURE),
        "",
        "* gate bias",
        "vgate gate 0 0",
        "vdrain drain 0 {}".format(VDS),
        "",
        "* pfet source rides on the gate node, gate at ground",
        "vpdrain pdrain gate {}".format(-VDS),
        "",
    ]
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            name = instance(device, length)
            if polarity == "n":
                nodes = "drain gate 0 0"
            else:
                nodes = "pdrain 0 gate gate"
            lines.append("{} {} sky130_fd_pr__{} W={} L={} {}".format(
                name, nodes, device, WIDTH_UM, length, junctions))

    probes = []
    for device, _, lengths in DEVICES:
        for length in lengths:
            values = " ".join("$&{}[{}]".format(internal(device, length), q) for q in QUANTITIES)
            probes.append('  echo "point $vg {} {} {}"'.format(device, length, values))

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "foreach vg " + " ".join("{:.2f}".format(v) for v in gate_points()),
        "  alter vgate = $vg",
        "  op",
        *probes,
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SystemExit("no kit library at {}".format(library))

    with tempfile.TemporaryDirectory(prefix="raikol_gmid_") as folder:
        deck = Path(folder) / "gmid.sp"
        deck.write_text(sweep_deck(library))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        sys.stderr.write(log[-4000:])
        raise SystemExit("ngspice sweep failed")
    return parse(log)


def parse(log):
    table = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 4 + len(QUANTITIES):
            raise ValueError("garbled sweep line: " + line)
        gate, device, length = float(fields[1]), fields[2], float(fields[3])
        values = [float(v) for v in fields[4:]]
        table.setdefault((device, length), []).append([gate] + values)
    if not table:
        raise ValueError("the sweep printed no points")
    return {key: np.array(rows) for key, rows in table.items()}


def at_targets(rows):
    """Interpolate every column at each gm/ID target on the strong-inversion side of the peak."""
    gate = rows[:, 0]
    current, gm, gds, cgg, vth, vdsat = (np.abs(rows[:, k]) for k in range(1, 7))
    valid = current > 1e-15
    gate, current, gm, gds, cgg, vth, vdsat = (a[valid] for a in (gate, current, gm, gds, cgg, vth, vdsat))
    efficiency = gm / current

    # Deep subthreshold is a flat plateau with ripple in the last digit, so keep only
    # the points above the peak where gm/ID strictly falls.
    peak = int(np.argmax(efficiency))
    branch = [peak]
    for k in range(peak + 1, len(efficiency)):
        if efficiency[k] < efficiency[branch[-1]]:
            branch.append(k)
    branch = np.array(branch[::-1])
    falling = efficiency[branch]

    def along(values, target):
        return float(np.interp(target, falling, values[branch]))

    results = []
    for target in TARGETS:
        if target > efficiency[peak] or target < falling[0]:
            results.append(None)
            continue
        vgs = along(gate, target)
        threshold = along(vth, target)
        results.append({
            "gmid": target,
            "id_per_w": math.exp(along(np.log(current), target)) / WIDTH_UM * 1e6,
            "vgs": vgs,
            "vov": vgs - threshold,
            "vdsat": along(vdsat, target),
            "gain": along(gm / gds, target),
            "ft_mhz": along(gm / (2 * math.pi * cgg), target) / 1e6,
        })
    return results, float(efficiency[peak])


def markdown(sweeps):
    out = [
        "<!-- Generated by raikol/gmid.py (python3 -m raikol.gmid); do not edit by hand. -->",
        "",
        "# gm/ID table",
        "",
        "Kit models at tt, {} C, W = {:g} um, |Vds| = {:g} V, source tied to bulk. "
        "ID/W is per micron of width, Vov is Vgs less the model's threshold at that bias, "
        "fT is gm / (2 pi Cgg) without junction or wire load. "
        "A dash marks a gm/ID the device does not reach.".format(TEMPERATURE, WIDTH_UM, VDS),
    ]
    for device, polarity, lengths in DEVICES:
        out += ["", "## {}".format(device), "",
                "| L (um) | gm/ID (1/V) | ID/W (uA/um) | Vgs (V) | Vov (V) | Vdsat (V) | gm/gds | fT (MHz) |",
                "|---:|---:|---:|---:|---:|---:|---:|---:|"]
        peaks = []
        for length in lengths:
            rows, peak = at_targets(sweeps[(device, float(length))])
            peaks.append("{:.1f} at L = {:g} um".format(peak, length))
            for target, row in zip(TARGETS, rows):
                if row is None:
                    out.append("| {:g} | {} | - | - | - | - | - | - |".format(length, target))
                    continue
                out.append("| {:g} | {} | {:.3g} | {:.3f} | {:.3f} | {:.3f} | {:.0f} | {:.0f} |".format(
                    length, target, row["id_per_w"], row["vgs"], row["vov"], row["vdsat"],
                    row["gain"], row["ft_mhz"]))
        out += ["", "Peak gm/ID in the sweep: {}.".format(", ".join(peaks))]
        if polarity == "p":
            out += ["Voltages are magnitudes (source above gate and drain). "
                    "The model's gm/ID has a shoulder near 17 1/V, so the rows above it "
                    "fall in deep weak inversion at a hundredth of the current."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    sweeps = run_sweep()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(markdown(sweeps))
    print("wrote {}".format(arguments.output))


if __name__ == "__main__":
    main()
