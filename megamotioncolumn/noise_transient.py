"""Transient check of the noise bench's sample noise: pixel 0 of core4 with seeded sources."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from . import model
from . import model_bench

FRAME = 10e-3
TICK = FRAME / model.TICKS_PER_FRAME
RESET_WIDTH = TICK / 2
SAMPLE_LEAD = (model.RESET_TICK - model.SAMPLE_TICK) * TICK
FIRST_RELEASE = 0.5e-3
EDGE = 50e-9
RELEASE_SETTLE = 2e-6

WHITE_STEP = 20e-6
SHAPED_STEP = 50e-6
# The excess over the floor above 1 kHz holds a negligible share of the sample's variance but
# most of the shaped part's spread. Its value at t = 0 would be taken up by the adapted
# operating point and return as a step, so it is left out.
SHAPED_TOP = 1e3
# The shaped part is generated over 20 s and cut to the run, so that its flicker reaches
# down to 0.05 Hz instead of wrapping round at the run's length.
GENERATED_S = 20.0

SEEDS = (1, 2, 3)
FRAMES = 80
START_FRAMES = 10
MAX_STEP = 10e-6
CHECK_FRAMES = 30
JOBS = 3
POINTS = 50
TOLERANCE = 0.20
STEP_TOLERANCE = 0.05
RUN_LIMIT_S = 3600

ESTIMATE = ("receptor_mv_rms", "reset_mv_rms", "readout_mv_rms", "output_mv_rms", "lowpass_ms", "decay_ratio")
WAVES = ["vs0", "vs2", "aout", "vpf0"]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|[-+]?inf|nan)\s*$")


class NoiseTransientError(RuntimeError):
    pass


# inputs

def read_figures(path, names):
    """`name = value` lines of a log; every name asked for must be there, finite."""
    path = Path(path)
    if not path.exists():
        raise NoiseTransientError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise NoiseTransientError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise NoiseTransientError(f"{path}: {', '.join(bad)} not a number")
    return {name: figures[name] for name in names}


def read_spectra(path, count):
    """A wrdata file of `count` real vectors against frequency: the frequencies and the vectors."""
    path = Path(path)
    if not path.exists():
        raise NoiseTransientError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseTransientError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise NoiseTransientError(f"{path}: expected {2 * count} columns of 10 rows or more, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise NoiseTransientError(f"{path}: values that are not numbers")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseTransientError(f"{path}: frequencies not positive and rising")
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], frequency, rtol=1e-9):
            raise NoiseTransientError(f"{path}: vectors on different frequencies")
    return frequency, [data[:, column] for column in range(1, 2 * count, 2)]


# frame weight

def weighted_variance(frequency, density, ratio, lag):
    """Variance that a VPF density contributes to a sample, integrated as the noise bench does."""
    interval = np.diff(model.frame_weight_integral(frequency, FRAME, ratio, lag))
    return float(np.sum((density[1:] + density[:-1]) / 2.0 * interval))


# sizing

@dataclass
class Sizing:
    frequency: np.ndarray
    vpf_density: np.ndarray  # V^2/Hz, VS released
    vpf_gain: np.ndarray  # VPF over the photocurrent, V/A
    vpf_impedance: np.ndarray  # VPF over a current into VPF, V/A
    vpf_to_pad: np.ndarray
    vs_to_pad: float  # at 100 Hz
    vpf_white: float  # A^2/Hz into VPF
    pd_white: float  # A^2/Hz into PD0
    pd_shaped: np.ndarray  # A^2/Hz into PD0, over the floor


def split_sources(frequency, vpf_density, vp_density, vpf_gain, vp_gain, vpf_impedance, corner_hz):
    """Densities of the VPF and PD0 currents that together give VPF its noise.

    The low-pass stage's own noise is what VPF has beyond VP's noise carried through the stage.
    Below its corner it is lost in the receptor's, and VAMP's noise, which reaches both VP and
    the stage's tail, leaves the difference slightly negative there. So the VPF current is white
    at the floor of that difference above the corner, and PD0 carries everything else."""
    own = (vpf_density - (vpf_gain / vp_gain) ** 2 * vp_density) / vpf_impedance ** 2
    above = frequency >= corner_hz
    if not np.any(above):
        raise NoiseTransientError(f"no noise points above the low-pass corner at {corner_hz:.4g} Hz")
    vpf_white = float(np.min(own[above]))
    if vpf_white <= 0:
        raise NoiseTransientError("the low-pass stage shows no noise of its own above its corner")
    pd_density = (vpf_density - vpf_white * vpf_impedance ** 2) / vpf_gain ** 2
    if np.any(pd_density <= 0):
        at = frequency[np.argmin(pd_density)]
        raise NoiseTransientError(f"the low-pass stage's white floor exceeds VPF's noise at {at:.4g} Hz")
    pd_white = float(np.min(pd_density))
    return vpf_white, pd_white, pd_density - pd_white


def size_sources(run_folder, out, estimate, points=POINTS):
    """Run the sizing control section on the noise bench's circuit and split its spectra."""
    run_folder, out = Path(run_folder), Path(out)
    deck = (run_folder / "run.sp").read_text()
    if ".control" not in deck:
        raise NoiseTransientError(f"{run_folder / 'run.sp'}: no control section")
    netlist = run_folder / "cells.spice"
    nets = model_bench.net_names(netlist)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, out / "cells.spice")
    control = fill((model_bench.BENCHES / "noise_transient.inc").read_text(), dict(nets, points=points))
    (out / "sizing.sp").write_text(deck[:deck.index(".control")] + control)
    copy_spiceinit(run_folder, out)
    run_ngspice(out, "sizing.sp")

    frequency, (vp_gain, vpf_gain, vs_to_pad, vpf_to_pad) = read_spectra(out / "transfer.dat", 4)
    spectra = {}
    for name in ("impedance", "vpf_noise", "vp_noise"):
        spectra[name] = read_spectra(out / f"{name}.dat", 1)
        if not np.allclose(spectra[name][0], frequency, rtol=1e-9):
            raise NoiseTransientError(f"{name}.dat and transfer.dat are on different frequencies")
    vpf_impedance = spectra["impedance"][1][0]
    vpf_density = spectra["vpf_noise"][1][0] ** 2
    vp_density = spectra["vp_noise"][1][0] ** 2

    corner_hz = 1e3 / (2.0 * math.pi * estimate["lowpass_ms"])
    vpf_white, pd_white, pd_shaped = split_sources(frequency, vpf_density, vp_density, vpf_gain, vp_gain,
                                                   vpf_impedance, corner_hz)
    at_100hz = int(np.argmin(np.abs(np.log(frequency / 100.0))))
    return Sizing(frequency, vpf_density, vpf_gain, vpf_impedance, vpf_to_pad, float(vs_to_pad[at_100hz]),
                  vpf_white, pd_white, pd_shaped)


def white_sigma(density, step):
    """Standard deviation of a held white source whose one-sided density at low frequency is `density`."""
    return math.sqrt(density / (2.0 * step))


def shaped_sequence(frequency, density, step, count, seed, generated_s=GENERATED_S):
    """Seeded Gaussian sequence at `step` whose one-sided density follows `density` up to the
    sequence's Nyquist frequency. The density is interpolated in log f and held below the
    lowest frequency given."""
    if count < 2:
        raise NoiseTransientError("a shaped sequence needs two points or more")
    if np.any(np.asarray(density) < 0):
        raise NoiseTransientError("a noise density is negative")
    length = max(count, int(math.ceil(generated_s / step)))
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(length)
    bins = np.fft.rfftfreq(length, step)
    shape = np.interp(np.log(np.maximum(bins, 1e-30)), np.log(frequency), density, left=density[0], right=density[-1])
    shape[0] = 0.0
    sequence = np.fft.irfft(np.fft.rfft(white) * np.sqrt(shape / (2.0 * step)), length)
    return sequence[:count]


def shaped_band(sizing):
    return np.where(sizing.frequency <= SHAPED_TOP, sizing.pd_shaped, 0.0)


def realized_density(sizing):
    """VPF's density as the sources make it: held white parts and the interpolated shaped part."""
    frequency = sizing.frequency
    held = np.sinc(frequency * WHITE_STEP) ** 2
    interpolated = np.sinc(frequency * SHAPED_STEP) ** 4
    pd = sizing.pd_white * held + shaped_band(sizing) * interpolated
    return pd * sizing.vpf_gain ** 2 + sizing.vpf_white * held * sizing.vpf_impedance ** 2


# runs

def fill(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[a-z0-9_]+@", text)
    if left:
        raise NoiseTransientError(f"unfilled {', '.join(sorted(set(left)))}")
    return text


def copy_spiceinit(run_folder, folder):
    spiceinit = Path(run_folder).resolve().parents[2] / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise NoiseTransientError(f"missing {spiceinit}")
    shutil.copy(spiceinit, Path(folder) / ".spiceinit")


def run_ngspice(folder, deck):
    """ngspice in batch mode in `folder`; its log must hold no error. Returns the wall time."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                                    stdout=out, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise NoiseTransientError(f"{folder / deck} ran out of time") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseTransientError(f"{folder / deck} failed (exit {result.returncode}); see {log}")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|checkvalid", line, re.IGNORECASE)]
    if errors:
        raise NoiseTransientError(f"{folder / deck}: {errors[0]}; see {log}")
    return time.monotonic() - start


def reset_start(frame):
    """Start of the reset edge that ends frame `frame` (frame 1 ends at the first reset)."""
    return FIRST_RELEASE + frame * FRAME - RESET_WIDTH - EDGE


def sample_time(frame):
    return reset_start(frame) - SAMPLE_LEAD


def release_time(frame):
    """End of the release edge that starts frame `frame + 1`."""
    return FIRST_RELEASE + frame * FRAME + EDGE


def stop_time(frames):
    return sample_time(frames) + 20e-6


def sources_text(sizing, seed, frames, nets):
    """trrandom for the white parts, a PWL for the shaped part, all seeded."""
    stop = stop_time(frames)
    count = int(math.ceil(stop / SHAPED_STEP)) + 1
    shaped = shaped_sequence(sizing.frequency, shaped_band(sizing), SHAPED_STEP, count, seed)
    lines = [
        f"* seed {seed}: trrandom by setseed, the shaped part by numpy's default generator",
        f"Iwhite0 0 PD0 TRRANDOM(2 {WHITE_STEP:g} 0 {white_sigma(sizing.pd_white, WHITE_STEP):.6e} 0)",
        f"Iwhite_vpf0 0 {nets['vpf0']} TRRANDOM(2 {WHITE_STEP:g} 0 {white_sigma(sizing.vpf_white, WHITE_STEP):.6e} 0)",
        "Ishaped0 0 PD0 PWL(",
    ]
    lines += [f"+ {index * SHAPED_STEP:.9g} {value:.6e}" for index, value in enumerate(shaped)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def prepare_run(run_folder, folder, sizing, seed, frames, max_step):
    """A run folder: the noise run's header, cells and .spiceinit, the deck and its sources."""
    run_folder, folder = Path(run_folder), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (run_folder / "run.sp").read_text()
    marker = ".include cells.spice"
    if marker not in deck:
        raise NoiseTransientError(f"{run_folder / 'run.sp'}: no '{marker}' line")
    (folder / "header.spice").write_text(deck[:deck.index(marker)])
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    copy_spiceinit(run_folder, folder)
    nets = model_bench.net_names(folder / "cells.spice")
    values = dict(nets, frame=f"{FRAME:g}", reset_width=f"{RESET_WIDTH:.9g}", first_release=f"{FIRST_RELEASE:g}",
                  edge=f"{EDGE:g}", seed=seed, max_step=f"{max_step:g}", stop=f"{stop_time(frames):.9g}")
    try:
        model_bench.write_deck("noise_transient.sp", folder, Path("header.spice"), Path("cells.spice"), values, "run.sp")
    except model_bench.BenchError as error:
        raise NoiseTransientError(str(error)) from None
    (folder / "sources.inc").write_text(sources_text(sizing, seed, frames, nets))
    return folder


def run_all(folders, jobs):
    """Each folder's run.sp, `jobs` at a time. Returns wall seconds by folder and the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        walls = dict(zip(folders, pool.map(lambda folder: run_ngspice(folder, "run.sp"), folders)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return walls, cpu


# samples

def frame_samples(waves, frames):
    """Change of VS0 - VS2 from just after each release to just before the next reset, frames 1 on."""
    time_points = waves["time"]
    difference = waves["vs0"] - waves["vs2"]
    samples = []
    for frame in range(1, frames + 1):
        released = measure.value_at(time_points, difference, release_time(frame - 1) + RELEASE_SETTLE)
        sampled = measure.value_at(time_points, difference, sample_time(frame))
        samples.append(sampled - released)
    return np.array(samples)


def read_samples(folder, frames):
    try:
        waves = measure.read_wrdata(Path(folder) / "waves.dat", WAVES)
        return frame_samples(waves, frames)
    except measure.MeasureError as error:
        raise NoiseTransientError(str(error)) from None


def sample_std(samples, start_frames):
    kept = np.asarray(samples)[start_frames:]
    if len(kept) < 2:
        raise NoiseTransientError(f"{len(samples)} frames leave no samples after {start_frames} start-up frames")
    return float(np.std(kept, ddof=1))


# the check

def check(run_folder, out, seeds=SEEDS, frames=FRAMES, start_frames=START_FRAMES, max_step=MAX_STEP,
          check_frames=CHECK_FRAMES, jobs=JOBS):
    run_folder, out = Path(run_folder).resolve(), Path(out).resolve()
    if check_frames <= start_frames + 1 or check_frames > frames:
        raise NoiseTransientError(f"the step check needs {start_frames + 2} to {frames} frames, not {check_frames}")
    estimate = read_figures(run_folder / "run.log", ESTIMATE)
    ratio = estimate["decay_ratio"]
    lag = math.exp(-FRAME * 1e3 / estimate["lowpass_ms"])

    sizing = size_sources(run_folder, out / "sizing", estimate)
    target = weighted_variance(sizing.frequency, sizing.vpf_density * sizing.vpf_to_pad ** 2, ratio, lag)
    sized_mv = math.sqrt(target) * 1e3
    if abs(sized_mv / estimate["receptor_mv_rms"] - 1) > 0.02:
        raise NoiseTransientError(f"the sizing run gives {sized_mv:.4g} mV for the receptor part, the noise bench "
                                  f"{estimate['receptor_mv_rms']:.4g} mV: not the same circuit")
    realized = weighted_variance(sizing.frequency, realized_density(sizing) * sizing.vpf_to_pad ** 2, ratio, lag)

    runs = {seed: prepare_run(run_folder, out / f"seed{seed}", sizing, seed, frames, max_step) for seed in seeds}
    fine = prepare_run(run_folder, out / f"seed{seeds[0]}_half_step", sizing, seeds[0], check_frames, max_step / 2)
    walls, cpu = run_all(list(runs.values()) + [fine], jobs)

    gain = sizing.vs_to_pad
    samples = {seed: read_samples(folder, frames) * gain for seed, folder in runs.items()}
    kept = np.concatenate([values[start_frames:] for values in samples.values()])
    transient = float(np.std(kept, ddof=1))
    fine_samples = read_samples(fine, check_frames) * gain
    coarse_samples = samples[seeds[0]][:check_frames]
    step_difference = float(np.sqrt(np.mean((fine_samples - coarse_samples)[start_frames:] ** 2)))
    step_std_ratio = sample_std(fine_samples, start_frames) / sample_std(coarse_samples, start_frames)

    with open(out / "samples.csv", "w") as table:
        table.write("seed,frame,sample_mv,kept\n")
        for seed, values in samples.items():
            for frame, value in enumerate(values, start=1):
                table.write(f"{seed},{frame},{value * 1e3:.6f},{int(frame > start_frames)}\n")

    transient_mv = transient * 1e3
    others = estimate["reset_mv_rms"] ** 2 + estimate["readout_mv_rms"] ** 2
    output_mv = math.sqrt(transient_mv ** 2 + others)
    figures = {
        "estimate_receptor_mv_rms": estimate["receptor_mv_rms"],
        "estimate_output_mv_rms": estimate["output_mv_rms"],
        "sizing_receptor_mv_rms": sized_mv,
        "source_coverage": realized / target,
        "pd_white_fa2_per_hz": sizing.pd_white * 1e30,
        "pd_white_pa_rms": white_sigma(sizing.pd_white, WHITE_STEP) * 1e12,
        "vpf_white_fa2_per_hz": sizing.vpf_white * 1e30,
        "vpf_white_pa_rms": white_sigma(sizing.vpf_white, WHITE_STEP) * 1e12,
        "vs_to_pad_gain": gain,
        "frames": len(kept),
        "seeds": len(seeds),
    }
    for seed, values in samples.items():
        figures[f"seed{seed}_mv_rms"] = sample_std(values, start_frames) * 1e3
    figures.update({
        "transient_mv_rms": transient_mv,
        "transient_ratio": transient_mv / estimate["receptor_mv_rms"],
        "transient_output_mv_rms": output_mv,
        "output_ratio": output_mv / estimate["output_mv_rms"],
        "step_check_frames": check_frames - start_frames,
        "step_check_difference_mv_rms": step_difference * 1e3,
        "step_check_std_ratio": step_std_ratio,
        "cpu_s": cpu,
        "longest_run_s": max(walls.values()),
    })
    (out / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures


def verdict(figures):
    """Problems with the check's figures, empty when the transient bears out the estimate."""
    problems = []
    if abs(figures["transient_ratio"] - 1) > TOLERANCE:
        problems.append(f"transient {figures['transient_mv_rms']:.4g} mV against the estimate's "
                        f"{figures['estimate_receptor_mv_rms']:.4g} mV, outside {TOLERANCE:.0%}")
    if figures["step_check_difference_mv_rms"] > STEP_TOLERANCE * figures["transient_mv_rms"]:
        problems.append(f"halving the step moves the samples by {figures['step_check_difference_mv_rms']:.3g} mV rms, "
                        f"over {STEP_TOLERANCE:.0%} of their spread")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megamotioncolumn.noise_transient",
                                     description="Check the noise bench's sample noise with a transient of pixel 0.")
    parser.add_argument("run_folder", help="run folder of the noise bench at one corner (run.sp, run.log, cells.spice)")
    parser.add_argument("out", help="folder for the sizing and transient runs")
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames a run, start-up frames included")
    parser.add_argument("--start-frames", type=int, default=START_FRAMES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--check-frames", type=int, default=CHECK_FRAMES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)
    try:
        seeds = tuple(int(seed) for seed in arguments.seeds.split(","))
        figures = check(arguments.run_folder, arguments.out, seeds, arguments.frames, arguments.start_frames,
                        arguments.max_step, arguments.check_frames, arguments.jobs)
    except (NoiseTransientError, ValueError, OSError) as error:
        print(f"noise_transient: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problems = verdict(figures)
    for problem in problems:
        print(f"noise_transient: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
