"""Loop gain of each feedback loop of the channel, in the sample and the hold state."""

import os
import re
import sys
from pathlib import Path

from . import deck, loop, waveform
from .deck import ROOT
from .waveform import WaveformError

# Each loop is broken where the listed terminals leave their net, with a voltage and a current
# probe in the break, and a differential loop at both sides with opposite signs.
# loop name: (figure, subcircuit, [(elements whose terminal moves to the load side, terminal index, sign)])
PROBES = {
    "diff": ("pm_diff_deg", "ota", [(("xr2p", "xc2p"), (0, 1), 1), (("xr2n", "xc2n"), (0, 1), -1)]),
    "cmfb": ("pm_cmfb_deg", "ota", [(("xm3", "xm4"), (1, 1), 1)]),
    "gm_cm": ("pm_gm_cm_deg", "transconductor", [(("xmt",), (1,), 1)]),
}

STATES = {
    "sample": "vphase1a phase1a_logic 0 {vdd}\nvphase1 phase1_logic 0 {vdd}\n",
    "hold": (ROOT / "benches" / "hold.spice").read_text(),
}

# the held nodes beside the values they sample, checked as in the ac and noise benches
FLOATING = """let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print v(xdut.vgb) v(xdut.gp) v(xdut.gn) v(xdut.vref) v(xdut.dp) v(xdut.dn)
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end"""


def subcircuit_spans(netlist):
    """{subcircuit name in lower case: (start, end)} line spans of each subcircuit body."""
    spans, name, start = {}, None, 0
    lines = netlist.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start = words[1].lower(), number
        elif words and words[0].lower() == ".ends" and name:
            spans[name] = (start, number)
            name = None
    return lines, spans


def insert_probe(netlist, key):
    """The netlist with the probe of one loop in its subcircuit; the probe's ac levels are parameters."""
    _, subcircuit, breaks = PROBES[key]
    lines, spans = subcircuit_spans(netlist)
    if subcircuit not in spans:
        raise WaveformError(f"the netlist has no subcircuit {subcircuit}")
    start, end = spans[subcircuit]
    added = []
    for number, (elements, terminals, sign) in enumerate(breaks):
        source = None
        for element, terminal in zip(elements, terminals):
            line = find(lines, start, end, element)
            words = lines[line].split()
            if source not in (None, words[1 + terminal]):
                raise WaveformError(f"{element} does not share the net {source} of the other broken terminals")
            source = words[1 + terminal]
            words[1 + terminal] = f"{source}_loop{number}"
            lines[line] = " ".join(words)
        level = "" if sign > 0 else "-"
        added += [f"vloop{number} {source}_loop{number} {source} dc 0 ac {{{level}probe_v}}",
                  f"iloop{number} 0 {source} dc 0 ac {{{level}probe_i}}"]
    lines[end:end] = added
    return "\n".join(lines)


def find(lines, start, end, element):
    for number in range(start + 1, end):
        words = lines[number].split()
        if words and words[0].lower() == element:
            return number
    raise WaveformError(f"the subcircuit has no element {element}")


def loop_deck(header, netlist, state, key, instance):
    breaks = PROBES[key][2]
    level = 0.5 if len(breaks) > 1 else 1.0
    # The loop's own net may be a port of its subcircuit, so the source side is read as the load
    # side less the probe's voltage, which is 1 in all.
    sides = " - ".join(f"v({instance}.{node}_loop{number})" for number, node in enumerate(source_nets(netlist, key)))
    currents = " - ".join(f"i(v.{instance}.vloop{number})" for number in range(len(breaks)))
    return [f"* loop {key} in the {state} state", *deck.around_channel(header, insert_probe(netlist, key), STATES[state]),
            f".param probe_v={level} probe_i=0", ".control", "op", FLOATING,
            "ac dec 20 1e3 1e10", f"let source_side = {sides} - 1", "wrdata voltage.txt source_side",
            "alterparam probe_v=0", f"alterparam probe_i={level}", "reset",
            "ac dec 20 1e3 1e10", f"let probe_current = {currents}", "wrdata current.txt probe_current",
            ".endc", ".end"]


def source_nets(netlist, key):
    _, subcircuit, breaks = PROBES[key]
    lines, spans = subcircuit_spans(netlist)
    start, end = spans[subcircuit]
    return [lines[find(lines, start, end, elements[0])].split()[1 + terminals[0]] for elements, terminals, _ in breaks]


def instance_path(subcircuit):
    return {"ota": "xdut.xcore.xota", "transconductor": "xdut.xgm"}[subcircuit]


def margin(folder, header, netlist, state, key):
    run = folder / f"{key}_{state}"
    run.mkdir(exist_ok=True)
    printed = deck.run(run, "loop", loop_deck(header, netlist, state, key, instance_path(PROBES[key][1])))
    floating = [abs(float(value)) for value in re.findall(r"(?m)^float_\w+_mv\s*=\s*(\S+)", printed)]
    if len(floating) != 4:
        raise WaveformError(f"the floating nodes were not printed for loop {key} in the {state} state")
    freq, (source_voltage,) = waveform.read(run / "voltage.txt", complex_values=True)
    _, (probe_current,) = waveform.read(run / "current.txt", complex_values=True)
    gain = loop.double_injection(source_voltage, probe_current)
    return loop.phase_margin(freq, gain), max(floating)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    failed = False
    for key, (figure, _, breaks) in PROBES.items():
        if not breaks:
            continue
        try:
            found = {state: margin(folder, header, netlist, state, key) for state in STATES}
        except WaveformError as error:
            print(f"Error: {error}")
            failed = True
            continue
        for state, (value, floating) in found.items():
            print(f"{figure.replace('_deg', '')}_{state}_deg = {value:.4g}")
            print(f"{key}_{state}_float_mv = {floating:.4g}")
        print(f"{figure} = {loop.worst(value for value, _ in found.values()):.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
