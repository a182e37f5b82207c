from pathlib import Path

import pytest

from measure import stability
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def probed(name, key="diff"):
    netlist = (CASES / name).read_text()
    text, subcircuit, sources = stability.insert_probe(netlist, key)
    return {line.split()[0]: line.split() for line in text.split("\n") if line.split()}, subcircuit, sources


# the differential break at the output end of R2

def test_break_takes_the_first_section_and_its_coupling():
    devices, subcircuit, sources = probed("loop_sections_flat.spice")
    assert (subcircuit, sources) == ("amp_core", ["op", "on"])
    for name, position in {"X12": 1, "X14": 1, "X16": 2, "C3": 1, "C4": 1}.items():
        assert devices[name][position] == "op_loop0", name
    for name, position in {"X41": 2, "X42": 1, "X44": 1, "C6": 2}.items():
        assert devices[name][position] == "on_loop1", name
    assert "vloop0 op_loop0 op dc 0 ac {probe_v}".split() == devices["vloop0"]
    assert "vloop1 on_loop1 on dc 0 ac {-probe_v}".split() == devices["vloop1"]


def test_break_leaves_the_rest_of_the_output_node():
    devices, _, _ = probed("loop_sections_flat.spice")
    assert devices["X20"][1] == "op" and devices["X49"][1] == "on"
    assert devices["C5"][1] == "op" and devices["C7"][1] == "on"
    assert devices["X50"][1] == "on"
    assert devices["X19"][1:4] == ["XOTA_r2p1", "XOTA_gain_lo", "sp"]
    assert devices["X17"][1:3] == ["XOTA_r2p1", "XOTA_r2p2"]


def test_break_in_the_schematic_sections():
    devices, subcircuit, sources = probed("loop_schematic.spice")
    assert (subcircuit, sources) == ("ota", ["op", "on"])
    assert devices["XR2P"][1] == devices["XC2P"][2] == "op_loop0"
    assert devices["XR2N"][1] == devices["XC2N"][2] == "on_loop1"
    assert devices["XSR2P"][1:4] == ["r2p1", "gain_lo", "sp"]
    assert devices["XR2P2"][1:3] == ["r2p1", "sp"]


def test_break_in_the_drawn_ota():
    netlist = (Path(stability.ROOT) / "spice" / "ota.spice").read_text()
    text, subcircuit, _ = stability.insert_probe(netlist, "diff")
    moved = [line.split()[0] for line in text.split("\n") if "op_loop0" in line.split()[1:3] and line[0] == "X"]
    assert subcircuit == "ota"
    assert sorted(moved) == ["XC2P1", "XR2P1A1", "XR2P1B1"]


def test_unlabelled_section_finds_no_break():
    with pytest.raises(WaveformError, match="no device terminal"):
        stability.insert_probe((CASES / "loop_sections_unlabelled.spice").read_text(), "diff")


def test_section_names_do_not_reach_other_nets():
    assert stability.on_net("XOTA_r2p1b", r"r2p\d[ab]?|sp", pattern=True)
    assert stability.on_net("sp", r"r2p\d[ab]?|sp", pattern=True)
    assert not stability.on_net("XOTA_r2p1c", r"r2p\d[ab]?|sp", pattern=True)
    assert not stability.on_net("XOTA_spare", r"r2p\d[ab]?|sp", pattern=True)
    assert not stability.on_net("r2p1", "r2p", pattern=False)


# the mode in each state

@pytest.mark.parametrize("state", list(stability.STATES))
def test_mode_sets_gain_logic(state):
    assert "vgain gain_logic 0 0\n" in stability.state_lines(state, "18")
    high = stability.state_lines(state, "30")
    assert "vgain gain_logic 0 {vdd}" in high and "gain_logic 0 0" not in high


def test_state_without_the_gain_source_raises(monkeypatch):
    monkeypatch.setitem(stability.STATES, "sample", "vphase1a phase1a_logic 0 {vdd}\n")
    with pytest.raises(WaveformError, match="gain_logic"):
        stability.state_lines("sample", "30")


def test_loop_deck_carries_the_mode():
    netlist = (CASES / "loop_schematic.spice").read_text()
    lines = stability.loop_deck("header.spice", netlist, "hold", "30", "diff")
    assert "30 dB mode" in lines[0]
    assert any("vgain gain_logic 0 {vdd}" in line for line in lines)


# figures of both modes

MARGINS = {("sample", "18"): 71.0, ("hold", "18"): 68.5, ("sample", "30"): 64.0, ("hold", "30"): 66.0}


def figures(monkeypatch, worst_mode, margins=MARGINS):
    def margin(folder, header, netlist, state, mode, key):
        return margins[(state, mode)], 0.1
    monkeypatch.setattr(stability, "margin", margin)
    printed = stability.loop_figures(Path("."), "header.spice", "", "diff", worst_mode)
    return dict(line.split(" = ") for line in printed)


def test_each_mode_gives_its_worse_state(monkeypatch):
    found = figures(monkeypatch, worst_mode=False)
    assert found["pm_diff_deg"] == "68.5"
    assert found["pm_diff_30_deg"] == "64"
    assert found["pm_diff_30_sample_deg"] == "64" and found["pm_diff_hold_deg"] == "68.5"
    assert found["diff_30_hold_float_mv"] == "0.1"
    assert "pm_diff_18_deg" not in found


def test_worst_mode_judges_both(monkeypatch):
    found = figures(monkeypatch, worst_mode=True)
    assert found["pm_diff_deg"] == "64"
    assert found["pm_diff_18_deg"] == "68.5"
    assert found["pm_diff_30_deg"] == "64"
    low = {**MARGINS, ("hold", "18"): 52.0}
    assert figures(monkeypatch, worst_mode=True, margins=low)["pm_diff_deg"] == "52"


def test_unknown_option_is_refused(capsys):
    assert stability.main(["stability", "--both", "diff"]) == 2
    assert "usage" in capsys.readouterr().err
