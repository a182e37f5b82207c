import importlib.util
import json
import subprocess
from pathlib import Path

import pytest

from measure import flow, sequencer
from measure.flow import FlowError
from measure.sequencer import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# sequencer: reading a testbench log

def test_count_reads_its_figure():
    log = "window 1.0 ns nominal: null 0.1 mV\nchecks = 3729\nfailures = 7\n"
    assert sequencer.count(log, "failures") == 7
    assert sequencer.count(log, "checks") == 3729


def test_count_missing_or_twice_or_garbled_raises():
    with pytest.raises(BenchError):
        sequencer.count("checks = 3\n", "failures")
    with pytest.raises(BenchError):
        sequencer.count("failures = 0\nfailures = 0\n", "failures")
    for garbled in ("failures = x", "failures = -1", "failures = 2.5", "failures ="):
        with pytest.raises(BenchError):
            sequencer.count(garbled + "\n", "failures")


# sequencer: compiled and run in Icarus

def stand_in(monkeypatch, testbench):
    monkeypatch.setattr(sequencer, "RUNS", {"bench": ([f"tests/cases/{testbench}"], "failures", "checks")})
    monkeypatch.setattr(sequencer, "RTL", [])


def test_run_returns_the_printed_count(monkeypatch, tmp_path):
    stand_in(monkeypatch, "logic_count_tb.sv")
    assert sequencer.run(tmp_path, "bench") == 3


@pytest.mark.parametrize("testbench", ["logic_silent_tb.sv", "logic_idle_tb.sv", "logic_fatal_tb.sv",
                                       "logic_broken_tb.sv"])
def test_run_without_a_sound_count_raises(monkeypatch, tmp_path, testbench):
    stand_in(monkeypatch, testbench)
    with pytest.raises(BenchError):
        sequencer.run(tmp_path, "bench")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BenchError):
        sequencer.design_sources(tmp_path / "6_final.v")


def test_bench_passes_the_sequencer_and_fails_it_before_the_d2_fix(monkeypatch, tmp_path):
    assert sequencer.run(tmp_path, "bench") == 0
    before = tmp_path / "sequencer_before_d2.sv"
    subprocess.run(["patch", "--quiet", "-o", str(before), str(sequencer.ROOT / "rtl/sequencer.sv"),
                    str(CASES / "logic_before_d2.patch")], check=True)
    monkeypatch.setattr(sequencer, "RTL", [str(before)])
    assert sequencer.run(tmp_path, "bench") > 0
    log = (tmp_path / "bench.log").read_text()
    assert "rst_n_mid_chirp: valid high before a complete reset since rst_n" in log
    assert "rst_n_mid_chirp: output not nulled" in log


# flow: routing

def route_report(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna,
                       "detailedroute__route__drc_errors__iter:0": 12})


def test_route_violations_add_drc_and_antenna():
    assert flow.route_violations(route_report(0, 0)) == 0
    assert flow.route_violations(route_report(3, 2)) == 5
    assert flow.route_violations(route_report(2, 3)) == 5


def test_route_report_missing_a_count_or_garbled_raises():
    with pytest.raises(FlowError):
        flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        flow.route_violations(route_report("many", 0))


# flow: slack

def test_slack_of_the_fast_corner_log():
    log = (CASES / "logic_sta_fast.log").read_text()
    assert flow.slack(log) == (pytest.approx(14.9639), pytest.approx(0.1167))
    assert flow.setup_problems(log) == []


def test_slack_keeps_setup_and_hold_apart_in_either_order():
    assert flow.slack("worst slack min 0.25\nworst slack max 3.5\n") == (3.5, 0.25)
    assert flow.slack("worst slack max 0.25\nworst slack min 3.5\n") == (0.25, 3.5)


def test_negative_slack_keeps_its_sign():
    assert flow.slack("worst slack max -1.2500\nworst slack min -0.0500\n") == (-1.25, -0.05)


@pytest.mark.parametrize("log", ["worst slack max 1.0\n", "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n",
                                 "worst slack max INF\nworst slack min 0.1\n", "worst slack max abc\nworst slack min 0.1\n",
                                 ""])
def test_slack_missing_or_garbled_raises(log):
    with pytest.raises(FlowError):
        flow.slack(log)


def test_setup_problems_flag_anything_but_the_synchronisers():
    other_endpoint = ("begin check_setup\nWarning: There are 4 unconstrained endpoints.\n"
                      "  sync_first$_DFF_PN1_/D\n  gain_first$_DFF_PN0_/D\n  phi1$_DFF_PN1_/D\n"
                      "  gain_sync$_DFF_PN0_/D\nend check_setup\n")
    assert flow.setup_problems(other_endpoint) == ["unconstrained endpoint phi1$_DFF_PN1_/D",
                                                   "unconstrained endpoint gain_sync$_DFF_PN0_/D"]
    no_delay = ("begin check_setup\nWarning: There are 2 input ports missing set_input_delay.\n"
                "  chirp_rst\n  rst_n\nend check_setup\n")
    assert len(flow.setup_problems(no_delay)) == 3
    with pytest.raises(FlowError):
        flow.setup_problems("worst slack max 1.0\nworst slack min 0.1\n")


# flow: constraints and corners

def test_derate_of_the_project_constraints():
    flow.derate((ROOT / "flow" / "constraint.sdc").read_text())


@pytest.mark.parametrize("sdc", ["set_timing_derate -early 0.95\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n",
                                 "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"])
def test_derate_missing_or_wrong_raises(sdc):
    with pytest.raises(FlowError):
        flow.derate(sdc)


def test_corner_libraries_of_the_flow_config():
    libraries = flow.corner_libraries((ROOT / "flow" / "config.mk").read_text())
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_corner_libraries_missing_raises():
    with pytest.raises(FlowError):
        flow.corner_libraries("export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib\n")


# timing diagram: reading the testbench's VCD

def timing_plot():
    spec = importlib.util.spec_from_file_location("timing_plot", ROOT / "tb" / "timing_plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Known edges in the testbench's scope, and a clk of the same name one level up
KNOWN_VCD = """\
$timescale 1ps $end
$scope module sequencer_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var reg 1 " phi1a $end
$var reg 5 # count [4:0] $end
$upscope $end
$var wire 1 $ clk $end
$upscope $end
$enddefinitions $end
#0
0!
1"
b00000 #
0$
#10000
1!
1$
#30000
0"
b00001 #
#1500000
x"
"""


@pytest.fixture
def known_vcd(tmp_path):
    path = tmp_path / "known.vcd"
    path.write_text(KNOWN_VCD)
    return path


def test_vcd_reader_takes_the_scope_edges_in_ns(known_vcd):
    changes = timing_plot().read_vcd(known_vcd, "sequencer_tb.dut", ["clk", "phi1a"])
    assert changes["clk"] == [(0.0, 0), (10.0, 1)]
    assert changes["phi1a"] == [(0.0, 1), (30.0, 0), (1500.0, 0)]


def test_vcd_reader_missing_signal_raises(known_vcd):
    with pytest.raises(ValueError):
        timing_plot().read_vcd(known_vcd, "sequencer_tb.dut", ["clk", "valid"])
