"""Datasheet of the column from the recorded sign-off figures and the model."""

import argparse
import csv
import datetime
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
FIGURES = DOC / "figures"
CORNERS = ("typ", "slow", "fast")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VALUE_FILES = {"megamotioncolumn": "megamotioncolumn_values.csv", "core4": "core4_values.csv"}
FLOW_FILE = "sequencer_flow.txt"
FLOW_FIGURES = ("slack_slow_ns", "slack_fast_ns", "route_violations", "power_uw")
MISSING = "no figure in this run"
FRAME_RATE = 100.0

EXTRACTED_BENCHES = {"column", "spread", "receptor", "range", "noise", "pd_charge", "wake", "settle", "fall", "wake_long",
                     "pd_supplies"}
SOURCES = {"model": "model", "sequencer": "RTL simulation", "flow": "OpenROAD flow, routed netlist"}

FLICKER_RATES = (20, 25, 30, 50, 60, 100, 120)
FLICKER_HZ = (100, 120)
FLICKER_DEPTH = 0.10
SETTLE_FRAMES = 24
SHOWN_FRAMES = 20
STEPS_PER_TAU = 20
MAINS_WANDER_HZ = (-0.4, -0.2, 0.2, 0.4)

SUPPLY_FILE = "supply.csv"
SUPPLY_HEADER = ["corner", "frequency", "figure", "sampled_path", "readout_path"]
SUPPLY_FREQUENCIES = ("100", "300", "1k", "3k", "10k", "30k", "100k")
SUPPLY_COMMAND = "`make supply` (signoff sim signoff/records/records.toml supply --corner typ,slow,fast)"


class DatasheetError(RuntimeError):
    pass


# rows of the specification

def read_toml(path):
    try:
        with open(path, "rb") as source:
            return tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


def specification_rows(root=ROOT):
    """Locked rows first, then the project's own, then core4's, each with its corners and conditions."""
    column = read_toml(root / "signoff/megamotioncolumn.toml")
    limits = read_toml(root / column["include"])
    core4 = read_toml(root / "signoff/core4.toml")
    rows = []
    for config, settings in (("megamotioncolumn", limits), ("megamotioncolumn", column), ("core4", core4)):
        corner_names = [corner["name"] for corner in settings.get("corner", limits["corner"])]
        for spec in settings.get("spec", []):
            rows.append(Row(spec, config, corner_names))
    return rows


class Row:
    def __init__(self, spec, config, corner_names):
        self.name = spec["name"]
        self.config = config
        self.bench = spec["figure"].split(".")[0]
        self.about = spec.get("about", self.name)
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        self.unit = spec.get("unit", "")
        self.stretch = spec.get("stretch", False)
        self.samples = spec.get("samples")
        if "corners" in spec:
            self.corners = list(spec["corners"])
        elif self.samples:
            self.corners = ["typ"]
        else:
            self.corners = corner_names
        at = spec.get("at", {})
        keys = sorted(at)
        choices = [[str(value) for value in (at[key] if isinstance(at[key], list) else [at[key]])] for key in keys]
        self.conditions = [tuple(zip(keys, combination)) for combination in itertools.product(*choices)]

    @property
    def source(self):
        if self.config == "core4" or self.bench in EXTRACTED_BENCHES:
            return "extracted core4"
        return SOURCES.get(self.bench, "schematic")

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}{unit}"
        elif self.maximum == 0 and not self.unit:
            text = "0"
        else:
            text = f"at most {number(self.maximum)}{unit}"
        return text + (" (stretch)" if self.stretch else "")


# recorded figures

WHERE = re.compile(r"^(?P<corner>[a-z_0-9]+)(?P<conditions>(?: [a-z_0-9]+=\S+)*)"
                   r"(?:(?P<mean>, mean of (?P<count>\d+) samples)| sample (?P<sample>\d+))?$")


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        return None
    conditions = tuple(sorted(tuple(item.split("=", 1)) for item in match["conditions"].split()))
    if match["mean"]:
        kind = ("mean", int(match["count"]))
    elif match["sample"]:
        kind = ("sample", int(match["sample"]))
    else:
        kind = ("single", None)
    return match["corner"], conditions, kind


def read_values(path):
    """Figures of one values.csv, keyed by row, corner and condition."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing; `make figures` copies it from a sign-off run")
    values = {}
    with open(path, newline="") as source:
        reader = csv.reader(source)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
        for line, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line}: expected {len(VALUES_HEADER)} fields, found {len(record)}")
            row, where, value, unit, _ = record
            parsed = parse_where(where)
            if parsed is None:
                raise DatasheetError(f"{path}:{line}: unreadable condition '{where}'")
            try:
                figure = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: figure '{value}' is not a number") from None
            if not math.isfinite(figure):
                raise DatasheetError(f"{path}:{line}: figure '{value}' is not finite")
            corner, conditions, kind = parsed
            values.setdefault((row, corner, conditions), []).append((figure, unit, kind))
    if not values:
        raise DatasheetError(f"{path}: holds no figures")
    return values


def read_models(folder):
    blocks = {}
    for corner in CORNERS:
        path = Path(folder) / f"model_{corner}.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; `make figures` copies it from a sign-off run")
        try:
            blocks[corner] = model.Blocks.from_json(path)
        except model.ModelError as error:
            raise DatasheetError(str(error)) from None
    return blocks


def read_flow(folder):
    """The sequencer's figures from the stock flow of the recorded run."""
    path = Path(folder) / FLOW_FILE
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; `make figures` writes it with the record")
    figures = printed_figures(path)
    absent = [name for name in FLOW_FIGURES if name not in figures]
    if absent:
        raise DatasheetError(f"{path}: no {', '.join(absent)}")
    return figures


def read_run(folder):
    """The run table of run.md, as (files, commit, date, command, cores) rows."""
    path = Path(folder) / "run.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; `make figures` writes it with the record")
    runs = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 5 and cells[0] not in ("Files", "---"):
            runs.append(cells)
    if not runs:
        raise DatasheetError(f"{path}: no run listed")
    return runs


# formatting

def number(value):
    value = float(value)
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.3g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}" if unit else number(value)


def condition_text(conditions):
    parts = []
    for key, value in conditions:
        match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", value)
        if key == "iph" and match:
            parts.append(f"{match[1]} {match[2]}A")
        else:
            parts.append(f"{key} = {value}")
    return ", ".join(parts)


def cell(row, values, corner, conditions):
    if corner not in row.corners:
        return ""
    found = values.get((row.name, corner, tuple(sorted(conditions))))
    if not found:
        return MISSING
    unit = found[0][1] or row.unit
    kinds = [kind for _, _, kind in found]
    figures = [figure for figure, _, _ in found]
    if kinds[0][0] == "mean":
        return f"{with_unit(figures[0], unit)} (mean of {kinds[0][1]} samples)"
    if kinds[0][0] == "sample":
        count = f"{len(figures)} of {row.samples}" if row.samples and len(figures) != row.samples else len(figures)
        if min(figures) == max(figures):
            return f"{with_unit(figures[0], unit)} ({count} samples)"
        return f"{number(min(figures))} to {with_unit(max(figures), unit)} ({count} samples)"
    return with_unit(figures[0], unit)


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(item) for item in line) + " |" for line in lines]
    return "\n".join(text)


def specification_table(rows, values_by_config):
    lines = []
    for row in rows:
        values = values_by_config[row.config]
        for conditions in row.conditions:
            lines.append([f"`{row.name}`", row.about, condition_text(conditions) or "", row.limit_text()]
                         + [cell(row, values, corner, conditions) for corner in CORNERS] + [row.source])
    return table(["Row", "Figure", "Condition", "Limit", *CORNERS, "Source"], lines)


def readme_ports(root=ROOT):
    text = (root / "README.md").read_text()
    match = re.search(r"^## Ports\s*\n\s*\n((?:\|.*\n)+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError("README.md: no port table under its Ports heading")
    return match[1].rstrip("\n")


# model figures

MODEL_FIGURES = [
    ("first_mv", "first sample after a 10% step", "mV"),
    ("alpha_beta", "decay per frame, alpha beta", ""),
    ("tau_ms", "time constant", "ms"),
    ("fall_first_mv", "first sample after a 10% fall, magnitude", "mV"),
    ("fall_alpha_beta", "decay per frame after a 10% fall", ""),
    ("alpha", "alpha = C/(C+C2)", ""),
    ("beta", "beta = C/(C+C1)", ""),
    ("c_ff", "C", "fF"),
    ("c1_ff", "C1", "fF"),
    ("c2_ff", "C2", "fF"),
    ("at", "transient gain At", ""),
    ("chain_gain", "gain from VS to the pad", ""),
    ("rise_ms", "receptor time constant", "ms"),
    ("lowpass_ms", "low-pass stage time constant", "ms"),
    ("lowpass_gain", "low-pass stage gain, VPF over VP", ""),
    ("r", "share of a reset kick left on VPF after a frame", ""),
    ("pedestal_mv", "reset pedestal on VS", "mV"),
    ("pedestal_offset_mv", "offset at the pad, pedestal built up over frames", "mV"),
    ("follower_vsg_mv", "follower level shift, source above gate", "mV"),
    ("injected_charge_fc", "charge injected onto VS at reset release", "fC"),
    ("ktc_mv_rms", "kT/C on VS", "mV rms"),
    ("noise_receptor_mv_rms", "receptor and low-pass noise in one sample, estimate", "mV rms"),
    ("noise_reset_mv_rms", "reset noise at the pad, estimate", "mV rms"),
    ("noise_readout_mv_rms", "readout noise at the pad, estimate", "mV rms"),
    ("noise_mv_rms", "total noise of one sample, estimate", "mV rms"),
]


def model_table(figures_by_corner):
    lines = []
    for key, label, unit in MODEL_FIGURES:
        lines.append([label, unit] + [number(figures_by_corner[corner][key]) for corner in CORNERS])
    return table(["Figure", "Unit"] + [f"{corner} (model)" for corner in CORNERS], lines)


def step_samples(blocks, light=1.0 + model.STEP):
    schedule = model.decay_schedule(FRAME_RATE)
    samples = model.pixel_samples(blocks, schedule, light=light)
    times = [schedule.sample_time(frame) - schedule.step_time for frame in range(1, schedule.frames + 1)]
    return np.array(times), samples


# flicker

def flicker_target(blocks, flicker_hz, depth, start):
    """Receptor target under light L0 (1 + depth sin), switched on at start without a step."""
    per_log = blocks.step_vp / math.log(1.0 + model.STEP)

    def target(time):
        if time < start:
            return 0.0
        return per_log * math.log(1.0 + depth * math.sin(2.0 * math.pi * flicker_hz * (time - start)))
    return target


def flicker_run(blocks, frame_rate, flicker_hz, slot, frames, depth=FLICKER_DEPTH):
    """Samples of one pixel over the frames after the switch-on transient, in volts."""
    schedule = model.Schedule(frame_rate, 0.2e-3, 0.0, SETTLE_FRAMES + frames, slot)
    start = schedule.start + schedule.period
    target = flicker_target(blocks, flicker_hz, depth, start)
    _, samples = model.pixel_response(blocks, schedule, target, step_s=blocks.rise_s / STEPS_PER_TAU)
    return samples[-frames:]


def flicker_outputs(blocks, frame_rate, flicker_hz, depth=FLICKER_DEPTH, frames=SHOWN_FRAMES):
    """All 16 pixels (pixel, frame). The light is the same for every pixel in time, so each slot
    sees the flicker at its own phase."""
    return np.array([flicker_run(blocks, frame_rate, flicker_hz, slot, frames, depth)
                     for slot in range(model.SLOTS)])


def alias_hz(frame_rate, flicker_hz):
    folded = math.fmod(flicker_hz, frame_rate)
    return min(folded, frame_rate - folded)


def flicker_summary(outputs):
    return {
        "largest_mv": 1000.0 * float(np.max(np.abs(outputs))),
        "frame_change_mv": 1000.0 * float(np.max(np.abs(np.diff(outputs, axis=-1)))),
    }


def wander_summary(blocks, frame_rate, flicker_hz):
    """Largest output of pixel 0 over one whole beat for each flicker offset of MAINS_WANDER_HZ.

    Over a beat the flicker phase at the pixel's sample sweeps a whole cycle, so one pixel stands
    for every slot."""
    largest, change = 0.0, 0.0
    for offset in MAINS_WANDER_HZ:
        frames = math.ceil(frame_rate / abs(offset)) + 2
        summary = flicker_summary(flicker_run(blocks, frame_rate, flicker_hz + offset, 0, frames))
        largest = max(largest, summary["largest_mv"])
        change = max(change, summary["frame_change_mv"])
    return largest, change


def flicker_study(blocks):
    cases = {}
    for frame_rate in FLICKER_RATES:
        for flicker_hz in FLICKER_HZ:
            outputs = flicker_outputs(blocks, frame_rate, flicker_hz)
            summary = flicker_summary(outputs)
            summary["pixel_range_mv"] = 1000.0 * float(np.max(np.ptp(outputs, axis=0)))
            double = flicker_outputs(blocks, frame_rate, flicker_hz, depth=2 * FLICKER_DEPTH)
            summary["double_depth_largest_mv"] = flicker_summary(double)["largest_mv"]
            summary["outputs"] = outputs
            if alias_hz(frame_rate, flicker_hz) == 0:
                summary["wander_largest_mv"], summary["wander_change_mv"] = \
                    wander_summary(blocks, frame_rate, flicker_hz)
            cases[frame_rate, flicker_hz] = summary
    return cases


def flicker_table(cases):
    lines = []
    for (frame_rate, flicker_hz), summary in cases.items():
        alias = alias_hz(frame_rate, flicker_hz)
        wander = number(summary["wander_largest_mv"]) if alias == 0 else "as at nominal"
        lines.append([f"{frame_rate} Hz", f"{flicker_hz} Hz", "DC" if alias == 0 else f"{number(alias)} Hz",
                      number(summary["largest_mv"]), number(summary["frame_change_mv"]),
                      number(summary["pixel_range_mv"]), wander, number(summary["double_depth_largest_mv"])])
    return table(["Frame rate", "Flicker", "Alias", "Largest output (mV)", "Largest change between frames (mV)",
                  "Range across pixels (mV)", "Largest output, flicker up to 0.4 Hz off (mV)",
                  "Largest output at 20% depth (mV)"], lines)


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_step_response(blocks, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.0, 4.5), dpi=100)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        times, samples = step_samples(blocks[corner])
        axes.plot(1000.0 * times, 1000.0 * samples, marker="o", color=colour, label=f"model, {corner}, rise")
        times, samples = step_samples(blocks[corner], light=1.0 - model.STEP)
        axes.plot(1000.0 * times, 1000.0 * samples, marker="s", linestyle="--", color=colour,
                  label=f"model, {corner}, fall")
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel("time after the step (ms)")
    axes.set_ylabel("sample at AOUT (mV)")
    axes.set_title("Column output after a 10% rise and a 10% fall of light, 100 Hz frames")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_flicker(cases, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 4.5), dpi=100)
    frames = np.arange(1, SHOWN_FRAMES + 1)
    for frame_rate in (25, 30, 60, 100):
        left.plot(frames, 1000.0 * cases[frame_rate, 100]["outputs"][0], marker=".", label=f"{frame_rate} Hz")
    left.set_xlabel("frame")
    left.set_ylabel("pixel 0 output (mV)")
    left.set_title("100 Hz flicker, pixel 0", fontsize=10)
    bottom, top = left.get_ylim()
    left.set_ylim(bottom, top + 0.4 * (top - bottom))
    left.legend(title="model, typ", fontsize=8, ncol=2, loc="upper center")
    pixels = np.arange(model.SLOTS)
    for frame_rate in (25, 50, 100):
        right.plot(pixels, 1000.0 * cases[frame_rate, 100]["outputs"][:, -1], marker=".", label=f"{frame_rate} Hz")
    bottom, top = right.get_ylim()
    right.set_ylim(bottom, top + 0.6 * (top - bottom))
    right.set_xlabel("pixel")
    right.set_ylabel("output in one frame (mV)")
    right.set_title("100 Hz flicker, sub-multiple rates", fontsize=10)
    right.legend(title="model, typ", fontsize=8, ncol=3, loc="upper center")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"Output under light flickering by {100 * FLICKER_DEPTH:.0f}%", fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# sweep of the frame rate

def first_value(values, row, corner, conditions=()):
    found = values.get((row, corner, tuple(sorted(conditions))))
    if not found:
        raise DatasheetError(f"no figure of row {row} at {corner} {dict(conditions)} in the record")
    return found[0][0]


def least_contrast(sigma_mv, first_mv):
    """Contrast step whose first sample reaches six sigma, with the sample growing as ln(1 + c)."""
    if sigma_mv <= 0 or first_mv <= 0:
        raise DatasheetError("noise and first sample must be positive")
    return math.exp(6.0 * sigma_mv * math.log(1.0 + model.STEP) / first_mv) - 1.0


def contrast_table(values):
    lines = []
    for corner in CORNERS:
        sigma = first_value(values, "noise", corner)
        lowpass = first_value(values, "lowpass_tau", corner)
        cells = [corner, number(sigma), number(6.0 * sigma), number(lowpass)]
        for iph in ("100p", "1n"):
            first = first_value(values, "first_sample", corner, (("iph", iph),))
            cells += [number(first), f"{100.0 * least_contrast(sigma, first):.2f}%"]
        lines.append(cells)
    return table(["Corner", "Sample noise (mV rms)", "Six sigma (mV)", "Low-pass tau (ms)",
                  "First sample, 100 pA (mV)", "Least contrast, 100 pA",
                  "First sample, 1 nA (mV)", "Least contrast, 1 nA"], lines)


def sweep_rate_table(path):
    if not path.is_file():
        return None
    with open(path, newline="") as source:
        reader = csv.DictReader(line for line in source if not line.startswith("#"))
        records = list(reader)
    columns = {}
    for corner in CORNERS:
        for name in (f"tau_{corner}_ms", f"tau_ms_{corner}"):
            if records and name in records[0]:
                columns[corner] = name
    if not records or "frame_hz" not in records[0] or len(columns) != len(CORNERS):
        raise DatasheetError(f"{path}: expected frame_hz and a time constant for each corner")
    shown = [record for record in records if float(record["frame_hz"]) in (10, 30, 50, 100, 200, 300)]
    lines = [[f"{number(record['frame_hz'])} Hz"] + [number(record[columns[corner]]) for corner in CORNERS]
             for record in shown or records]
    return table(["Frame rate"] + [f"tau, {corner} (model, ms)" for corner in CORNERS], lines)


# the document

def write_datasheet(figures_folder, doc_folder, root=ROOT):
    figures_folder = Path(figures_folder)
    doc_folder = Path(doc_folder)
    runs = read_run(figures_folder)
    values = {config: read_values(figures_folder / name) for config, name in VALUE_FILES.items()}
    blocks = read_models(figures_folder)
    rows = specification_rows(root)
    ports = readme_ports(root)

    model_figures = {corner: model.figures(blocks[corner], FRAME_RATE) for corner in CORNERS}
    model_figures["typ_120"] = model.figures(blocks["typ"], 120.0)
    flicker = flicker_study(blocks["typ"])
    doc_folder.mkdir(parents=True, exist_ok=True)
    plot_step_response(blocks, doc_folder / "step_response.png")
    plot_flicker(flicker, doc_folder / "flicker.png")
    sweep = sweep_rate_table(doc_folder / "sweep_rate.csv")
    supply = supply_section(*read_supply(figures_folder))
    flow = read_flow(figures_folder)

    swing = [1000.0 * blocks["typ"].step_vp / math.log(1.0 + model.STEP) * math.log(1.0 + sign * FLICKER_DEPTH)
             for sign in (-1, 1)]
    text = document(runs, values, rows, ports, model_figures, flicker, swing, sweep,
                    (doc_folder / "sweep_rate.png").is_file(), supply, flow)
    (doc_folder / "datasheet.md").write_text(text)
    return text


def open_rows(root=ROOT):
    """Rows of the specification table that signoff/pending holds open."""
    names = []
    for line in (root / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.lstrip().startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.append(parts[2])
    return names


def open_text(names):
    if not names:
        return ""
    listed = ", ".join(f"`{name}`" for name in names)
    text = (f" Rows {listed} are not met. They stand open in signoff/pending with their reasons, "
            "so the run ended SIGNOFF OPEN rather than PASS.")
    return text


def document(runs, values, rows, ports, model_figures, flicker, swing, sweep, sweep_plot, supply, flow):
    typ = model_figures["typ"]
    fast_frames = model_figures["typ_120"]
    run_lines = "\n".join(f"| {files} | {commit} | {date} | {command} | {cores} |"
                          for files, commit, date, command, cores in runs)
    exact = [flicker[rate, 100]["largest_mv"] for rate in (25, 50, 100)]
    wander = [flicker[rate, 100]["wander_largest_mv"] for rate in (25, 50, 100)]
    wander_change = max(flicker[rate, 100]["wander_change_mv"] for rate in (25, 50, 100))
    universal = max(flicker[20, 100]["wander_largest_mv"], flicker[20, 120]["wander_largest_mv"])
    beat = [flicker[rate, hz]["largest_mv"] for rate in FLICKER_RATES for hz in FLICKER_HZ
            if alias_hz(rate, hz) != 0]
    beat_change = [flicker[rate, hz]["frame_change_mv"] for rate in FLICKER_RATES for hz in FLICKER_HZ
                   if alias_hz(rate, hz) != 0]

    sweep_part = ""
    if sweep_plot:
        sweep_part += "![time constant against frame rate](sweep_rate.png)\n\n"
    else:
        sweep_part += ("The sweep from 10 to 300 Hz (`make sweep-rate`) is plotted in sweep_rate.png, "
                       "which is not in this checkout.\n\n")
    if sweep:
        sweep_part += f"The sweep gives these time constants.\n\n{sweep}\n\n"

    return f"""*Generated by `make datasheet` (python3 -m megamotioncolumn.datasheet) from the record in doc/figures. Edit the generator, not this file.*

# megamotioncolumn datasheet

megamotioncolumn is an analog hard macro on IHP SG13G2 that holds one column of 16 time-derivative adaptive photoreceptors. Each receptor drives a low-pass stage (a class-AB source follower into a capacitor, time constant near 3.3 ms), which sets the noise bandwidth and drives a MIM capacitor C onto a sampling node. That node is read through a pMOS follower and then reset to VRST. Every sample is therefore the change of the receptor output since the pixel's previous sample, and a still scene reads as the no-motion level. The receptor's adaptive element is driven through a low-pass of its own (a pMOS in its own well and 120 fF), so that the junction leakage that steady light leaves on it at 70 C does not pull a step back within the frames. The samples are scanned through a 16:1 transmission-gate multiplexer and a two-stage Miller buffer onto the analog pad, and a sequencer on sg13g2_stdcell runs the scan, power-down and wake. After a step of light the samples decay by alpha beta each frame, with alpha = C/(C+C2) and beta = C/(C+C1), where C1 is the load of the low-pass stage's output (Clp) and C2 that of the sampling node.

## Ports

{ports}

## Scan timing

A frame has 16 slots of 8 ticks of CLK, so CLK runs at 128 times the frame rate (12.8 kHz for 100 Hz frames). Slot k belongs to pixel k and runs as follows.

| Tick of slot k | Action |
|---|---|
| 0 | every SEL low, break before make |
| 1 to 7 | SEL[k] high |
| 3 to 5 | VALID high and PIX = k |
| end of 5 | VALID falls and the sample is taken, 5 ticks after select (391 us at 100 Hz frames) |
| 7, first half | RST[k] high for half a tick (39 us at 100 Hz frames) while SEL[k] is still high |

The sample should be read from AOUT at the fall of VALID. FRAME is high during the slot of pixel 0. Note that pixel k is sampled 8k + 6 ticks into the frame, so the 16 pixels see the scene at 16 instants spread over the frame.

## Power-down and wake

EN low powers the column down at once and asynchronously. ADAPT falls, every RST rises, BIAS_EN falls, BLANK rises and VALID falls together, and CLK may stop at any time afterwards. The adapt switches open first, so each receptor's adaptation state stays on Cp while VP collapses, and the adapt driver holds their gates at 4/7 of VDDA to keep them from leaking into it. The low-pass stages lose their bias, and VPF drifts down towards the collapsed VP.

The power-down current is met with VDDD removed, because the sequencer's cells and the 41 kit buffers leak far more than 50 nA at the fast corner. The sequence is as follows:

| Step | Action |
|---|---|
| 1 | EN falls, and CLK stops. |
| 2 | VDDD is removed 200 us or more after EN falls. EN, CLK and RST_N are held at 0 while it is off. |
| 3 | VDDD returns 200 us or more before EN rises. EN low clears the sequencer as it powers up. |
| 4 | EN rises, and the wake below follows. |

Each level shifter has an nMOS keeper, cross-coupled like its pMOS loads, on the side that is low in power-down, so it holds the power-down state from VDDA alone. Row pd_current_supplies is the current from VDDA, VDDD and VRST with VDDD removed, simulated with the routed sequencer and the kit buffers on the kit's transistors, and row pd_hold counts the control lines that leave their power-down level meanwhile. VDDD may also stay on through power-down, but the macro then draws 1.33 uA at the fast corner, nearly all of it from VDDD (bench pd_supplies from 31 to 51 ms with VDDD still on, extracted core4, in the sign-off run listed below). The wake rows are run with VDDD removed.

After EN rises, a two-flop synchroniser starts two wake frames. The bias starts and the receptors recover with every reset closed, VPF follows VP back within a few milliseconds, and ADAPT rises at tick 96 of the second wake frame. Scanning starts in the third frame after enable, and BLANK holds the reference follower on the column until then, so AOUT sits at the no-motion level. All 16 resets open together at the end of a wake, so VRST needs its 10 pF. Without it the wake row fails at the fast corner. RST_N low is not a power-down. The column stays biased, adapted and reset while it is low, and scanning starts on the first tick after it is released. After power-up the receptors start far from their adapted state, and the samples read false motion until they have adapted, which takes far longer than a wake from power-down. The power-down current and the largest change of a sample across power-down and wake are rows pd_current and wake of the table below, with VDDD removed as above, and row wake_long holds the samples of frames 3 to 8 after 1 s of power-down to the same limit.

## Sign-off figures

Every figure below is copied from the runs listed here (doc/figures/run.md). The source column tells where a figure comes from. "extracted core4" means the bench simulates the extracted netlist of core4, with capacitance, and every other block from its schematic.

| Files | Commit | Date | Command | Cores |
|---|---|---|---|---|
{run_lines}

An empty cell is a corner at which the row is not judged. A row that the run did not measure reads "{MISSING}". The verdict on each row is `signoff run`'s, which holds every figure to the locked limits of the specification. The steady_ rows start from the state that steady light leaves at the fast corner, and the adapt rows from 300 s of steady light at each corner. Every other row's run starts with VP joined to VFB for the operating point (forced_start = 1, design notes, Adaptation from the steady state).{open_text(open_rows())}

{specification_table(rows, values)}

The power row counts VDDA and VDDD as the column decks simulate them, with the sequencer in an RTL co-simulation and a resistive stand-in for every kit buffer between the sequencer and the level shifters. The sequencer's own power on VDDD is {number(flow["power_uw"])} uW at the typical Liberty corner with CLK at 12.8 kHz, from the routed netlist of the stock OpenROAD flow with the switching activity of two scanned frames of its gate-level simulation ({FLOW_FILE} of the same run). The macro's total at 100 Hz frames is the power row plus this figure.

## Model figures at 100 Hz frames

The model of one pixel (megamotioncolumn/model.py) takes its parameters from block simulations at each corner, recorded in doc/figures as model_typ.json, model_slow.json and model_fast.json. Every figure in this section is the model's. The noise figures are estimates from .noise and kT/C, because ngspice has no periodic noise analysis.

{model_table(model_figures)}

![column output after a 10% step](step_response.png)

The plot shows the five samples after a 10% step at 100 Hz frames. The first sample is alpha times the low-pass stage's step at VPF (At times the receptor's logarithmic response, times the follower's gain) times the gain to the pad, less what VPF has not yet reached by the sample, and each later one is about alpha beta times the one before. The follower pulls VPF down as hard as it pulls it up, each with a current that grows exponentially with VPF's distance from its rest level, so a fall of light decays like a rise. A 10% fall moves the receptor by ln(1/0.9) against ln(1.1) for a 10% rise, so its first sample is about 10% larger.

## Frame rate

Alpha beta is set by capacitor ratios, so the decay per frame changes little with the frame rate, and the time constant scales about as 1/f, {number(typ["tau_ms"])} ms at 100 Hz frames at typ (model). Two effects of the low-pass stage between VP and C move the decay per frame. The reset holds VS for half a tick, and what VPF recovers in that time never reaches VS, so the decay per frame falls at low frame rates, where the half tick is long. At high frame rates VPF has not recovered the reset's kick by the next sample. A share r = exp(-T/tau) of it is left, and the decay per frame rises to r + alpha beta (1 - r).

{sweep_part}## Noise and least contrast

Each sample carries the receptor's noise, filtered by the low-pass stage between VP and C and by the frame difference, plus the kT/C frozen at each reset and the noise of the readout. The figures are estimates from .noise and kT/C in the noise bench, because ngspice has no periodic noise analysis. A motion threshold at six times the sample noise gives a false event about once in 500 million samples of a still scene. The least contrast is the step of light whose first sample reaches that threshold. The first sample grows as ln(1 + c) with the contrast c, and the table takes it from the first_sample row of the record above.

{contrast_table(values["megamotioncolumn"])}

## Supply rejection

{supply}
## Application note: flicker from mains lighting

Lamps on the mains flicker at twice its frequency, 100 Hz on 50 Hz mains and 120 Hz on 60 Hz mains. LED and fluorescent lamps often modulate their light by 10 to 20% or more. The receptor responds to the logarithm of light, so light of L0 (1 + m sin(2 pi f t)) drives VP towards step_vp/ln(1.1) times ln(1 + m sin(2 pi f t)), where step_vp is the receptor's response to a 10% step. For m = 10% that target swings from {number(swing[0])} to {number(swing[1])} mV at typ, as far as a 10% step of light moves it, before the low-pass stage. Because every sample is a difference over one frame, what reaches the output depends on how the flicker relates to the frame rate.

When the frame rate is a sub-multiple of the flicker frequency, every pixel sees the flicker at the same phase in every frame, so the flicker aliases to DC and the reset removes it. What is left comes from the part of the frame that the sampling node does not follow. It floats only from the release of its reset (middle of tick 7 of its slot) to its next sample (end of tick 5), 1.5 ticks short of a frame, and during the reset C loads the low-pass stage. The residue follows the slope of the flicker at the pixel's own sample instant. Pixel k is sampled 8k + 6 ticks into the frame, so the residue forms a fixed pattern along the column, with one period for each flicker period in a frame. A tick lasts longer at a lower frame rate, and the pattern grows as the frame rate falls.

The mains frequency is never exact. With the flicker off its sub-multiple by d, the phase at each sample instant slides through a whole cycle every 1/d seconds, and the output turns into a slow beat at d that grows with d and with the frame period. We allow the mains 0.2 Hz either side of nominal, so the flicker moves by up to 0.4 Hz.

When the frame rate is not a sub-multiple, the flicker aliases to a beat at |n f_frame - f_flicker| for the nearest n, and every pixel reads a large false motion at that beat. At 30 Hz frames under 100 Hz flicker, for example, the beat is 10 Hz and repeats every three frames.

The table gives the model's output at typ for sinusoidal flicker of {100 * FLICKER_DEPTH:.0f}% depth, unless noted. Each pixel is simulated by model.pixel_response in steps of 1/{STEPS_PER_TAU} of the receptor's time constant, with the light switched on at the start of the second frame. The figures are taken for all 16 pixels over {SHOWN_FRAMES} frames after {SETTLE_FRAMES} frames of settling, against the no-motion level. The column for flicker off its nominal frequency follows pixel 0 over one whole beat at 0.2 and 0.4 Hz either side, which sweeps the flicker phase at its sample through that of every slot.

{flicker_table(flicker)}

![output under flickering light](flicker.png)

The plot shows pixel 0 over 20 frames under 100 Hz flicker (left), where 30 and 60 Hz frames beat and 25 and 100 Hz frames hold a small steady residue, and the residue along the column in one frame at three sub-multiple rates (right).

At a sub-multiple rate and nominal mains, the largest output is {number(exact[2])} mV at 100 Hz frames, {number(exact[1])} mV at 50 Hz and {number(exact[0])} mV at 25 Hz under 100 Hz flicker, and it stays the same from frame to frame. With the flicker 0.4 Hz off it grows to {number(wander[2])}, {number(wander[1])} and {number(wander[0])} mV, and changes by at most {number(wander_change)} mV between frames. At any other rate it reaches {number(min(beat))} to {number(max(beat))} mV and changes by up to {number(max(beat_change))} mV between frames, as much as a 10% step of light, which no motion threshold can tell from a real edge. The output grows about in proportion to the depth of the flicker.

We choose the frame rate by these rules:

- Run at a sub-multiple of the local flicker frequency, the highest that the application allows: 100 Hz frames on 50 Hz mains and 120 Hz frames on 60 Hz mains. Lower sub-multiples (50 and 25 Hz, or 60 and 30 Hz) also reject the flicker, but their residue under mains wander grows with the frame period.
- Where the mains frequency is not known, run at 20 Hz, a sub-multiple of both 100 and 120 Hz. Its residue reaches {number(universal)} mV with the flicker 0.4 Hz off at {100 * FLICKER_DEPTH:.0f}% depth, and the motion threshold must sit above it.
- Avoid every other rate. Under 50 Hz mains 30 and 60 Hz frames give a beat as large as a 10% step, and so do 25, 50 and 100 Hz frames under 60 Hz mains.
- Leave the residual pattern to the motion threshold rather than subtract it, because it slides with the mains phase.

Note that the rows of the specification are signed off at 100 Hz frames. At 120 Hz frames the model gives alpha beta of {number(fast_frames["alpha_beta"])} and a time constant of {number(fast_frames["tau_ms"])} ms at typ.
"""


# supply rejection

def printed_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z_][\w]*) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def record_supply(source, figures_folder, commit=None):
    """Copy the supply bench's figures at the three corners into supply.csv, with its run."""
    source = Path(source)
    rows = []
    for corner in CORNERS:
        log = source / "spec/supply" / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: missing; `make supply` runs the bench at every corner")
        figures = printed_figures(log)
        for frequency in SUPPLY_FREQUENCIES + ("max",):
            names = ([f"psr_{frequency}", f"sampled_path_{frequency}", f"readout_path_{frequency}"]
                     if frequency != "max" else ["psr_max", "psr_max_at_hz"])
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{log}: no {', '.join(missing)}")
            if frequency == "max":
                rows.append([corner, f"{figures['psr_max_at_hz']:.0f}", figures["psr_max"], "", ""])
            else:
                rows.append([corner, frequency] + [figures[name] for name in names])
        error = figures.get("check_relative_error")
        if error is None:
            raise DatasheetError(f"{log}: no transient check")
        rows.append([corner, "check", error, "", ""])
    target = Path(figures_folder)
    target.mkdir(parents=True, exist_ok=True)
    commit = commit or git_commit(source)
    with open(target / SUPPLY_FILE, "w", newline="") as output:
        output.write(f"# {SUPPLY_COMMAND}, commit {commit}, {file_date(source / 'spec/supply/typ/run.log')}\n")
        writer = csv.writer(output)
        writer.writerow(SUPPLY_HEADER)
        writer.writerows(rows)
    print(f"recorded {target / SUPPLY_FILE}")


def read_supply(folder):
    path = Path(folder) / SUPPLY_FILE
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; `make supply` writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: its first line must name the run")
    table = list(csv.DictReader(lines[1:]))
    if not table or list(table[0].keys()) != SUPPLY_HEADER:
        raise DatasheetError(f"{path}: unexpected columns")
    figures = {(row["corner"], row["frequency"]): row for row in table}
    for corner in CORNERS:
        for frequency in SUPPLY_FREQUENCIES + ("check",):
            if (corner, frequency) not in figures:
                raise DatasheetError(f"{path}: no figure at {corner}, {frequency}")
    return lines[0][2:], figures


def supply_section(run, figures):
    lines = ["| Ripple frequency | " + " | ".join(CORNERS) + " | sampled path at typ | readout path at typ |",
             "|---|" + "---|" * (len(CORNERS) + 2)]
    for frequency in SUPPLY_FREQUENCIES:
        cells = [number(figures[corner, frequency]["figure"]) for corner in CORNERS]
        typ = figures["typ", frequency]
        label = frequency[:-1] + " kHz" if frequency.endswith("k") else frequency + " Hz"
        lines.append(f"| {label} | " + " | ".join(cells) +
                     f" | {number(typ['sampled_path'])} | {number(typ['readout_path'])} |")
    peaks = [(corner, frequency, row["figure"]) for (corner, frequency), row in figures.items()
             if frequency not in SUPPLY_FREQUENCIES + ("check",)]
    worst = max(peaks, key=lambda peak: float(peak[2]))
    checks = [100 * float(figures[corner, "check"]["figure"]) for corner in CORNERS]
    worst_low = max(CORNERS, key=lambda corner: float(figures[corner, "100"]["figure"]))
    return f"""A steady pixel's sample moves with ripple on VDDA. The table gives the largest change of the sample at the pad, in mV for each mV of sinusoidal ripple on VDDA, over the phase of the ripple against the frame. It comes from {run}, on the extracted core4, at 100 pA. Ripple locked to the frame rate reads lower.

{chr(10).join(lines)}

The sampled path is ripple that reaches VPF and is carried into the sample by the frame difference, by the reset's kick onto VPF and by the low-pass stage's recovery from that kick. The readout path is ripple at the pad with the sample held, through the follower and the buffer. The figure is their worst sum over the phase. The worst corner is {worst_low} at the low end ({number(figures[worst_low, '100']['figure'])} at 100 Hz), and the largest figure in the band is {number(worst[2])} at {worst[1]} Hz ({worst[0]}). A transient run with 10 mV of ripple at 1.37 kHz agrees with these small-signal figures within {max(checks):.0f}% at every corner.

The sampled path starts in the receptor. The ripple enters at Qfb's drain, which sits on VDDA, and through the gate-source voltage of the amplifier's load Qp, because VAMP does not follow VDDA exactly. The two partly cancel, and the receptor's transient gain carries the rest to VP. The low-pass stage passes VP's ripple to VPF only below its corner near 50 Hz, so at typ VPF carries about 40% of VP's ripple at 100 Hz and 5% at 1 kHz. The drains of Ql and Qr on VDDA and the tail bias VBL add to that. Above a few kHz the sampled path is most likely set by the extracted core's wiring capacitance onto VPF, and it stays under 0.04 at every corner, well below the readout path.

From about 1 kHz up the readout path dominates. The buffer's pMOS driver passes VDDA to the pad through its Miller capacitor, and this path rises by 20 dB per decade until the ripple reaches the pad at more than 1:1 near 100 kHz. VDDA should therefore come from a quiet regulator. An nMOS or cascode-compensated output stage in the buffer would remove this path, and a cascode under Qfb's drain with a capacitor from VAMP to VDDA would reduce the sampled one.
"""


# record of a sign-off run

def git_commit(folder):
    """Commit of the clone that holds the run's folder."""
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                                check=True, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{folder} is in no git clone; give the run's commit with --commit") from None
    return commit + (" with uncommitted changes" if dirty else "")


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, tz=datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def record(arguments):
    source = Path(arguments.source)
    models = arguments.models or str(source / "megamotioncolumn/spec/model")
    copies = {VALUE_FILES[config]: source / config / "spec/values.csv" for config in VALUE_FILES}
    for corner in CORNERS:
        copies[f"model_{corner}.json"] = Path(models.format(corner=corner)) / corner / "blocks.json"
    flow_log = source / "megamotioncolumn/spec/flow/typ/command.log"
    missing = [str(path) for path in list(copies.values()) + [flow_log] if not path.is_file()]
    if missing:
        raise DatasheetError("cannot record, missing: " + ", ".join(missing))

    for name, path in copies.items():
        if name.endswith(".csv"):
            read_values(path)
        else:
            try:
                model.Blocks.from_json(path)
            except model.ModelError as error:
                raise DatasheetError(str(error)) from None

    flow = printed_figures(flow_log)
    absent = [name for name in FLOW_FIGURES if name not in flow]
    if absent:
        raise DatasheetError(f"{flow_log}: no {', '.join(absent)}")

    values_path = copies[VALUE_FILES["megamotioncolumn"]]
    model_path = copies["model_typ.json"]
    commit = arguments.commit or git_commit(source)
    cores = arguments.cores or os.cpu_count()
    values_run = [", ".join(VALUE_FILES[config] for config in VALUE_FILES), commit,
                  arguments.date or file_date(values_path), arguments.command, cores]
    if arguments.models:
        if not arguments.models_command:
            raise DatasheetError("block figures from another run need --models-command")
        model_run = [", ".join(f"model_{corner}.json" for corner in CORNERS),
                     arguments.models_commit or git_commit(model_path.parent),
                     arguments.models_date or file_date(model_path), arguments.models_command, cores]
    else:
        model_run = [", ".join(f"model_{corner}.json" for corner in CORNERS)] + values_run[1:]

    target = Path(arguments.figures)
    target.mkdir(parents=True, exist_ok=True)
    for name, path in copies.items():
        shutil.copyfile(path, target / name)
    (target / FLOW_FILE).write_text("".join(f"{name} = {flow[name]:g}\n" for name in FLOW_FIGURES))
    lines = ["# Recorded run", "",
             "The files of this folder were copied from these runs by "
             "`python3 -m megamotioncolumn.datasheet record`, which `make figures` calls.", "",
             "| Files | Commit | Date | Command | Cores |", "|---|---|---|---|---|"]
    flow_run = [FLOW_FILE] + values_run[1:]
    lines += ["| " + " | ".join(str(item) for item in run) + " |" for run in (values_run, model_run, flow_run)]
    (target / "run.md").write_text("\n".join(lines) + "\n")
    print(f"recorded {len(copies)} files in {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megamotioncolumn.datasheet")
    parser.add_argument("mode", nargs="?", choices=["write", "record", "supply"], default="write")
    parser.add_argument("folder", nargs="?", help="with supply: the output folder of `make supply`")
    parser.add_argument("--figures", default=str(FIGURES), help="folder of the record")
    parser.add_argument("--doc", default=str(DOC), help="folder of the datasheet and its plots")
    parser.add_argument("--from", dest="source", default=str(ROOT / "build/signoff"),
                        help="build/signoff of the sign-off run to record")
    parser.add_argument("--models", help="folder above <corner>/blocks.json, {corner} allowed "
                        "(default: the model bench of the same run)")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse)")
    parser.add_argument("--date", help="date of the run (default: the values file's time)")
    parser.add_argument("--command", default="`signoff run` on signoff/megamotioncolumn.toml and signoff/core4.toml")
    parser.add_argument("--cores", type=int, help="cores of the machine (default: this machine's)")
    parser.add_argument("--models-commit")
    parser.add_argument("--models-date")
    parser.add_argument("--models-command")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "record":
            record(arguments)
        elif arguments.mode == "supply":
            record_supply(arguments.folder or ROOT / "build/supply", arguments.figures, arguments.commit)
        else:
            write_datasheet(arguments.figures, arguments.doc)
            print(f"wrote {Path(arguments.doc) / 'datasheet.md'}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
