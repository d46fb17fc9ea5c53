"""Power-down current of the channel, branch by branch.

Runs the unpowered bench's power-down (benches/unpowered.sp: every control at 0 V, the bench
reference off, 100 ms, the average of the last 50 ms) at ff_hot with both analog supplies on
and with either one at 0 V. Every terminal of a kit device in the channel's leaves that sits on
VDD or VDD_PIX draws through a 0 V source of its own, and the bench's drivers and reference
through one each, so the table gives each device's share and each group's sum.
"""

import argparse
import re
import sys
from pathlib import Path

from raikol.offset_split import (CELL_LIBRARY, GROUPS, ROOT, SplitError, add_extracted_option,
                                 bench_netlist, pdk_root,
                                 group_of, header, simulate)

UNPOWERED = ROOT / "benches" / "unpowered.sp"
LEAVES = {"raikol_pixel": "xchan.xpix", "raikol_column": "xchan.xcol",
          "raikol_bias": "xchan.xbias", "raikol_sink": "xchan.xsink", "raikol_sh": "xchan.xsh",
          "raikol_buffers": "xchan.xbuf"}
SUPPLIES = ("vdd", "vdd_pix")
BENCH_PARTS = ("xdrivers", "xreference")
TERMINALS = "dgsb"
PASSES = [("both supplies on", 1, 1), ("VDD_PIX at 0 V", 1, 0), ("VDD at 0 V", 0, 1)]


def instrumented(lines):
    """The netlist with a 0 V source on every supply terminal of the leaves' kit devices and on
    the bench parts' supplies, and the probes: (vector, block, device, terminal, group, nets)."""
    out, probes, subcircuit = [], [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = None
        device = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if subcircuit in LEAVES and keyword[:1] == "x" and device:
            nets = words[1:words.index(device)]
            group = group_of(subcircuit, words)
            extra = []
            for position, net in enumerate(nets[:4]):
                if net.lower() in SUPPLIES:
                    node = f"p_{words[0]}_{TERMINALS[position]}"
                    extra.append(f"v{node} {net} {node} 0")
                    words[1 + position] = node
                    probes.append((f"i(v.{LEAVES[subcircuit]}.v{node})", subcircuit, words[0],
                                   TERMINALS[position], group, " ".join(nets)))
            out += [" ".join(words)] + extra
        elif subcircuit is None and keyword in BENCH_PARTS:
            for supply in (net for net in SUPPLIES if net in (word.lower() for word in words)):
                node = f"{keyword}_{supply}"
                words = [node if word.lower() == supply else word for word in words]
                out.append(f"v{node} {supply} {node} 0")
                probes.append((f"i(v{node})", "bench", keyword, supply, GROUPS[-1], ""))
            out.append(" ".join(words))
        else:
            out.append(line)
    return out, probes


def deck(netlist, probes, pdk, vdd_on, pix_on):
    lines = [re.sub(r"^\.param\s+vdd_on\s*=.*", f".param vdd_on = {vdd_on}", line)
             for line in netlist]
    lines = [re.sub(r"^\.param\s+pix_on\s*=.*", f".param pix_on = {pix_on}", line)
             for line in lines]
    control = [".save i(vsupply) i(vpixel) " + " ".join(probe[0] for probe in probes),
               ".control", "set num_threads=1", "tran 10n 100m 0 1m",
               "meas tran supply avg i(vsupply) from=50m to=100m",
               "meas tran pixel avg i(vpixel) from=50m to=100m",
               'echo "total_na = $&supply $&pixel"']
    for index, probe in enumerate(probes):
        control += [f"meas tran probe{index} avg {probe[0]} from=50m to=100m",
                    f'echo "probe{index} = $&probe{index}"']
    control += [".endc", ".end"]
    return "\n".join([lines[0]] + header(pdk, 1, False, "ff_hot") + lines[1:] + control) + "\n"


def read(output, count):
    found = re.findall(r"^total_na = (\S+) (\S+)", output, re.MULTILINE)
    if not found:
        raise SplitError("the deck printed no total")
    try:
        supply, pixel = (-1e9 * float(value) for value in found[-1])
        values = []
        for index in range(count):
            match = re.findall(rf"^probe{index} = (\S+)", output, re.MULTILINE)
            if not match:
                raise SplitError(f"the deck printed no probe{index}")
            values.append(1e9 * float(match[-1]))
    except ValueError as error:
        raise SplitError(f"a current is not a number: {error}") from None
    return supply, pixel, values


def report(results, probes, netlist):
    lines = [f"power-down current at ff_hot (nA, average of 50-100 ms), {netlist}",
             f"{'':44s}" + "".join(f"{name:>18s}" for name, _, _ in PASSES)]
    for name, row in (("VDD", 0), ("VDD_PIX", 1)):
        lines.append(f"{'supply ' + name:44s}"
                     + "".join(f"{results[label][row]:18.3f}" for label, _, _ in PASSES))
    for group in GROUPS:
        sums = [sum(value for value, probe in zip(results[label][2], probes) if probe[4] == group)
                for label, _, _ in PASSES]
        lines.append(f"{group:44s}" + "".join(f"{value:18.3f}" for value in sums))
    lines += ["", "devices above 0.05 nA, both supplies on:"]
    ranked = sorted(zip(results[PASSES[0][0]][2], probes), key=lambda item: -abs(item[0]))
    for value, (_, block, device, terminal, group, nets) in ranked:
        if abs(value) > 0.05:
            lines.append(f"{value:9.3f}  {block} {device}.{terminal} ({nets})  {group}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder, e.g. build/powerdown_split")
    add_extracted_option(parser)
    arguments = parser.parse_args(argv)
    pdk = pdk_root()
    folder = arguments.folder.resolve()
    extracted = arguments.extracted.resolve() if arguments.extracted else None
    try:
        netlist, probes = instrumented(bench_netlist(UNPOWERED, pdk / CELL_LIBRARY, extracted))
        results = {}
        for label, vdd_on, pix_on in PASSES:
            slug = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
            output = simulate(folder, slug, deck(netlist, probes, pdk, vdd_on, pix_on))
            results[label] = read(output, len(probes))
    except SplitError as error:
        raise SystemExit(f"power-down split: {error}") from None
    text = report(results, probes, "extracted core" if extracted else "schematic leaves")
    (folder / "split.txt").write_text(text + "\n", encoding="ascii")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
