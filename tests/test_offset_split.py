import math
import os
from pathlib import Path

import pytest

from raikol import offset_split, powerdown_split
from raikol.offset_split import GROUPS, SplitError

PDK = os.environ.get("PDK_ROOT")
needs_kit = pytest.mark.skipif(not PDK, reason="PDK_ROOT is not set")


def test_sigma_known_answer():
    assert offset_split.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert offset_split.sigma([2.0, 2.0, 2.0]) == 0


def test_offset_read_and_garbled():
    assert offset_split.offset_from("dark_r = 1\noffset_mv = 1.25\n") == 1.25
    with pytest.raises(SplitError):
        offset_split.offset_from("offset = 1.25\n")
    with pytest.raises(SplitError):
        offset_split.offset_from("offset_mv = nan\n")
    with pytest.raises(SplitError):
        offset_split.offset_from("offset_mv = 1.2.5\n")


@pytest.mark.parametrize("subcircuit, line, group", [
    ("raikol_buffers", "XMR1 VD VR OUTR VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9", 7),
    ("raikol_buffers", "X24 OUTR VR vd VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9", 7),
    ("raikol_buffers", "X0 vd VDD_PIX VDD VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9", 9),
    ("raikol_buffers", "X9 VSS NB sinks VSS sky130_fd_pr__nfet_01v8 w=3 l=2", 8),
    ("raikol_sh", "X3 VR SHR midr VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9", 4),
    ("raikol_sh", "X2 VR VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11", 6),
    ("raikol_sh", "X11 VDD lowr pur VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", 5),
    ("raikol_pixel", "XM3 VDD_PIX fd follower VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.25", 0),
    ("raikol_pixel", "XM2 fd TX PD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5", 1),
    ("raikol_bias", "X3 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8", 3),
    (None, "xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2", 10),
])
def test_groups_of_schematic_and_extracted_devices(subcircuit, line, group):
    assert offset_split.group_of(subcircuit, line.split()) == GROUPS[group]


@needs_kit
def test_one_group_keeps_its_mismatch():
    library = Path(PDK) / offset_split.CELL_LIBRARY
    netlist = offset_split.dark_frame_netlist(library)
    devices = offset_split.kit_devices(netlist)
    counts = {group: sum(1 for device in devices if device[3] == group) for group in GROUPS}
    # the drain cascode is two fingers of W 10, one at the end of each follower row
    assert counts["output followers"] == 2 and counts["drain cascode"] == 2
    assert counts["hold capacitors"] == 8 and counts["sample switches (natives)"] == 4
    text = offset_split.deck(netlist, devices, Path(PDK), 7, {"output followers"})
    lines = text.splitlines()
    follower = next(line for line in lines if line.startswith("XMR1 VD VR OUTR"))
    cascode = next(line for line in lines if line.startswith("XMC1 "))
    assert offset_split.NO_MISMATCH not in follower
    assert cascode.endswith(offset_split.NO_MISMATCH)
    assert ".option seed=7" in lines and ".param MC_MM_SWITCH=1" in lines
    nominal = offset_split.deck(netlist, devices, Path(PDK), 1, set()).splitlines()
    assert ".param MC_MM_SWITCH=0" in nominal


def test_powerdown_probes_read_and_missing():
    output = "total_na = -2e-09 -1e-09\nprobe0 = 1.5e-09\nprobe1 = -2e-10\n"
    supply, pixel, values = powerdown_split.read(output, 2)
    assert (supply, pixel) == pytest.approx((2.0, 1.0))
    assert values == pytest.approx([1.5, -0.2])
    with pytest.raises(SplitError):
        powerdown_split.read(output, 3)
    with pytest.raises(SplitError):
        powerdown_split.read("probe0 = 1e-9\n", 1)


def test_powerdown_supply_terminals_get_sources():
    lines = [".subckt raikol_sink VDD VDD_PIX VSS",
             "XMfloor_reference VDD_PIX VDD_PIX floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1",
             ".ends raikol_sink",
             "xreference vdd 0 control_low iref raikol_bench_reference"]
    out, probes = powerdown_split.instrumented(lines)
    assert [probe[3] for probe in probes] == ["d", "g", "vdd"]
    assert "vp_XMfloor_reference_d VDD_PIX p_XMfloor_reference_d 0" in out
    assert out[-1].startswith("xreference xreference_vdd 0")


def test_powerdown_garbled_current():
    with pytest.raises(SplitError):
        powerdown_split.read("total_na = -2e-09 -1e-09\nprobe0 = 1.5e-0x9\n", 1)


def test_report_root_sum_of_squares_and_residual():
    seeds = [1, 2, 3]
    results = {("nominal", 1): 1.0}
    shifts = {GROUPS[0]: [1.0, -1.0, 0.0], GROUPS[1]: [0.0, 2.0, -2.0]}
    for label in GROUPS:
        for k, seed in enumerate(seeds):
            results[(label, seed)] = 1.0 + shifts.get(label, [0.0] * 3)[k]
    for k, seed in enumerate(seeds):
        results[("all", seed)] = 1.0 + sum(values[k] for values in shifts.values())
    counts = {label: 1 for label in GROUPS}
    text = offset_split.report(results, seeds, counts, "test")
    assert f"offset_rss_mv = {math.sqrt(1 + 4):.4f}" in text
    assert "largest difference 0.000 mV" in text
    only = offset_split.report(results, seeds, counts, "test", [GROUPS[1]])
    assert "offset_rss_mv" not in only and GROUPS[0] not in only
    assert f"offset_sigma_mv = {offset_split.sigma([2.0, 2.0, -1.0]):.4f}" in only
