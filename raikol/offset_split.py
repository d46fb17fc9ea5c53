"""Contribution split of the CDS offset over the readout's mismatch set.

Runs the readout bench's dark frame (benches/readout.sp up to 2.2 us) at ss_cold over seeds
1 to 40, the seeds of the offset_sigma row, on the schematic leaves or the extracted core.
With the extracted core each seed's offset is the readout bench's own. Each pass leaves one
device group's mismatch on and takes it off every other instance with mult=1e12: the kit's
devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, nfet_03v3_nvt, cap_mim_m3_1) divide their only
mismatch term by sqrt(l*w*mult) and use mult nowhere else, so an instance keeps its draw and
loses its mismatch. It prints each group's sigma, their root sum of squares, and the sigma
with every group on.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READOUT = ROOT / "benches" / "readout.sp"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = "sky130A/libs.tech/combined"
NO_MISMATCH = "mult=1e12"

# as the specification's corner table gives them
CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 1.62, "vddd": 1.62, "temp": -20,
                "rescap": "res_high__cap_high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "vddd": 1.98, "temp": 85,
               "rescap": "res_low__cap_low"},
}

GROUPS = [
    "pixel follower and row select",
    "pixel reset, transfer gate, FD capacitor",
    "column idle rows",
    "bias, column sink and clamp",
    "sample switches (natives)",
    "pull-ups and their gate circuits",
    "hold capacitors",
    "output followers",
    "output followers' sinks",
    "drain cascode",
    "bench drivers, reference and loads",
]
CORE = ["raikol_bias", "raikol_sink", "raikol_sh", "raikol_buffers"]


class SplitError(Exception):
    pass


# ---- netlist ---------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def flattened(path, seen=None):
    """A deck's text with every .include of a project file read in place. The cell library
    include is left out: the cells it serves are added by library_cells()."""
    seen = seen if seen is not None else set()
    out = []
    for line in logical_lines(path.read_text(encoding="ascii")):
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        name = match.group(1)
        target = next((base / name for base in (path.parent, ROOT) if (base / name).is_file()),
                      None)
        if target is None:
            raise SplitError(f"{path.name} includes {name}, which is not in the project")
        target = target.resolve()
        if target not in seen:
            seen.add(target)
            out += flattened(target, seen)
    return out


def library_cells(lines, library):
    """Definitions of the kit's standard cells that the lines instantiate."""
    wanted = {token for line in lines if line[:1] in "xX"
              for token in line.split() if token.startswith("sky130_fd_sc_hd__")}
    cells, current = {}, None
    for line in logical_lines(library.read_text(encoding="ascii", errors="replace")):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1] in wanted:
            current = words[1]
            cells[current] = [line]
        elif current:
            cells[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    missing = wanted - set(cells)
    if missing:
        raise SplitError(f"no kit cell {sorted(missing)} in {library}")
    return [line for name in sorted(cells) for line in cells[name]]


def group_of(subcircuit, words):
    """A device's group from its block, model and gate, so that the extracted core's
    renumbered devices fall into the same groups as the schematic's."""
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    nets = [word.lower() for word in words[1:words.index(model)]]
    gate = nets[1] if len(nets) == 4 else None
    if subcircuit == "raikol_pixel":
        return GROUPS[0] if gate in ("fd", "sel") else GROUPS[1]
    if subcircuit == "raikol_column":
        return GROUPS[2]
    if subcircuit in ("raikol_bias", "raikol_sink"):
        return GROUPS[3]
    if subcircuit == "raikol_sh":
        if "nvt" in model:
            return GROUPS[4]
        return GROUPS[6] if "cap_mim" in model else GROUPS[5]
    if subcircuit == "raikol_buffers":
        if "nvt" not in model:
            return GROUPS[8]
        # drawn dummies (every terminal on VSS) go with the followers
        return GROUPS[9] if gate == "vdd_pix" else GROUPS[7]
    return GROUPS[10]


def kit_devices(lines):
    """(line index, subcircuit, instance, group) of every kit device instance."""
    devices, subcircuit = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = None
        elif keyword[0] == "x" and any(word.startswith("sky130_fd_pr__") for word in words):
            devices.append((index, subcircuit, words[0], group_of(subcircuit, words)))
    return devices


def without_subcircuits(lines, names):
    out, skipping = [], False
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
    return out


def bench_netlist(bench, library, extracted=None):
    """A bench deck up to its control section, flat and without its .save lines; with
    'extracted' (a folder of CELL.spice), the drawn core from its extracted netlists."""
    lines = flattened(bench)
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
    body = [line for line in lines[1:end] if not line.lower().startswith(".save")]
    if extracted is not None:
        body = without_subcircuits(body, CORE)
        for cell in CORE:
            path = extracted / f"{cell}.spice"
            if not path.is_file():
                raise SplitError(f"no {path}: run signoff extract signoff/{cell}.toml {cell}")
            body = logical_lines(path.read_text(encoding="ascii")) + body
    return [lines[0]] + library_cells(body, library) + body


def dark_frame_netlist(library, extracted=None):
    """The readout bench, to which CONTROL adds its dark frame's reads."""
    return bench_netlist(READOUT, library, extracted)


CONTROL = """.save v(outr) v(outs)
.control
set num_threads=1
tran 1n 2.2u 0 1n
meas tran dark_r find v(outr) at=2.15u
meas tran dark_s find v(outs) at=2.15u
let offset_mv = 1000 * (dark_r - dark_s)
echo "offset_mv = $&offset_mv"
.endc
.end
"""


def header(pdk, seed, mismatch, corner="ss_cold"):
    values = CORNERS[corner]
    models = pdk / MODELS
    process, rescap = values["process"], values["rescap"]
    resistance, capacitance = rescap.split("__")
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_{resistance}.spice",
             f"continuous/parameters_{capacitance}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {models / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {values['temp']}",
              f".param vdd={values['vdd']}", f".param vddd={values['vddd']}"]
    return lines


def deck(netlist, devices, pdk, seed, on):
    """The dark-frame deck at a seed with mismatch left on the groups in 'on'."""
    lines = list(netlist)
    for index, _, _, group in devices:
        if group not in on:
            lines[index] += " " + NO_MISMATCH
    return "\n".join([lines[0]] + header(pdk, seed, bool(on)) + lines[1:]) + "\n" + CONTROL


# ---- runs ------------------------------------------------------------------------------------

def offset_from(output):
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise SplitError("the deck printed no offset_mv")
    try:
        value = float(found[-1])
    except ValueError:
        raise SplitError(f"offset_mv is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise SplitError("offset_mv is not finite")
    return value


# the kit's ngspice settings (libs.tech/ngspice/spinit): without hsa, the column's many-finger
# idle rows find no model bin
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(folder, name, text):
    """ngspice's output for a deck; an error line or a non-zero exit fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    (folder / f"{name}.sp").write_text(text, encoding="ascii")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output, encoding="ascii", errors="replace")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise SplitError(f"ngspice failed on {folder / name}.sp: "
                         f"{errors[0] if errors else done.returncode}")
    return output


def run(folder, name, text):
    output = simulate(folder, name, text)
    try:
        return offset_from(output)
    except SplitError as error:
        raise SplitError(f"{folder / name}.sp: {error}") from None


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def split(folder, seeds, jobs, pdk, extracted=None, groups=GROUPS):
    """Each seed's offset with each of 'groups' alone and with every group on."""
    library = pdk / CELL_LIBRARY
    netlist = dark_frame_netlist(library, extracted)
    devices = kit_devices(netlist)
    passes = {label: {label} for label in groups}
    passes["all"] = set(GROUPS)
    jobs_list = [("nominal", 1, set())]
    jobs_list += [(name, seed, on) for name, on in passes.items() for seed in seeds]

    def one(job):
        name, seed, on = job
        slug = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        return job, run(folder / slug, f"seed{seed}", deck(netlist, devices, pdk, seed, on))

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (name, seed, _), value in pool.map(one, jobs_list):
            results[(name, seed)] = value
    return results, {label: sum(1 for device in devices if device[3] == label)
                     for label in GROUPS}


def report(results, seeds, counts, netlist, groups=GROUPS):
    nominal = results[("nominal", 1)]
    rows = []
    for label in list(groups) + ["all"]:
        values = [results[(label, seed)] for seed in seeds]
        rows.append((label, sigma(values), sum(values) / len(values)))
    lines = [f"offset split, dark frame at ss_cold, seeds {seeds[0]} to {seeds[-1]}, {netlist}",
             f"{'group':44s} {'devices':>7s} {'sigma mV':>9s} {'mean mV':>9s}"]
    for label, spread, mean in rows[:-1]:
        lines.append(f"{label:44s} {counts[label]:7d} {spread:9.3f} {mean:9.3f}")
    total = math.sqrt(sum(row[1] ** 2 for row in rows[:-1]))
    if list(groups) == GROUPS:
        lines.append(f"{'root sum of squares':44s} {'':7s} {total:9.3f}")
    lines.append(f"{'all groups on':44s} {sum(counts.values()):7d} {rows[-1][1]:9.3f} "
                 f"{rows[-1][2]:9.3f}")
    lines.append(f"{'no mismatch':44s} {'':7s} {'':9s} {nominal:9.3f}")
    if list(groups) == GROUPS:
        # the groups' shifts add up to the all-on shift when the draws are kept and the
        # offset is linear in them
        residual = [results[("all", seed)] - nominal
                    - sum(results[(label, seed)] - nominal for label in GROUPS) for seed in seeds]
        lines.append(f"sum of the groups' shifts against the all-on shift, largest difference "
                     f"{max(abs(value) for value in residual):.3f} mV")
        lines.append(f"offset_rss_mv = {total:.4f}")
    lines.append(f"offset_sigma_mv = {rows[-1][1]:.4f}")
    return "\n".join(lines)


def add_extracted_option(parser):
    """The --extracted option of the splits: the drawn core's extracted netlists."""
    parser.add_argument("--extracted", type=Path, metavar="FOLDER",
                        help="the drawn core from FOLDER/CELL.spice (signoff extract) instead of "
                             "the schematic leaves")


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder, e.g. build/offset_split")
    parser.add_argument("--samples", type=int, default=40, help="seeds 1 to N (40)")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (3)")
    parser.add_argument("--groups", default=None, metavar="N,N",
                        help="split only these groups, numbered from 1 in the table's order; "
                             "0 for none, the all-on pass alone")
    add_extracted_option(parser)
    arguments = parser.parse_args(argv)
    pdk = pdk_root()
    seeds = list(range(1, arguments.samples + 1))
    groups = GROUPS
    if arguments.groups is not None:
        numbers = [int(number) for number in arguments.groups.split(",")]
        if any(number < 0 or number > len(GROUPS) for number in numbers):
            raise SystemExit(f"groups are numbered 1 to {len(GROUPS)}")
        groups = [GROUPS[number - 1] for number in numbers if number]
    try:
        results, counts = split(arguments.folder.resolve(), seeds, arguments.jobs,
                                pdk,
                                arguments.extracted.resolve() if arguments.extracted else None,
                                groups)
    except SplitError as error:
        raise SystemExit(f"offset split: {error}") from None
    netlist = "extracted core" if arguments.extracted else "schematic leaves"
    text = report(results, seeds, counts, netlist, groups)
    (arguments.folder / "split.txt").write_text(text + "\n", encoding="ascii")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
