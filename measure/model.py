"""Real-number model of the channel against its transistors: block runs, the model in Icarus, the channel's .ac."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bandwidth, deck, model_fit, waveform
from .deck import ROOT
from .stability import with_channel_cells
from .waveform import WaveformError

MODEL = ROOT / "model" / "channel_model.sv"

# Fits stop at 150 MHz, three to five times the channel's bandwidth, because above that the
# blocks' zeros bend the responses and the poles that matter would move to follow them.
FIT_TOP = 150e6

# sampled_channel's timing in the hold deck
S_IN_OPENS = 1.08e-6
S_OUT_OPENS = 1.14e-6
HOLD_END = 4.14e-6

# model sweep: a 1 mV tone at each frequency, switched on after a quiet sample
STEP_NS = 0.1
TONE_START_NS = 600.0
WINDOW_START_NS = 800.0
FREQUENCIES = [1e6, *np.geomspace(5e6, 150e6, 36)]

# gain mode in dB: suffix of its files, parameters and tone lines
MODES = {18: "", 30: "_30"}


def template(name):
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def block_deck(header, netlist):
    return ["* FRAME-NULL model bench: block runs and the channel in the hold",
            f'.include "{header}"', netlist, f'.include "{ROOT}/spice/channel.spice"',
            f'.include "{ROOT}/benches/supply.spice"', f'.include "{ROOT}/benches/fixture.spice"',
            template("model_blocks.sp")]


def hold_deck(header, netlist):
    return ["* FRAME-NULL model bench: residual offset and droop after one real sample",
            f'.include "{header}"', netlist, template("model_hold.sp")]


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise WaveformError(f"ngspice printed {name} {len(found)} times")
    return float(found[0])


def blocks(folder, header, netlist):
    """Block parameters of the model, and the transistors' own gain and bandwidth."""
    log = deck.run(folder, "blocks", block_deck(header, netlist))
    floating = [abs(printed(log, f"float_{node}{suffix}_mv")) for node in ("gp", "gn", "dp", "dn")
                for suffix in MODES.values()]
    r_s = printed(log, "r_s_ohm")
    read = lambda name: waveform.read(folder / name, complex_values=True)
    freq, (front,) = read("front.txt")
    _, (gm, _) = read("gm.txt")
    _, (driver,) = read("driver.txt")

    d_in, f_source = model_fit.single_pole(freq, front, FIT_TOP)
    g_m, f_gm = model_fit.single_pole(freq, gm, FIT_TOP)
    a_f, f_driver = model_fit.single_pole(freq, driver, FIT_TOP)
    if not 0 < abs(g_m) * r_s < 1:
        raise WaveformError(f"G_m R_S of {abs(g_m) * r_s:.3g} gives no x, because G_m = (x/(1+x))/R_S stays under 1/R_S")
    x = abs(g_m) * r_s / (1 - abs(g_m) * r_s)
    parameters = {"X": x, "R_S_OHM": r_s, "D_IN": abs(d_in), "A_F": abs(a_f), "F_SOURCE_MHZ": f_source / 1e6,
                  "F_GM_MHZ": f_gm / 1e6, "F_DRIVER_MHZ": f_driver / 1e6}
    transistors = {}
    for mode, suffix in MODES.items():
        freq_core, (transimpedance, divider) = read(f"core{suffix}.txt")
        core = core_parameters(freq_core, transimpedance, divider, suffix)
        if d_in * g_m * a_f * core.pop("sign") <= 0:
            raise WaveformError(f"the blocks' signs multiply to an inverting channel in the {mode} dB mode, which the model is not")
        parameters.update(core)
        freq_channel, (channel,) = read(f"channel{suffix}.txt")
        gain_db = 20 * np.log10(np.abs(channel))
        transistors[mode] = (bandwidth.gain_at(freq_channel, gain_db, 1e6), bandwidth.bandwidth(freq_channel, gain_db))
    return parameters, abs(g_m), max(floating), transistors


def core_parameters(freq, transimpedance, divider, suffix=""):
    """The core's transimpedance, poles and C_OUT divider in one mode, under the model's names for it."""
    r_t, f_core, f_pair, q_pair = model_fit.pole_and_pair(freq, transimpedance, FIT_TOP)
    d_out = model_fit.low_frequency_gain(freq, divider)
    return {f"R2{suffix}_OHM": abs(r_t), f"D_OUT{suffix}": abs(d_out), f"F_CORE{suffix}_MHZ": f_core / 1e6,
            f"F_PAIR{suffix}_MHZ": f_pair / 1e6, f"Q_PAIR{suffix}": q_pair, "sign": math.copysign(1, r_t * d_out)}


def error_pct(model_value, transistor_value):
    """The model's error against the transistors, in % of theirs."""
    if not transistor_value > 0 or not math.isfinite(model_value):
        raise WaveformError(f"no error can be taken of {model_value:g} against {transistor_value:g}")
    return 100 * (model_value - transistor_value) / transistor_value


def hold(folder, header, netlist, gain):
    """Residual offset, the steps of S_IN and S_OUT, and droop, input-referred, from one sample and 3 us of hold.

    The output jump across S_OUT's opening is S_OUT's own step, because the chain has settled
    from S_IN's step by then and the part of it that C_OUT did not take up is already there.
    """
    deck.run(folder, "hold", hold_deck(header, netlist))
    time, (output, gate_p, gate_n) = waveform.read(folder / "hold.txt")
    gate = gate_p - gate_n
    residual = model_fit.held(time, output, S_OUT_OPENS + 1e-6) / gain
    step_in = model_fit.held(time, gate, S_OUT_OPENS - 5e-9) - model_fit.held(time, gate, S_IN_OPENS - 5e-9)
    step_out = (model_fit.held(time, output, S_OUT_OPENS + 0.1e-6) - model_fit.held(time, output, S_OUT_OPENS - 1e-9, span=12e-9)) / gain
    droop = model_fit.drift_per_us(time, output, S_OUT_OPENS + 1e-6, HOLD_END) / gain
    parameters = {"STEP_IN_MV": step_in * 1e3, "STEP_OUT_MV": step_out * 1e3, "DROOP_MV_PER_US": droop * 1e3}
    return parameters, residual


def sweep_bench(parameters):
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    lines = ["`timescale 1ns/1ps", "", "// tones through the model, one instance a frequency",
             "module model_tone #(parameter real FREQ = 1.0e6, parameter real STOP_NS = 1000.0,",
             "                    parameter bit GAIN_HI = 1'b0);",
             "    localparam real PI = 3.141592653589793;",
             "    real in_p = 0.9, in_n = 0.9, out_p, out_n, drive, phase;",
             "    real sum_sin = 0.0, sum_cos = 0.0;",
             "    integer count = 0;",
             "    logic phi1a = 1'b1, phi1 = 1'b1;",
             f"    channel_model #(.STEP_NS({STEP_NS}), {overrides}) model (",
             "        .in_p(in_p), .in_n(in_n), .phi1a(phi1a), .phi1(phi1), .gain_hi(GAIN_HI),",
             "        .out_p(out_p), .out_n(out_n));",
             "    initial begin",
             "        #500 phi1a = 1'b0;",
             "        #60 phi1 = 1'b0;",
             "    end",
             f"    always #({STEP_NS}) begin",
             f"        if ($realtime >= {TONE_START_NS}) begin",
             f"            drive = 0.5e-3 * $sin(2.0 * PI * FREQ * ($realtime - {TONE_START_NS}) * 1.0e-9);",
             "            in_p = 0.9 + drive;",
             "            in_n = 0.9 - drive;",
             "        end",
             f"        if ($realtime >= {WINDOW_START_NS} && $realtime < STOP_NS) begin",
             f"            phase = 2.0 * PI * FREQ * ($realtime - {TONE_START_NS}) * 1.0e-9;",
             "            sum_sin = sum_sin + (out_p - out_n) * $sin(phase);",
             "            sum_cos = sum_cos + (out_p - out_n) * $cos(phase);",
             "            count = count + 1;",
             "        end",
             "    end",
             "    initial begin",
             "        #(STOP_NS + 1.0);",
             "        $display(\"%0s %e %e\", GAIN_HI ? \"tone_30\" : \"tone\", FREQ,",
             "                 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / count / 1.0e-3);",
             "    end",
             "endmodule", "",
             "// 10 mV of DC through the hold deck's sample, read 1 us into the hold",
             "module model_hold;",
             "    real out_p, out_n;",
             "    logic phi1a = 1'b1, phi1 = 1'b1;",
             f"    channel_model #(.STEP_NS({STEP_NS}), {overrides}) model (",
             "        .in_p(0.905), .in_n(0.895), .phi1a(phi1a), .phi1(phi1), .gain_hi(1'b0),",
             "        .out_p(out_p), .out_n(out_n));",
             "    initial begin",
             f"        #{S_IN_OPENS * 1e9 + 0.03:.2f} phi1a = 1'b0;",
             f"        #{(S_OUT_OPENS - S_IN_OPENS) * 1e9:.2f} phi1 = 1'b0;",
             "        #1000.0 $display(\"held %e\", out_p - out_n);",
             "    end",
             "endmodule", "", "module model_sweep;"]
    stop = 0.0
    for index, freq in enumerate(FREQUENCIES):
        periods = math.ceil(freq * 0.5e-6)
        end = WINDOW_START_NS + periods / freq * 1e9
        stop = max(stop, end)
        for mode, suffix in MODES.items():
            gain_hi = "1'b1" if suffix else "1'b0"
            lines.append(f"    model_tone #(.FREQ({freq:.9g}), .STOP_NS({end:.6f}), .GAIN_HI({gain_hi})) tone{index}{suffix} ();")
    stop = max(stop, (S_OUT_OPENS + 1e-6) * 1e9)
    lines += ["    model_hold hold ();", f"    initial #({stop + 10.0:.3f}) $finish;", "endmodule", ""]
    return "\n".join(lines)


def model_run(folder, parameters):
    """({mode: (gain at 1 MHz in dB, -3 dB bandwidth in Hz)}, output 1 us into the hold deck's hold in V) of the model in Icarus."""
    (folder / "model_sweep.sv").write_text(sweep_bench(parameters))
    (folder / "model_parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
    build = subprocess.run(["iverilog", "-g2012", "-o", "model_sweep.vvp", str(MODEL), "model_sweep.sv"],
                           cwd=folder, capture_output=True, text=True, timeout=120)
    if build.returncode:
        raise WaveformError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", "model_sweep.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise WaveformError("vvp failed; see model_sweep.log")
    responses = {}
    for mode, suffix in MODES.items():
        freq, amplitude = model_fit.sweep(done.stdout, len(FREQUENCIES), "tone" + suffix)
        gain_db = 20 * np.log10(amplitude)
        responses[mode] = (bandwidth.gain_at(freq, gain_db, 1e6), bandwidth.bandwidth(freq, gain_db))
    held = re.findall(r"(?m)^held\s+(\S+)\s*$", done.stdout)
    if len(held) != 1:
        raise WaveformError("the model's hold run printed no held output")
    return responses, float(held[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = with_channel_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    try:
        parameters, g_m, floating, transistors = blocks(folder, header, netlist)
        channel_db = transistors[18][0]
        storage, residual = hold(folder, header, netlist, 10 ** (channel_db / 20))
        parameters.update(storage)
        models, model_held = model_run(folder, parameters)
        errors = {mode: error_pct(models[mode][1], transistors[mode][1]) for mode in MODES}
    except (WaveformError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}")
        return 1
    model_db = models[18][0]
    for mode, suffix in MODES.items():
        print(f"bw_err{suffix}_pct = {errors[mode]:.4g}")
        print(f"gain_err{suffix}_db = {models[mode][0] - transistors[mode][0]:.4g}")
        print(f"model_bw{suffix}_mhz = {models[mode][1] / 1e6:.4g}")
        print(f"transistor_bw{suffix}_mhz = {transistors[mode][1] / 1e6:.4g}")
        print(f"model_gain{suffix}_db = {models[mode][0]:.4g}")
        print(f"transistor_gain{suffix}_db = {transistors[mode][0]:.4g}")
    print(f"gm_ms = {g_m * 1e3:.4g}")
    print(f"r_s_ohm = {parameters['R_S_OHM']:.4g}")
    print(f"x = {parameters['X']:.4g}")
    print(f"c_in_divider = {parameters['D_IN']:.4g}")
    print(f"driver_gain = {parameters['A_F']:.4g}")
    for name in ("SOURCE", "GM", "DRIVER"):
        print(f"pole_{name.lower()}_mhz = {parameters[f'F_{name}_MHZ']:.4g}")
    for suffix in MODES.values():
        print(f"transimpedance{suffix}_kohm = {parameters[f'R2{suffix}_OHM'] / 1e3:.4g}")
        print(f"c_out_divider{suffix} = {parameters[f'D_OUT{suffix}']:.4g}")
        print(f"pole_core{suffix}_mhz = {parameters[f'F_CORE{suffix}_MHZ']:.4g}")
        print(f"pole_pair{suffix}_mhz = {parameters[f'F_PAIR{suffix}_MHZ']:.4g}")
        print(f"pair_q{suffix} = {parameters[f'Q_PAIR{suffix}']:.4g}")
    print(f"residual_mv = {residual * 1e3:.4g}")
    print(f"model_residual_mv = {model_held / 10 ** (model_db / 20) * 1e3:.4g}")
    print(f"step_in_mv = {parameters['STEP_IN_MV']:.4g}")
    print(f"step_out_mv = {parameters['STEP_OUT_MV']:.4g}")
    print(f"droop_mv = {parameters['DROOP_MV_PER_US'] * 100:.4g}")
    print(f"float_max_mv = {floating:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
