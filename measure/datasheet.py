"""Datasheet tables and plots, filled from the sign-off tool's run folders."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bandwidth, waveform
from .waveform import WaveformError


class DatasheetError(ValueError):
    """A run folder, values file or document that can't give the figure asked for."""


CONFIG = Path("signoff/frame_null.toml")
TABLE = "electrical"
CHARACTERISATION = "characterisation"
STEPS = "cm_steps"

# Typical is tt at 1.8 V and 27 C, except for a row that the specification holds at one
# temperature only, which is typical at that temperature.
TYPICAL = {"process": "tt", "temp": 27.0, "vdd": 1.8}

# Short names of the rows, in datasheet order
PARAMETERS = {
    "gain": "Gain at 1 MHz",
    "gain_30": "Gain at 1 MHz, 30 dB mode",
    "gain_step": "Gain step from the 18 dB to the 30 dB mode at 1 MHz",
    "bandwidth": "-3 dB bandwidth",
    "bandwidth_30": "-3 dB bandwidth, 30 dB mode",
    "bandwidth_stretch": "-3 dB bandwidth, stretch",
    "channel_tone": "Gain of a 2 MHz tone after auto-zero, whole channel",
    "channel_tone_30": "Gain of a 2 MHz tone after auto-zero, whole channel, 30 dB mode",
    "beat_tone": "Beat tone gain, whole channel, typical corner",
    "offset": "Input-referred offset after auto-zero, 3 sigma",
    "offset_30": "Input-referred offset after auto-zero, 3 sigma, 30 dB mode",
    "offset_before": "Input-referred offset before auto-zero, 3 sigma",
    "channel_null": "Residual of a nulled 10 mV DC step, input-referred",
    "channel_null_30": "Residual of a nulled 10 mV DC step, input-referred, 30 dB mode",
    "settling": "Output settling error 1.0 us after a 0.6 us reset starts",
    "settling_30": "Output settling error 1.0 us after a 0.6 us reset starts, 30 dB mode",
    "overload_shift": "Shift of the held offset across a 3 us overload of up to 300 mV per side, input-referred, both modes",
    "overload_cm": "Output common-mode error 1 us after an overload, both modes",
    "cm_step_cm": "Output common-mode error after a source common-mode step of up to 1.2 V before a reset, both modes",
    "cm_step_settle": "Output settling error after a source common-mode step before a reset, both modes",
    "cm_step_gain": "Gain in the hold after a source common-mode step, both modes, on the 18 dB mode's scale",
    "droop": "Droop of the held offset over 100 us, input-referred",
    "noise": "Input-referred noise at 1 MHz (estimate from .noise)",
    "noise_30": "Input-referred noise at 1 MHz, 30 dB mode (estimate from .noise)",
    "power": "Supply power",
    "hd3": "HD3 at 0.8 Vppd and 2 MHz",
    "hd3_30": "HD3 at 0.8 Vppd and 2 MHz, 30 dB mode",
    "startup": "Common-mode error after start-up",
    "startup_gain": "Tone gain in the first hold after start-up",
    "stability_ota": "Phase margin, OTA differential loop",
    "stability_ota_30": "Phase margin, OTA differential loop, 30 dB mode",
    "stability_ota_cm": "Phase margin, OTA common-mode loop",
    "stability_ota_cm_30": "Phase margin, OTA common-mode loop, 30 dB mode",
    "stability_gm_cm": "Phase margin, transconductor common-mode loop",
    "stability_gm_cm_30": "Phase margin, transconductor common-mode loop, 30 dB mode",
    "cm_kick_settle": "Recovery from common-mode kicks, to 1 mV, both modes",
    "cm_kick_ringing": "Common-mode ringing after kicks, peak to peak, both modes",
    "model_agreement": "Model against transistors, bandwidth error",
    "model_agreement_30": "Model against transistors, bandwidth error, 30 dB mode",
}

CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}

# Command benches whose runs hold no cells.spice
BENCH_NETLISTS = {
    "model": "model against the extracted core",
    "sequencer": "RTL in Icarus",
    "flow": "RTL through the OpenROAD flow",
}


# Configuration

def load_config(path):
    """Every [[spec]] and [[corner]] of a configuration and the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    specs, corners = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        # paths count from the project's root, which holds signoff/
        include = Path(include) if Path(include).is_file() else path.parent.parent / include
        more_specs, more_corners = load_config(include)
        specs.update(more_specs)
        corners.update(more_corners)
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    for corner in data.get("corner", []):
        corners[corner["name"]] = {"process": corner["process"], "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    return specs, corners


# Values

@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vdd: float
    parameters: tuple = ()
    sample: int | None = None
    statistic: str | None = None

    def label(self):
        text = f"{self.corner} {self.temp:g} C {self.vdd:g} V"
        for name, value in self.parameters:
            text += f" {name}={value:g}"
        if self.sample is not None:
            text += f", sample {self.sample}"
        if self.statistic:
            text += f", {self.statistic}"
        return text


@dataclass(frozen=True)
class Value:
    row: str
    point: Point
    value: float
    unit: str
    source: Path


def parse_where(text, corners):
    """The point of a values.csv 'where' cell, such as 'ss temp=85 vdd=1.71' or 'tt temp=-40, 3sigma of 30 samples'."""
    head, _, tail = text.partition(",")
    statistic = None
    if tail:
        match = re.fullmatch(r"\s*(3sigma|sigma|mean|sigma/mean) of (\d+) samples", tail)
        if not match:
            raise DatasheetError(f"unknown statistic in {text!r}")
        statistic = f"{match[1].replace('3sigma', '3 sigma')} of {match[2]}"
    words = head.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"no known corner in {text!r}")
    corner = corners[words[0]]
    temp, vdd, sample, parameters = corner["temp"], corner["vdd"], None, []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
            continue
        match = re.fullmatch(r"(\w+)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", word)
        if not match:
            raise DatasheetError(f"can't read {word!r} in {text!r}")
        name, number = match[1], float(match[2])
        if name == "temp":
            temp = number
        elif name == "vdd":
            vdd = number
        else:
            parameters.append((name, number))
    return Point(words[0], corner["process"], temp, vdd, tuple(sorted(parameters)), sample, statistic)


def read_values(folder, corners):
    """The values of spec/values.csv in a run folder of signoff run or signoff sim."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: not a values.csv (header {header})")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not finite")
            values.append(Value(fields[0], parse_where(fields[1], corners), value, fields[3], Path(folder)))
    if not values:
        raise DatasheetError(f"{path}: holds no values")
    return values


def is_typical(point, spec):
    temp = spec.get("at", {}).get("temp")
    temp = float(temp) if isinstance(temp, (int, float)) else TYPICAL["temp"]
    return point.process == TYPICAL["process"] and point.vdd == TYPICAL["vdd"] and point.temp == temp and not point.parameters


def lowest(values):
    """The value with the lowest number; the first one wins a tie."""
    if not values:
        raise DatasheetError("no values to pick from")
    return min(values, key=lambda value: value.value)


def highest(values):
    if not values:
        raise DatasheetError("no values to pick from")
    return max(values, key=lambda value: value.value)


@dataclass
class Summary:
    row: str
    unit: str
    low: Value | None
    high: Value | None
    typical: list
    conditions: str
    bench: str
    netlist: str


def conditions(values):
    """Corners, temperatures and supplies that a row's values reach, in words."""
    corners = sorted({value.point.corner for value in values}, key=lambda name: (CORNER_ORDER.get(name, 3), name))
    temps = sorted({value.point.temp for value in values})
    vdds = sorted({value.point.vdd for value in values})
    text = f"{words(corners)}; {words(f'{temp:g}' for temp in temps)} C; {words(f'{vdd:g}' for vdd in vdds)} V"
    statistics = {value.point.statistic for value in values} - {None}
    samples = {value.point.sample for value in values} - {None}
    if statistics:
        text += f"; {', '.join(sorted(statistics))} samples"
    elif samples:
        text += f"; {len(samples)} samples each"
    return text


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def netlist_of(folder, bench):
    """Which cells of a bench's runs were extracted, from the first run's cells.spice."""
    if bench in BENCH_NETLISTS:
        return BENCH_NETLISTS[bench]
    found = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not found:
        raise DatasheetError(f"{folder}: no run of bench {bench} with a cells.spice")
    text = found[0].read_text(errors="replace")
    extracted = re.findall(r"(?m)^\* (\w+), extracted", text)
    if not re.search(r"(?m)^\* The cells of bench", text):
        raise DatasheetError(f"{found[0]}: not a cells.spice of signoff")
    if extracted:
        return f"extracted {', '.join(extracted)}, other blocks schematic"
    return "schematic"


def summarise(values, typical_values, specs):
    """One summary a row: the lowest and highest values with their points, and the typical ones."""
    rows = [name for name in PARAMETERS if name in specs]
    rows += [name for name in specs if name not in rows]
    rows += sorted({value.row for value in values} - set(rows))
    summaries = []
    for row in rows:
        spec = specs.get(row, {})
        bench = spec.get("figure", f"{row}.").split(".")[0]
        found = [value for value in values if value.row == row]
        typical = [value for value in typical_values + values if value.row == row and is_typical(value.point, spec)]
        unique = {(value.point, value.value): value for value in typical}
        typical = sorted(unique.values(), key=lambda value: value.value)
        if not found and not typical:
            summaries.append(Summary(row, spec.get("unit", ""), None, None, [], "not in this run", bench, ""))
            continue
        netlists = sorted({netlist_of(value.source, bench) for value in found + typical})
        summaries.append(Summary(
            row, (found or typical)[0].unit, lowest(found) if found else None, highest(found) if found else None,
            typical, conditions(found) if found else "typical only", bench, "; ".join(netlists)))
    return summaries


# Markdown

def number(value):
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "reported"
    return f"{text} (stretch)" if spec.get("stretch") and (low is not None or high is not None) else text


def cell(value):
    if value is None:
        return ""
    return f"{number(value.value)} ({value.point.label()})"


def typical_cell(values):
    if not values:
        return "not run"
    if len(values) == 1:
        return number(values[0].value)
    return f"{number(values[0].value)} to {number(values[-1].value)}"


def render(summaries, specs, caption):
    lines = [caption, "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench, netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        spec = specs.get(summary.row, {})
        name = PARAMETERS.get(summary.row, spec.get("about", summary.row))
        source = f"{summary.bench}, {summary.netlist}" if summary.netlist else summary.bench
        lines.append(f"| {name} | {summary.conditions} | {cell(summary.low)} | {typical_cell(summary.typical)} "
                     f"| {cell(summary.high)} | {summary.unit} | {limit(spec)} | {source} |")
    return "\n".join(lines) + "\n"


def fill(text, name, body):
    """Put body between the document's two marker comments of that name."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the document needs exactly one {begin} and one {end}")
    if text.index(end) < text.index(begin):
        raise DatasheetError(f"{end} comes before {begin}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}{end}{tail}"


# Provenance

def git(folder, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} in {folder}: {error}") from None
    return done.stdout.strip()


def revision(folder):
    """The commit of the checkout that holds a run folder, and whether its tracked files differ from it."""
    commit = git(folder, "rev-parse", "--short", "HEAD")
    changed = git(folder, "status", "--porcelain", "--untracked-files=no")
    return f"{commit} with uncommitted changes" if changed else commit


def stamp(folder):
    """Record the checkout's revision beside a run folder, which signoff sim empties when it starts."""
    target = Path(f"{folder}.revision")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(revision(Path(".")) + "\n")


def run_revision(folder):
    """The revision stamped beside a run folder, or else the checkout's now, said as such."""
    stamped = Path(f"{Path(folder)}.revision")
    if stamped.is_file() and stamped.read_text().strip():
        return stamped.read_text().strip()
    return f"{revision(folder)} (when this table was written; the run has no stamp)"


def whole_run(folder):
    """Verdict and revision of a whole sign-off run; its input files must match the checkout."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report, so {folder} is not a whole sign-off run")
    try:
        data = json.loads(report.read_text())
        verdict, inputs = data["verdict"], data["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: unreadable ({error})") from None
    root = Path(git(folder, "rev-parse", "--show-toplevel"))
    for name, digest in inputs.items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} has changed since the run in {folder}, so the run is not of this revision")
    return verdict, revision(root)


# Characterisation against reset length and common-mode step

def printed(path, name):
    """The number printed as 'name = number' in a log; None when the log or the name is missing."""
    if not Path(path).is_file():
        return None
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", Path(path).read_text(errors="replace"))
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def deck_parameters(folder):
    """The .param values (the last definition wins, as in ngspice) and the temperature of the deck that ran."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no deck")
    text = deck.read_text(errors="replace")
    table = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", line):
            table[name.lower()] = float(value)
    temp = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    if not temp or "vdd" not in table:
        raise DatasheetError(f"{deck}: sets no .temp or vdd")
    table["temp"] = float(temp[-1])
    return table


def run_parameters(folder):
    """reset_length (us), cm_step (mV), temperature and supply of one run."""
    table = deck_parameters(folder)
    missing = [name for name in ("reset_length", "cm_step") if name not in table]
    if missing:
        raise DatasheetError(f"{Path(folder) / 'run.sp'}: sets no {', '.join(missing)}")
    return round(table["reset_length"] * 1e6, 4), round(table["cm_step"] * 1e3, 3), table["temp"], table["vdd"]


def three_sigma(samples):
    """Mean, sigma and the larger magnitude of mean -3 sigma and mean +3 sigma (sample sigma, as signoff)."""
    if len(samples) < 2:
        raise DatasheetError(f"{len(samples)} samples are too few for a sigma")
    data = np.asarray(samples, dtype=float)
    mean, sigma = float(data.mean()), float(data.std(ddof=1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def offset_grid(folder, expected=30, limit_mv=1.0):
    """One record a (reset length, common-mode step): the offset after auto-zero over its samples."""
    runs = sorted((Path(folder) / "spec" / "offset").glob("*"))
    if not runs:
        raise DatasheetError(f"{folder}: no offset runs")
    groups = {}
    for run in runs:
        key = run_parameters(run)
        groups.setdefault(key, []).append(printed(run / "post.log", "offset_mv"))
    records = []
    for key in sorted(groups):
        found = [value for value in groups[key] if value is not None]
        record = {"reset_us": key[0], "cm_step_mv": key[1], "temp": key[2], "vdd": key[3],
                  "samples": len(found), "failed_runs": len(groups[key]) - len(found)}
        if len(found) >= 2:
            mean, sigma, worst = three_sigma(found)
            record.update(mean_mv=mean, sigma_mv=sigma, three_sigma_mv=worst, largest_mv=max(found, key=abs),
                          beyond=sum(abs(value) > limit_mv for value in found))
            # a point with a run short is never met or missed, whatever its figure
            if len(found) != expected or len(groups[key]) != expected:
                record["result"] = "incomplete"
            else:
                record["result"] = "met" if worst <= limit_mv else "miss"
        else:
            record["result"] = "failed"
        records.append(record)
    return records


def settle_grid(folder):
    """Settling error and band-entry time of each settle run."""
    runs = sorted((Path(folder) / "spec" / "settle").glob("*"))
    if not runs:
        raise DatasheetError(f"{folder}: no settle runs")
    records = []
    for run in runs:
        reset, step, temp, vdd = run_parameters(run)
        error = printed(run / "post.log", "settle_mv")
        entry = printed(run / "post.log", "settle_time_us")
        ota = [printed(run / "post.log", f"settle_time_ota_{side}_us") for side in ("diff", "p", "n")]
        record = {"reset_us": reset, "cm_step_mv": step, "temp": temp, "vdd": vdd, "settle_mv": error,
                  "entry_out_us": entry, "entry_ota_us": max(ota) if None not in ota else None}
        record["result"] = "failed" if None in (error, entry) else ("met" if error <= 5 else "miss")
        records.append(record)
    return sorted(records, key=lambda record: (record["reset_us"], record["cm_step_mv"]))


def characterisation_table(offsets, settles, caption):
    settled = {(record["reset_us"], record["cm_step_mv"]): record for record in settles}
    lines = [caption, "",
             "| Reset (us) | CM step (mV) | Samples | Mean (mV) | Largest sample (mV) | 3 sigma about the mean (mV) | Offset | Settling error (mV) | Output in 5 mV band (us) | Settling |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    keys = sorted({(record["reset_us"], record["cm_step_mv"]) for record in offsets} | set(settled))
    by_key = {(record["reset_us"], record["cm_step_mv"]): record for record in offsets}
    for key in keys:
        offset = by_key.get(key, {"result": "not run"})
        settle = settled.get(key, {"result": "not run"})
        samples = f"{offset['samples']}" + (f" ({offset['failed_runs']} failed)" if offset.get("failed_runs") else "") if "samples" in offset else ""
        lines.append(
            f"| {key[0]:g} | {key[1]:g} | {samples} | {fmt(offset.get('mean_mv'), 3)} | {fmt(offset.get('largest_mv'), 3)} "
            f"| {fmt(offset.get('three_sigma_mv'), 3)} | {offset['result']} | {fmt(settle.get('settle_mv'), 4)} "
            f"| {fmt(settle.get('entry_out_us'), 3)} | {settle['result']} |")
    return "\n".join(lines) + "\n"


def fmt(value, digits):
    return "" if value is None else f"{value:.{digits}g}"


def write_csv(path, offsets, settles):
    settled = {(record["reset_us"], record["cm_step_mv"]): record for record in settles}
    names = ["reset_us", "cm_step_mv", "temp", "vdd", "samples", "failed_runs", "mean_mv", "sigma_mv",
             "three_sigma_mv", "largest_mv", "beyond", "result", "settle_mv", "entry_out_us", "entry_ota_us", "settle_result"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        for record in offsets:
            settle = settled.get((record["reset_us"], record["cm_step_mv"]), {})
            row = dict(record)
            row.update({name: settle.get(name) for name in ("settle_mv", "entry_out_us", "entry_ota_us")})
            row["settle_result"] = settle.get("result", "not run")
            writer.writerow(row)


# Offset after a source common-mode step across the whole range

def step_offset(folder, expected=30, limit_mv=1.0):
    """The offset record of one folder that holds a single common-mode step point, with its source common mode."""
    records = offset_grid(folder, expected, limit_mv)
    if len(records) != 1:
        raise DatasheetError(f"{folder}: {len(records)} points, not one common-mode step")
    levels = {deck_parameters(run).get("vcm_in") for run in sorted((Path(folder) / "spec" / "offset").glob("*"))}
    if len(levels) != 1 or None in levels:
        raise DatasheetError(f"{folder}: the runs do not share one vcm_in")
    return dict(records[0], vcm_in_v=levels.pop())


def steps_table(records, caption):
    lines = [caption, "",
             "| Source common mode (V) | Step (V) | Reset (us) | Samples | Mean (mV) | Largest sample (mV) | 3 sigma about the mean (mV) | Offset |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        samples = f"{record['samples']}" + (f" ({record['failed_runs']} failed)" if record["failed_runs"] else "")
        lines.append(
            f"| {record['vcm_in_v']:g} | {record['cm_step_mv'] / 1e3:+g} | {record['reset_us']:g} | {samples} "
            f"| {fmt(record.get('mean_mv'), 3)} | {fmt(record.get('largest_mv'), 3)} "
            f"| {fmt(record.get('three_sigma_mv'), 3)} | {record['result']} |")
    return "\n".join(lines) + "\n"


# Plots

def histogram(values, width):
    """Counts of values in bins of the given width, the edges on whole multiples of it."""
    data = np.asarray(values, dtype=float)
    if data.size == 0 or not np.all(np.isfinite(data)) or width <= 0:
        raise DatasheetError("a histogram needs finite values and a positive bin width")
    low = math.floor(data.min() / width) * width
    high = math.ceil(data.max() / width) * width
    if high <= low or np.any(data >= high):
        high += width
    edges = low + width * np.arange(round((high - low) / width) + 1)
    counts, _ = np.histogram(data, bins=edges)
    return counts, edges


def offset_samples(folder):
    """offset_mv of each mismatch sample in an offset run folder, by sample number."""
    found = {}
    for run in sorted((Path(folder) / "spec" / "offset").glob("*_sample_*")):
        value = printed(run / "post.log", "offset_mv")
        if value is None:
            raise DatasheetError(f"{run}: no offset_mv")
        found[int(run.name.rsplit("_", 1)[1])] = value
    if not found:
        raise DatasheetError(f"{folder}: no offset samples")
    return [found[key] for key in sorted(found)]


def one_run(folder, bench):
    runs = sorted((Path(folder) / "spec" / bench).glob("*"))
    if len(runs) != 1:
        raise DatasheetError(f"{folder}: {len(runs)} runs of {bench}, not one")
    return runs[0]


# The datasheet_ac bench writes each mode's response, ac.txt in the 18 dB mode and ac_30.txt in the 30 dB mode.
AC_MODES = (("ac.txt", "18 dB", "-"), ("ac_30.txt", "30 dB", "--"))


def plot_ac(folder, target):
    """Gain and phase of both modes at each corner; the -3 dB bandwidth of each, by run and mode."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = sorted((Path(folder) / "spec" / "datasheet_ac").glob("*"), key=lambda run: (CORNER_ORDER.get(run.name, 3), run.name))
    if not runs:
        raise DatasheetError(f"{folder}: no datasheet_ac runs")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.4), dpi=90)
    widths = {}
    for number, run in enumerate(runs):
        point = deck_parameters(run)
        color = f"C{number}"
        for name, mode, style in AC_MODES:
            freq, (gain, phase) = waveform.read(run / name)
            width = widths[(run.name, mode)] = bandwidth.bandwidth(freq, gain, reference=1e6)
            top.semilogx(freq, gain, style, color=color,
                         label=f"{run.name} {point['temp']:g} C {point['vdd']:g} V, {mode}: "
                               f"{bandwidth.gain_at(freq, gain, 1e6):.2f} dB, {width / 1e6:.1f} MHz")
            bottom.semilogx(freq, phase - 360 * round(phase[0] / 360), style, color=color)
    top.set_ylabel("gain (dB)")
    top.set_ylim(top.get_ylim()[1] - 40, top.get_ylim()[1])
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7, title="corner and mode, gain at 1 MHz, -3 dB", title_fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"datasheet_ac bench, hold state, both modes, {netlist_of(folder, 'datasheet_ac')}", fontsize=9)
    save(figure, target)
    return widths


def plot_noise(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = one_run(folder, "datasheet_noise")
    freq, (density,) = waveform.read(run / "noise.txt")
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    from matplotlib.ticker import ScalarFormatter

    axis.loglog(freq, density)
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    at = float(np.interp(6.0, np.log10(freq), density))
    axis.plot([1e6], [at], "o", label=f"{at:.2f} nV/rtHz at 1 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    point = deck_parameters(run)
    figure.suptitle(f"datasheet_noise bench, .noise estimate, {run.name} {point['temp']:g} C {point['vdd']:g} V, "
                    f"{netlist_of(folder, 'datasheet_noise')}", fontsize=9)
    save(figure, target)
    return at


def plot_histogram(samples, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts, edges = histogram(samples, 0.025)
    mean, sigma, worst = three_sigma(samples)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    axis.bar(edges[:-1], counts, width=np.diff(edges), align="edge", edgecolor="black")
    for level in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(level, color="tab:red", linestyle="--")
    axis.set_xlabel("input-referred offset after auto-zero (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples)} samples, mean {mean:.3f} mV, 3 sigma {3 * sigma:.3f} mV", fontsize=9)
    figure.suptitle(title, fontsize=9)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


# Commands

def table_command(arguments):
    specs, corners = load_config(arguments.config)
    values = [value for folder in arguments.run for value in read_values(folder, corners)]
    typical = [value for folder in arguments.typical for value in read_values(folder, corners)]
    if arguments.note:
        runs = ", ".join(f"{folder} at {run_revision(folder)}" for folder in arguments.run)
        caption = f"{arguments.note} Revisions: {runs}."
    else:
        if len(arguments.run) != 1:
            raise DatasheetError("a table from a whole run takes one run folder; give --note for anything else")
        verdict, commit = whole_run(arguments.run[0])
        typical_runs = ", ".join(f"{folder} at {run_revision(folder)}" for folder in arguments.typical)
        caption = (f"Min and max from the whole sign-off run in {arguments.run[0]} (verdict {verdict}, revision {commit}), "
                   f"typical (tt, 1.8 V, 27 C) from {typical_runs or 'no typical run'}.")
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc}: no such document")
    doc.write_text(fill(doc.read_text(), TABLE, render(summarise(values, typical, specs), specs, caption)))
    print(f"{doc}: table of {len({value.row for value in values + typical})} rows")


def missing_points(records, resets, steps):
    """Grid points of the given reset lengths (us) and common-mode steps (mV) that have no record."""
    found = {(record["reset_us"], record["cm_step_mv"]) for record in records}
    return [(reset, step) for reset in resets for step in steps if (reset, step) not in found]


def characterise_command(arguments):
    offsets = offset_grid(arguments.offset, expected=arguments.samples)
    settles = settle_grid(arguments.settle)
    resets = [float(word) for word in arguments.resets.split(",")]
    steps = [float(word) for word in arguments.steps.split(",")]
    write_csv(arguments.csv, offsets, settles)
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc}: no such document")
    caption = (f"{arguments.note} Runs in {arguments.offset} (revision {run_revision(arguments.offset)}) "
               f"and {arguments.settle} (revision {run_revision(arguments.settle)}).")
    doc.write_text(fill(doc.read_text(), CHARACTERISATION, characterisation_table(offsets, settles, caption)))
    for record in offsets:
        print(f"reset {record['reset_us']:g} us, cm step {record['cm_step_mv']:g} mV: offset {record['result']}"
              f" ({fmt(record.get('three_sigma_mv'), 3)} mV, {record['samples']} samples)")
    for record in settles:
        print(f"reset {record['reset_us']:g} us, cm step {record['cm_step_mv']:g} mV: settling {record['result']}"
              f" ({fmt(record['settle_mv'], 3)} mV)")
    broken = [record for record in offsets + settles if record["result"] in ("failed", "incomplete")]
    missing = missing_points(offsets, resets, steps) + missing_points(settles, resets, steps)
    if broken or missing:
        raise DatasheetError(f"{len(broken)} points of the grid have failed runs and {len(missing)} have none")


def steps_command(arguments):
    records = [step_offset(folder, expected=arguments.samples) for folder in arguments.offset]
    path = Path(arguments.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["vcm_in_v", "cm_step_mv", "reset_us", "temp", "vdd", "samples", "failed_runs", "mean_mv", "sigma_mv",
             "three_sigma_mv", "largest_mv", "beyond", "result"]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc}: no such document")
    runs = ", ".join(f"{folder} (revision {run_revision(folder)})" for folder in arguments.offset)
    doc.write_text(fill(doc.read_text(), STEPS, steps_table(records, f"{arguments.note} Runs in {runs}.")))
    for record in records:
        print(f"source {record['vcm_in_v']:g} V, step {record['cm_step_mv']:+g} mV: offset {record['result']}"
              f" ({fmt(record.get('three_sigma_mv'), 3)} mV, {record['samples']} samples)")
    broken = [record for record in records if record["result"] in ("failed", "incomplete")]
    if broken:
        raise DatasheetError(f"{len(broken)} common-mode step points have failed runs")


def plots_command(arguments):
    plot_ac(arguments.ac, Path(arguments.out) / "datasheet_ac.png")
    at = plot_noise(arguments.noise, Path(arguments.out) / "datasheet_noise.png")
    samples = offset_samples(arguments.offset)
    first = sorted((Path(arguments.offset) / "spec" / "offset").glob("*"))[0]
    point = deck_parameters(first)
    corner = f"{first.name.split('_')[0]} {point['temp']:g} C {point['vdd']:g} V"
    plot_histogram(samples, Path(arguments.out) / "datasheet_offset.png",
                   f"offset bench, {corner}, mismatch, {netlist_of(arguments.offset, 'offset')}")
    mean, sigma, worst = three_sigma(samples)
    print(f"noise at 1 MHz {at:.3f} nV/rtHz; offset {len(samples)} samples, mean {mean:.4f} mV, "
          f"3 sigma {3 * sigma:.4f} mV, worst of mean +-3 sigma {worst:.4f} mV")


def stamp_command(arguments):
    for folder in arguments.folder:
        stamp(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    stamps = commands.add_parser("stamp", help="record the revision beside run folders about to be made")
    stamps.add_argument("folder", nargs="+")
    table = commands.add_parser("table", help="fill the electrical characteristics from run folders")
    table.add_argument("--run", action="append", required=True, help="run folder for min and max")
    table.add_argument("--typical", action="append", default=[], help="run folder at tt, 1.8 V, 27 C")
    table.add_argument("--note", help="caption for a table that is not from one whole run")
    table.add_argument("--config", default=str(CONFIG))
    table.add_argument("--doc", default="doc/datasheet.md")
    grid = commands.add_parser("characterise", help="offset and settling against reset length and common-mode step")
    grid.add_argument("--offset", required=True)
    grid.add_argument("--settle", required=True)
    grid.add_argument("--csv", required=True)
    grid.add_argument("--note", required=True)
    grid.add_argument("--samples", type=int, default=30, help="mismatch samples a point")
    grid.add_argument("--resets", default="0.3,0.45,0.6", help="reset lengths of the grid, us")
    grid.add_argument("--steps", default="0,150,300", help="common-mode steps of the grid, mV")
    grid.add_argument("--doc", default="doc/datasheet.md")
    steps = commands.add_parser("steps", help="offset after source common-mode steps, one point a folder")
    steps.add_argument("--offset", action="append", required=True, help="signoff sim folder of one step point")
    steps.add_argument("--csv", required=True)
    steps.add_argument("--note", required=True)
    steps.add_argument("--samples", type=int, default=30, help="mismatch samples a point")
    steps.add_argument("--doc", default="doc/datasheet.md")
    plots = commands.add_parser("plots", help="gain and phase, noise density, offset histogram")
    plots.add_argument("--ac", required=True, help="signoff sim folder of datasheet_ac at its corners")
    plots.add_argument("--noise", required=True)
    plots.add_argument("--offset", required=True)
    plots.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        commands = {"table": table_command, "characterise": characterise_command, "steps": steps_command,
                    "plots": plots_command, "stamp": stamp_command}
        commands[arguments.command](arguments)
    except (DatasheetError, WaveformError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
