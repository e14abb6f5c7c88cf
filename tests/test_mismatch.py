import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dsc_ring  # noqa: E402
from quasp import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "mismatch_cells.spice").read_text()
FACTOR = 1e6
SENSING = ["qsp_mux", "qsp_dsc", "qsp_comparator"]


def changed_lines(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return {number: line for number, (was, line) in enumerate(zip(old, new)) if was != line}


# NETLIST
def test_the_listed_cells_kit_devices_get_the_mult():
    text = spice.without_mismatch(CELLS, ["ring_leaf"], FACTOR)
    lines = text.splitlines()
    assert "xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1000000 $ minimum size" in lines
    assert "XR1 in mid vss sky130_fd_pr__res_high_po W=0.5 L=33 m=66 mult=1000000" in lines


def test_an_existing_mult_is_multiplied_and_m_kept():
    lines = spice.without_mismatch(CELLS, ["ring_leaf"], FACTOR).splitlines()
    assert "xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4000000" in lines
    assert "+ w=10 l=10 MULT = 2000000" in lines
    assert "XP2 out vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 mult={(units)*1000000}" in lines


def test_other_cells_plain_elements_and_comments_are_unchanged():
    text = spice.without_mismatch(CELLS, ["ring_leaf"], FACTOR)
    old = CELLS.splitlines()
    changed = changed_lines(CELLS, text)
    assert sorted(old[number].split()[0] for number in changed) == ["+", "XP2", "XR1", "xn1", "xp1"]
    assert text.endswith(".ends sensing_leaf\n")


def test_two_listed_cells_change_together():
    changed = changed_lines(CELLS, spice.without_mismatch(CELLS, ["ring_leaf", "SENSING_LEAF"], FACTOR))
    assert len(changed) == 8
    assert all("mult" in line.lower() for line in changed.values())


def test_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError, match="lacks qsp_delay"):
        spice.without_mismatch(CELLS, ["ring_leaf", "qsp_delay"], FACTOR)


def test_a_cell_without_its_end_fails():
    with pytest.raises(spice.SimulationError, match="sensing_leaf has no .ends"):
        spice.without_mismatch(CELLS.replace(".ends sensing_leaf", ""), ["ring_leaf"], FACTOR)


def test_the_kit_devices_are_found_by_cell():
    devices = [(cell, name) for cell, name, _ in spice.kit_devices(CELLS)]
    assert devices == [("ring_leaf", "xn1"), ("ring_leaf", "xp1"), ("ring_leaf", "XP2"), ("ring_leaf", "XR1"),
                       ("ring_leaf", "xc1"), ("sensing_leaf", "xn1"), ("sensing_leaf", "xp1"), ("sensing_leaf", "xr1")]
    assert spice.kit_devices((spice.CELLS / "qsp_ring.spice").read_text()) == []


# KIT
def sampled_header(nominal, seed):
    text = nominal.read_text()
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), (".option seed=1", f".option seed={seed}")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = nominal.parent / f"sample{seed}.spice"
    path.write_text(text)
    return path


def drain_currents(directory, header, netlist, name):
    deck = "\n".join([
        "* a held and a sampled nfet", f".include {header}", f".include {netlist}",
        "vdrain d 0 1.8", "vgate g 0 0.7", "vheld d dheld 0", "vsampled d dsampled 0",
        "xheld dheld g 0 held", "xsampled dsampled g 0 sampled",
        ".control", "op", "print i(vheld) i(vsampled)", ".endc", ".end"]) + "\n"
    log = spice.run(deck, directory, name)
    found = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)\s*$", log, re.MULTILINE))
    return float(found["vheld"]), float(found["vsampled"])


def test_the_mult_switches_the_kits_mismatch_off_and_nothing_else(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(spice.without_mismatch((CASES / "mismatch_pair.spice").read_text(), ["held"], FACTOR))
    nominal = spice.own_header("tt_1v80_27c", tmp_path)
    held_nominal, sampled_nominal = drain_currents(tmp_path, nominal, netlist, "nominal")
    assert held_nominal == pytest.approx(sampled_nominal, rel=1e-6)
    assert 1e-6 < held_nominal < 4e-6

    held, sampled = [], []
    for seed in range(1, 5):
        current = drain_currents(tmp_path, sampled_header(nominal, seed), netlist, f"sample{seed}")
        held.append(current[0] / held_nominal - 1)
        sampled.append(current[1] / sampled_nominal - 1)
    assert max(abs(error) for error in held) < 0.01
    assert max(abs(error) for error in sampled) > 0.2


# BENCH
def test_the_ring_deck_takes_qsp_ring_from_the_cells():
    assert dsc_ring.parents() == [spice.CELLS / "qsp_ring.spice"]


def test_the_mismatch_mode_holds_the_ring_nominal_and_leaves_the_sensing_path(tmp_path):
    netlist = spice.own_netlist(tmp_path, dsc_ring.LEAVES)
    copy = dsc_ring.nominal_ring(tmp_path, CASES / "mismatch_header.spice", netlist)
    assert copy.parent == tmp_path and copy != netlist
    before, after = netlist.read_text(), copy.read_text()
    changed = changed_lines(before, after)
    ring = {name.lower() for name in dsc_ring.NOMINAL}
    devices = spice.kit_devices(before)
    held = {numbers[-1] for cell, _, numbers in devices if cell in ring}
    assert held and set(changed) == held
    assert all(re.search(r"mult=[1-9]\d{6,}(\s|$)", line) for line in changed.values())
    sensing = [numbers for cell, _, numbers in devices if cell in SENSING]
    assert sensing and all(number not in changed for numbers in sensing for number in numbers)


def test_the_mismatch_mode_fails_without_sampled_mismatch(tmp_path):
    netlist = spice.own_netlist(tmp_path, dsc_ring.LEAVES)
    with pytest.raises(ValueError, match="does not switch the kit's mismatch on"):
        dsc_ring.nominal_ring(tmp_path, CASES / "nominal_header.spice", netlist)


def test_the_mismatch_mode_fails_on_a_netlist_short_of_a_ring_cell(tmp_path):
    netlist = spice.own_netlist(tmp_path, [leaf for leaf in dsc_ring.LEAVES if leaf != "qsp_tspc_div2"])
    with pytest.raises(spice.SimulationError, match="lacks qsp_tspc_div2"):
        dsc_ring.nominal_ring(tmp_path, CASES / "mismatch_header.spice", netlist)


def test_the_mismatch_mode_fails_on_a_parent_with_a_device_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(dsc_ring, "DECK", CASES / "parent_deck.spice")
    monkeypatch.setattr(spice, "CELLS", CASES)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    with pytest.raises(ValueError, match="mismatch_parent.spice holds kit devices of its own \\(xkeeper\\)"):
        dsc_ring.nominal_ring(tmp_path, CASES / "mismatch_header.spice", netlist)
