"""Loop gain of each feedback loop of the channel, in the sample and hold states of both gain modes."""

import os
import re
import sys
from pathlib import Path

from . import deck, loop, waveform
from .deck import ROOT
from .waveform import WaveformError

# Each loop is broken where chosen device terminals leave their net, with a voltage and a
# current probe in the break, and a differential loop at both sides with opposite signs. A
# break is found by nets and terminals, never by device names, so the same rule finds it in
# the schematic and in the flat extracted amp_core (devices renumbered, the ota's nets named
# XOTA_cmfb and so on).
#   ("gate", net): the gates on net of every MOSFET whose drain is elsewhere. A diode on the
#       net (XM11 on cmfb) stays whole, because its gate is part of the node it drives.
#   ("across", net, others): every terminal on net of a device that has another terminal on a
#       net matching the pattern others. R2 is four switched sections, so the differential
#       loop is broken where the first section meets the output: its units, its C2 share and
#       any extracted coupling from op into the chain or onto sp.
# loop name: (figure, [(rule, sign), ...])
PROBES = {
    "diff": ("pm_diff_deg", [(("across", "op", r"r2p\d[ab]?|sp"), 1), (("across", "on", r"r2n\d[ab]?|sn"), -1)]),
    "cmfb": ("pm_cmfb_deg", [(("gate", "cmfb"), 1)]),
    "gm_cm": ("pm_gm_cm_deg", [(("gate", "ctop"), 1)]),
}

STATES = {
    "sample": "vphase1a phase1a_logic 0 {vdd}\nvphase1 phase1_logic 0 {vdd}\nvgain gain_logic 0 0\n",
    "hold": (ROOT / "benches" / "hold.spice").read_text(),
}

# mode: (figure suffix, level of gain_logic)
MODES = {"18": ("", "0"), "30": ("_30", "{vdd}")}
GAIN_SOURCE = "vgain gain_logic 0 0"

# the channel's cells, from spice/ when the netlist does not hold them
CHANNEL_CELLS = ("bias", "transconductor", "amp_core", "driver")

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


def logical_lines(netlist):
    """The netlist's lines with '+' continuations joined onto the line they continue."""
    lines = []
    for line in netlist.split("\n"):
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name in lower case: (start, end)}: the line spans of each subcircuit body."""
    spans, name, start = {}, None, 0
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start = words[1].lower(), number
        elif words and words[0].lower() == ".ends" and name:
            spans[name] = (start, number)
            name = None
    return spans


def terminals(words, defined):
    """(terminal nets, model) of one element line, or None for anything that is not a device.

    Instances of subcircuits defined in the netlist are hierarchy, not devices.
    """
    if "$" in words:
        words = words[:words.index("$")]
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or positional[-1].lower() in defined:
            return None
        return positional[:-1], positional[-1].lower()
    if kind == "m" and len(words) >= 6:
        return words[1:5], words[5].lower()
    if kind in "rc" and len(words) >= 4:
        return words[1:3], kind
    return None


def on_net(net, name, pattern=False):
    """A net is name itself, or name under a flattened instance path (XOTA_cmfb).

    With pattern, name is a regular expression for the net's own name.
    """
    own = name if pattern else re.escape(name)
    return re.fullmatch(rf"(?:x[^_\s]*_)*(?:{own})", net, re.IGNORECASE) is not None


def broken_terminals(nets, model, rule):
    """Indices of the terminals that one device moves to the load side under a rule."""
    if rule[0] == "gate":
        if "fet" not in model or len(nets) != 4 or on_net(nets[0], rule[1]):
            return []
        return [1] if on_net(nets[1], rule[1]) else []
    _, net, others = rule
    if not any(on_net(name, others, pattern=True) for name in nets):
        return []
    return [index for index, name in enumerate(nets) if on_net(name, net)]


def find_breaks(netlist, key):
    """[(subcircuit, source net, [(line, terminal index), ...]) for each break of a loop].

    Every break must be found, and all of a loop's breaks in one subcircuit.
    """
    lines = logical_lines(netlist)
    spans = subcircuits(lines)
    found = []
    for rule, _ in PROBES[key][1]:
        places = []
        for subcircuit, (start, end) in spans.items():
            for number in range(start + 1, end):
                words = lines[number].split()
                device = terminals(words, spans) if words and not words[0].startswith(("*", ".")) else None
                if device:
                    places += [(subcircuit, words[1 + index], number, index) for index in broken_terminals(*device, rule)]
        if not places:
            raise WaveformError(f"loop {key}: no device terminal in the netlist matches {rule}")
        owners = {(subcircuit, net.lower()) for subcircuit, net, _, _ in places}
        if len(owners) != 1:
            raise WaveformError(f"loop {key}: the break {rule} falls on {sorted(owners)}, not on one net of one subcircuit")
        (subcircuit, _), = owners
        found.append((subcircuit, places[0][1], [(number, index) for _, _, number, index in places]))
    if len({subcircuit for subcircuit, _, _ in found}) != 1:
        raise WaveformError(f"loop {key}: its breaks lie in different subcircuits")
    return lines, spans, found


def insert_probe(netlist, key):
    """(netlist with the probes of one loop, subcircuit, source nets); the probe's ac levels are parameters."""
    lines, spans, found = find_breaks(netlist, key)
    subcircuit = found[0][0]
    added = []
    for number, ((_, source, places), (_, sign)) in enumerate(zip(found, PROBES[key][1])):
        for line, index in places:
            words = lines[line].split()
            words[1 + index] = f"{source}_loop{number}"
            lines[line] = " ".join(words)
        level = "" if sign > 0 else "-"
        added += [f"vloop{number} {source}_loop{number} {source} dc 0 ac {{{level}probe_v}}",
                  f"iloop{number} 0 {source} dc 0 ac {{{level}probe_i}}"]
    end = spans[subcircuit][1]
    lines[end:end] = added
    return "\n".join(lines), subcircuit, [source for _, source, _ in found]


def instance_path(netlist, subcircuit):
    """The path of a subcircuit's one instance under the channel (xdut), read from the netlists."""
    text = netlist + "\n" + (ROOT / "spice" / "channel.spice").read_text()
    parents = {}
    lines = logical_lines(text)
    spans = subcircuits(lines)
    for parent, (start, end) in spans.items():
        for number in range(start + 1, end):
            words = [word for word in lines[number].split() if "=" not in word]
            if words and words[0].lower().startswith("x") and words[-1].lower() in spans:
                parents.setdefault(words[-1].lower(), []).append((parent, words[0].lower()))
    path, cell = [], subcircuit
    while cell != "channel":
        if len(parents.get(cell, [])) != 1:
            raise WaveformError(f"subcircuit {cell} is not instantiated exactly once under the channel")
        cell, instance = parents[cell][0]
        path.insert(0, instance)
    return ".".join(["xdut", *path])


def with_channel_cells(netlist):
    """The netlist, with every channel cell that it lacks included from its schematic in spice/."""
    defined = subcircuits(logical_lines(netlist))
    missing = [cell for cell in CHANNEL_CELLS if cell not in defined]
    return "\n".join([netlist, *(f'.include "{ROOT}/spice/{cell}.spice"' for cell in missing)])


def state_lines(state, mode):
    """The state's sources with gain_logic set for the mode."""
    text = STATES[state]
    if text.count(GAIN_SOURCE) != 1:
        raise WaveformError(f"the {state} state does not set gain_logic with '{GAIN_SOURCE}' exactly once")
    return text.replace(GAIN_SOURCE, f"vgain gain_logic 0 {MODES[mode][1]}")


def loop_deck(header, netlist, state, mode, key):
    probed, subcircuit, sources = insert_probe(netlist, key)
    instance = instance_path(netlist, subcircuit)
    level = 0.5 if len(sources) > 1 else 1.0
    # The loop's own net may be a port of its subcircuit, so the source side is read as the load
    # side less the probe's voltage, which is 1 in all.
    sides = " - ".join(f"v({instance}.{node}_loop{number})" for number, node in enumerate(sources))
    currents = " - ".join(f"i(v.{instance}.vloop{number})" for number in range(len(sources)))
    return [f"* loop {key} in the {state} state, {mode} dB mode",
            *deck.around_channel(header, probed, state_lines(state, mode)),
            f".param probe_v={level} probe_i=0", ".control", "op", FLOATING,
            "ac dec 20 1e3 1e10", f"let source_side = {sides} - 1", "wrdata voltage.txt source_side",
            "alterparam probe_v=0", f"alterparam probe_i={level}", "reset",
            "ac dec 20 1e3 1e10", f"let probe_current = {currents}", "wrdata current.txt probe_current",
            ".endc", ".end"]


def margin(folder, header, netlist, state, mode, key):
    run = folder / f"{key}{MODES[mode][0]}_{state}"
    run.mkdir(exist_ok=True)
    printed = deck.run(run, "loop", loop_deck(header, netlist, state, mode, key))
    floating = [abs(float(value)) for value in re.findall(r"(?m)^float_\w+_mv\s*=\s*(\S+)", printed)]
    if len(floating) != 4:
        raise WaveformError(f"the floating nodes were not printed for loop {key} in the {state} state, {mode} dB mode")
    freq, (source_voltage,) = waveform.read(run / "voltage.txt", complex_values=True)
    _, (probe_current,) = waveform.read(run / "current.txt", complex_values=True)
    gain = loop.double_injection(source_voltage, probe_current)
    return loop.phase_margin(freq, gain), max(floating)


def loop_figures(folder, header, netlist, key, worst_mode):
    """The figure lines of one loop, in both modes and both states.

    With worst_mode the loop's own figure is the worse of both modes, and the 18 dB mode's
    worse state is printed under the figure's name with _18 added.
    """
    name = PROBES[key][0].removesuffix("_deg")
    printed, worst = [], {}
    for mode, (suffix, _) in MODES.items():
        found = {state: margin(folder, header, netlist, state, mode, key) for state in STATES}
        for state, (value, floating) in found.items():
            printed.append(f"{name}{suffix}_{state}_deg = {value:.4g}")
            printed.append(f"{key}{suffix}_{state}_float_mv = {floating:.4g}")
        worst[mode] = loop.worst(value for value, _ in found.values())
    if worst_mode:
        printed.append(f"{name}_18_deg = {worst['18']:.4g}")
        printed.append(f"{name}_30_deg = {worst['30']:.4g}")
        printed.append(f"{name}_deg = {loop.worst(worst.values()):.4g}")
    else:
        printed += [f"{name}{MODES[mode][0]}_deg = {value:.4g}" for mode, value in worst.items()]
    return printed


def main(argv):
    options = [word for word in argv[1:] if word.startswith("-")]
    keys = [word for word in argv[1:] if not word.startswith("-")] or list(PROBES)
    unknown = [key for key in keys if key not in PROBES] + [word for word in options if word != "--worst-mode"]
    if unknown:
        print(f"usage: python3 -m measure.stability [--worst-mode] [{' '.join(PROBES)}]", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = with_channel_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    failed = False
    for key in keys:
        try:
            printed = loop_figures(folder, header, netlist, key, "--worst-mode" in options)
        except WaveformError as error:
            print(f"Error: {error}")
            failed = True
            continue
        print("\n".join(printed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
