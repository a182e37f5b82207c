"""Supply and source common-mode rejection in the hold, from the rejection bench's .ac runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import datasheet, post, waveform
from .waveform import WaveformError

# Ripple amplitude that the input-referred figures are quoted for, V peak
RIPPLE = 30e-3
FREQUENCIES = {"100k": 1e5, "1m": 1e6, "10m": 1e7}


def at(sweep, values, frequency, path):
    hits = np.nonzero(np.isclose(sweep, frequency, rtol=1e-6))[0]
    if len(hits) != 1:
        raise WaveformError(f"{path}: no point at {frequency:g} Hz")
    return float(values[hits[0]])


def figures(folder, table=None):
    """PSRR, CMRR and the input-referred ripple of 30 mV at each frequency of one run."""
    folder = Path(folder)
    sweep, (gain,) = waveform.read(folder / "gain.txt")
    supply_sweep, (supply_diff, supply_cm) = waveform.read(folder / "supply.txt")
    common_sweep, (common_diff,) = waveform.read(folder / "common.txt")
    for name, frequency in FREQUENCIES.items():
        forward = at(sweep, gain, frequency, folder / "gain.txt")
        if forward <= 0:
            raise WaveformError(f"{folder / 'gain.txt'}: no gain at {frequency:g} Hz")
        to_diff = at(supply_sweep, supply_diff, frequency, folder / "supply.txt")
        from_common = at(common_sweep, common_diff, frequency, folder / "common.txt")
        yield f"supply_ripple_{name}_uv", RIPPLE * to_diff / forward * 1e6
        yield f"psrr_{name}_db", 20 * np.log10(forward / max(to_diff, 1e-30))
        yield f"common_ripple_{name}_uv", RIPPLE * from_common / forward * 1e6
        yield f"cmrr_{name}_db", 20 * np.log10(forward / max(from_common, 1e-30))
        yield f"output_cm_per_vdd_{name}", at(supply_sweep, supply_cm, frequency, folder / "supply.txt")


# Datasheet table over the mismatch samples of each corner

NAMES = [("psrr", "supply_ripple", "PSRR", "30 mV on vdd"), ("cmrr", "common_ripple", "CMRR", "30 mV of source common mode")]
PRINTED = [f"{kind}_{name}_{unit}" for name in FREQUENCIES
           for kind, unit in (("supply_ripple", "uv"), ("psrr", "db"), ("common_ripple", "uv"), ("cmrr", "db"))]
PRINTED += [f"output_cm_per_vdd_{name}" for name in FREQUENCIES]


def samples(folder):
    """{corner label: [{figure: value}, ...]} from the post logs of a signoff sim folder."""
    runs = sorted((Path(folder) / "spec" / "rejection").glob("*"))
    if not runs:
        raise datasheet.DatasheetError(f"{folder}: no runs of the rejection bench")
    found = {}
    for run in runs:
        point = datasheet.deck_parameters(run)
        label = f"{run.name.split('_')[0]} {point['temp']:g} C {point['vdd']:g} V"
        record = {}
        for name in PRINTED:
            value = datasheet.printed(run / "post.log", name)
            if value is None:
                raise datasheet.DatasheetError(f"{run}: no {name} in post.log")
            record[name] = value
        found.setdefault(label, []).append(record)
    return found


def render(found, expected, caption):
    lines = [caption, "", "| Figure | Corner | 100 kHz | 1 MHz | 10 MHz | Unit |", "|---|---|---|---|---|---|"]
    for label, records in found.items():
        if len(records) != expected:
            raise datasheet.DatasheetError(f"{label}: {len(records)} samples, not {expected}")
        for ratio, ripple, short, words in NAMES:
            worst = [min(record[f"{ratio}_{name}_db"] for record in records) for name in FREQUENCIES]
            typical = [float(np.median([record[f"{ratio}_{name}_db"] for record in records])) for name in FREQUENCIES]
            largest = [max(record[f"{ripple}_{name}_uv"] for record in records) for name in FREQUENCIES]
            lines.append(f"| {short}, least of {expected} | {label} | " + " | ".join(f"{value:.1f}" for value in worst) + " | dB |")
            lines.append(f"| {short}, median of {expected} | {label} | " + " | ".join(f"{value:.1f}" for value in typical) + " | dB |")
            lines.append(f"| Input-referred ripple for {words}, largest of {expected} | {label} | "
                         + " | ".join(f"{value:.1f}" for value in largest) + " | uV peak |")
        follow = [float(np.median([record[f"output_cm_per_vdd_{name}"] for record in records])) for name in FREQUENCIES]
        lines.append(f"| Output common mode per volt on vdd | {label} | " + " | ".join(f"{value:.3f}" for value in follow) + " | V/V |")
    return "\n".join(lines) + "\n"


def table_command(arguments):
    found = {}
    revisions = []
    for folder in arguments.run:
        for label, records in samples(folder).items():
            if label in found:
                raise datasheet.DatasheetError(f"{label} appears in two run folders")
            found[label] = records
        revisions.append(f"{folder} at {datasheet.run_revision(folder)}")
    caption = f"{arguments.note} Runs: {', '.join(revisions)}."
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise datasheet.DatasheetError(f"{doc}: no such document")
    doc.write_text(datasheet.fill(doc.read_text(), "rejection", render(found, arguments.samples, caption)))
    for label, records in found.items():
        print(f"{label}: {len(records)} samples, least PSRR "
              f"{min(min(record[f'psrr_{name}_db'] for name in FREQUENCIES) for record in records):.1f} dB, least CMRR "
              f"{min(min(record[f'cmrr_{name}_db'] for name in FREQUENCIES) for record in records):.1f} dB")


def main(argv):
    if len(argv) == 1:
        return post.report("rejection", figures)
    parser = argparse.ArgumentParser(prog="python3 -m measure.rejection")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="PSRR and CMRR over the mismatch samples, into the datasheet")
    table.add_argument("--run", action="append", required=True, help="signoff sim folder of the rejection bench")
    table.add_argument("--samples", type=int, default=10)
    table.add_argument("--note", required=True)
    table.add_argument("--doc", default="doc/datasheet.md")
    arguments = parser.parse_args(argv[1:])
    try:
        table_command(arguments)
    except (datasheet.DatasheetError, WaveformError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
