"""Hold-state operating point of the channel: vdd - vref and vds - vdsat of every transistor."""

import os
import re
import sys
from pathlib import Path

from . import deck
from .deck import ROOT
from .waveform import WaveformError

# switches, their drivers and the core's start-up path are not meant to saturate
NOT_SATURATED = re.compile(r"\.xaz\.x(sin|sout|mi)|\.xbias\.xms")


def subcircuits(text):
    """{name: [(instance, model)]} of every subcircuit in a SPICE text."""
    found, name = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            found[name].append((words[0].lower(), model.lower()))
    return found


def transistors(parts, subcircuit, path):
    for instance, model in parts.get(subcircuit, []):
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            yield f"{path}.{instance}", model
        elif model in parts:
            yield from transistors(parts, model, f"{path}.{instance}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "spice" / "channel.spice").read_text()
    devices = list(transistors(subcircuits(text), "channel", "xdut"))
    if not devices:
        print("Error: no transistor found under the channel")
        return 1
    probes = [f"print @m.{path}.m{model}[vds] @m.{path}.m{model}[vdsat]" for path, model in devices]
    lines = ["* operating point in the hold",
             *deck.around_channel(os.environ["SIGNOFF_HEADER"], f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                                  (ROOT / "benches" / "hold.spice").read_text()),
             ".control", "op", "print v(vdd) v(xdut.vref)", *probes, ".endc", ".end"]
    try:
        log = deck.run(folder, "headroom", lines)
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    values = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", log)}
    try:
        vdd, vref = values["v(vdd)"], values["v(xdut.vref)"]
        # BSIM4 gives vds and vdsat of either polarity as positive numbers.
        margins = {path: values[f"@m.{path}.m{model}[vds]"] - values[f"@m.{path}.m{model}[vdsat]"]
                   for path, model in devices}
    except KeyError as missing:
        print(f"Error: ngspice printed no {missing}")
        return 1
    table = [f"{path:40s} {margin * 1e3:9.1f} mV" for path, margin in sorted(margins.items(), key=lambda item: item[1])]
    (folder / "headroom.txt").write_text("device, vds - vdsat\n" + "\n".join(table) + "\n")
    saturated = {path: margin for path, margin in margins.items() if not NOT_SATURATED.search(path)}
    worst = min(saturated, key=saturated.get)
    print(f"vdd_minus_vref_mv = {(vdd - vref) * 1e3:.4g}")
    print(f"sat_margin_min_mv = {saturated[worst] * 1e3:.4g}")
    print(f"sat_below_100mv = {sum(margin < 0.1 for margin in saturated.values())}")
    print(f"* least margin: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
