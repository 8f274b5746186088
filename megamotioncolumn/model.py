"""Behavioural model of one pixel of the column, from block figures of the transistors.

A photocurrent step moves the receptor output VP by its logarithmic response times the
transient gain At. VS follows VP through C, divided by C2 (alpha = C/(C+C2)), and every
reset forces VS back to VRST, which kicks VP back through C, divided by C1
(beta = C/(C+C1)). The receptor then recovers with its time constant, and VS follows the
recovery, so each sample is alpha beta times the one before once the recovery is complete
within a frame. At high frame rates it is not, and the model follows VP between events.
"""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
TICKS_PER_SLOT = 16
SLOTS = 16
TICKS_PER_FRAME = TICKS_PER_SLOT * SLOTS
SAMPLE_TICK = 14  # the sample is taken at the fall of VALID, the end of tick 13
RESET_TICK = 15  # reset in the first half of tick 15
STEP = 0.1


class ModelError(ValueError):
    pass


@dataclass
class Blocks:
    """Figures of the block simulations at one corner (SI units)."""
    c_vs_vp_short: float  # at VS with VP held: C + C2
    c_vp_vs_short: float  # at VP with VS held: C + C1
    c_vs_free: float  # at VS with VP free: C2 + C C1/(C+C1)
    step_vfb: float  # move of VFB for a 10% photocurrent step
    step_vp: float  # move of VP for the same step
    rise_s: float  # receptor rise time constant after the step
    recovery_s: float  # receptor recovery time constant after a reset kick, VS released
    chain_gain: float  # VS to the pad: follower, column switch and buffer
    pedestal_v: float  # VS above VRST just after a release
    follower_vsg: float  # follower source above its gate
    noise_frequency: np.ndarray  # Hz
    receptor_noise: np.ndarray  # VP noise referred to the pad, V^2/Hz, reset released
    reset_variance: float  # VS noise with the reset closed, V^2 (kT/C)
    readout_variance: float  # pad noise with the reset closed, V^2
    temperature_c: float = 27.0

    def to_json(self, path):
        record = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                  for name, value in asdict(self).items()}
        with open(path, "w") as out:
            json.dump(record, out, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as source:
                record = json.load(source)
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: block figures unreadable ({error})") from None
        if not isinstance(record, dict):
            raise ModelError(f"{path}: block figures unreadable")
        fields = cls.__dataclass_fields__
        missing = [name for name in fields if name not in record and fields[name].default is not None
                   and name != "temperature_c"]
        if missing:
            raise ModelError(f"{path}: no block figure {', '.join(missing)}")
        values = {}
        for name in fields:
            if name not in record:
                continue
            value = record[name]
            if isinstance(value, list):
                values[name] = np.array(value, dtype=float)
            elif isinstance(value, (int, float)):
                values[name] = float(value)
            else:
                raise ModelError(f"{path}: block figure {name} is not a number")
        return cls(**values).check()

    def check(self):
        for name, value in vars(self).items():
            if isinstance(value, np.ndarray):
                if value.size < 10 or not np.all(np.isfinite(value)):
                    raise ModelError(f"block figure {name} is missing or not finite")
                continue
            if value is None or not math.isfinite(value):
                raise ModelError(f"block figure {name} is missing or not finite")
        positive = ["c_vs_vp_short", "c_vp_vs_short", "c_vs_free", "step_vfb", "step_vp",
                    "rise_s", "recovery_s", "chain_gain", "reset_variance", "readout_variance"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"block figure {name} = {getattr(self, name):.4g} must be positive")
        if self.c_vs_free >= self.c_vs_vp_short:
            raise ModelError("VS with VP free must load less than with VP held")
        if self.noise_frequency.shape != self.receptor_noise.shape:
            raise ModelError("noise frequencies and densities differ in length")
        return self


# capacitances

def capacitances(blocks):
    """C, C1 and C2 from the three node capacitances.

    With A = C + C1 and B = C + C2, VS with VP free gives B - C^2/A, so C^2 = A (B - free)."""
    total_vp = blocks.c_vp_vs_short
    total_vs = blocks.c_vs_vp_short
    square = total_vp * (total_vs - blocks.c_vs_free)
    if square <= 0:
        raise ModelError("node capacitances give no coupling capacitor")
    coupling = math.sqrt(square)
    c1 = total_vp - coupling
    c2 = total_vs - coupling
    if c1 < 0 or c2 < 0:
        raise ModelError(f"node capacitances give C1 = {c1:.3g}, C2 = {c2:.3g} F")
    return coupling, c1, c2


def alpha(coupling, c2):
    return coupling / (coupling + c2)


def beta(coupling, c1):
    return coupling / (coupling + c1)


def tau_ms(ratio, frame_rate):
    if not 0 < ratio < 1:
        raise ModelError(f"decay ratio {ratio:.4g} gives no time constant")
    return 1000.0 / (frame_rate * math.log(1.0 / ratio))


# one pixel over frames

@dataclass
class Schedule:
    frame_rate: float
    start: float  # resets released, frame 0 begins
    step_time: float
    frames: int = 5
    slot: int = 0

    @property
    def period(self):
        return 1.0 / self.frame_rate

    @property
    def tick(self):
        return self.period / TICKS_PER_FRAME

    def sample_time(self, frame):
        return self.start + frame * self.period + (TICKS_PER_SLOT * self.slot + SAMPLE_TICK) * self.tick

    def reset_time(self, frame):
        return self.start + frame * self.period + (TICKS_PER_SLOT * self.slot + RESET_TICK) * self.tick

    @property
    def reset_width(self):
        return self.tick / 2


def decay_schedule(frame_rate, frames=5):
    """Frame 0 is the baseline; the step falls a third of a frame later."""
    start = 0.2e-3
    return Schedule(frame_rate, start, start + 0.3 / frame_rate, frames)


class Pixel:
    """VP and VS of one pixel, from their levels before the first event.

    VP relaxes to its target with the recovery time constant while VS floats, and VS
    follows it by alpha. While the reset holds VS, C loads VP too, so the time constant
    grows in proportion to the load, and what VP recovers then never reaches VS."""

    def __init__(self, blocks, vp=0.0):
        coupling, c1, c2 = capacitances(blocks)
        self.alpha = alpha(coupling, c2)
        self.beta = beta(coupling, c1)
        released_load = c1 + coupling * c2 / (coupling + c2)
        held_load = c1 + coupling
        self.tau_released = blocks.recovery_s
        self.tau_held = blocks.recovery_s * held_load / released_load
        self.chain_gain = blocks.chain_gain
        self.vp = vp
        self.vs = 0.0  # from the released level
        self.held = False

    def relax(self, duration, target):
        tau = self.tau_held if self.held else self.tau_released
        moved = (target - self.vp) * (1.0 - math.exp(-duration / tau))
        self.vp += moved
        if not self.held:
            self.vs += self.alpha * moved

    def act(self, kind):
        """Apply a slot event; a sample returns the output at the pad."""
        if kind == "sample":
            return self.chain_gain * self.vs
        if kind == "hold":
            self.vp -= self.beta * self.vs
            self.vs = 0.0
            self.held = True
        elif kind == "release":
            self.held = False
        return None


def slot_events(schedule):
    events = []
    for frame in range(schedule.frames + 1):
        events.append((schedule.sample_time(frame), "sample"))
        events.append((schedule.reset_time(frame), "hold"))
        events.append((schedule.reset_time(frame) + schedule.reset_width, "release"))
    return events


def pixel_samples(blocks, schedule):
    """Samples at the pad after a 10% step, less the baseline sample of frame 0, followed
    exactly from event to event."""
    pixel = Pixel(blocks)
    events = sorted(slot_events(schedule) + [(schedule.step_time, "step")])
    target = 0.0
    now = schedule.start
    samples = []
    for instant, kind in events:
        if instant < now:
            raise ModelError("schedule events out of order")
        pixel.relax(instant - now, target)
        now = instant
        if kind == "step":
            target = blocks.step_vp
        elif kind == "sample":
            samples.append(pixel.act(kind))
        else:
            pixel.act(kind)
    samples = np.array(samples)
    return samples[1:] - samples[0]


def pixel_response(blocks, schedule, target, step_s=None):
    """Samples at the pad for any receptor target, target(t) in volts at VP.

    The target is followed in short steps, a fiftieth of the recovery time constant by
    default. Returns the sample times and the samples less the first."""
    pixel = Pixel(blocks, vp=target(schedule.start))
    step_s = step_s or blocks.recovery_s / 50.0
    now = schedule.start
    times, samples = [], []
    for instant, kind in sorted(slot_events(schedule)):
        while now < instant:
            step = min(step_s, instant - now)
            pixel.relax(step, target(now + step / 2.0))
            now += step
        if kind == "sample":
            times.append(instant)
            samples.append(pixel.act(kind))
        else:
            pixel.act(kind)
    samples = np.array(samples)
    return np.array(times), samples - samples[0]


def decay_ratio(samples):
    """Geometric mean of the ratios of successive samples, as the column bench takes it."""
    first, last = samples[0], samples[-1]
    if first == 0 or np.any(np.sign(samples) != np.sign(first)):
        raise ModelError("model samples change sign")
    return float((last / first) ** (1.0 / (len(samples) - 1)))


# offsets, charge injection, noise

def pedestal_offset(blocks, ratio):
    """Offset at the pad from the reset pedestal, which the rebound builds up by 1/(1 - ratio)."""
    return blocks.chain_gain * blocks.pedestal_v / (1.0 - ratio)


def injected_charge(blocks):
    """Charge that the opening reset switch leaves on VS, with VP free."""
    return blocks.pedestal_v * blocks.c_vs_free


def frame_weight_integral(frequency, period, ratio):
    """Integral from 0 to each frequency of |1 - z^-1|^2 / |1 - ratio z^-1|^2, z = exp(j 2 pi f T).

    Each reset kicks VP back by beta times the sample, so a sample is
    s(n) = ratio s(n-1) + alpha (VP(n) - VP(n-1)), and VP's noise reaches it through that
    weight. It ripples at 1/T, faster than log-spaced points follow, hence the closed form."""
    theta = 2.0 * math.pi * np.asarray(frequency) * period
    turns = np.floor(theta / (2.0 * math.pi) + 0.5)
    wrapped = np.arctan((1.0 + ratio) / (1.0 - ratio) * np.tan(theta / 2.0 - math.pi * turns)) + math.pi * turns
    return (theta / ratio - 2.0 * (1.0 - ratio) / (ratio * (1.0 + ratio)) * wrapped) / (2.0 * math.pi * period)


def noise_variance(blocks, frame_rate, ratio):
    """Estimated variance of one sample at the pad (no periodic noise analysis).

    The receptor's noise at the pad is weighted by the frame difference and the reset's
    feedback (frame_weight_integral), with the density held at the mean of the ends of each
    interval. kT/C frozen at a release reaches the sample as (1 - ratio) of itself, decaying
    by ratio a frame, so its variance is scaled by (1 - ratio)/(1 + ratio). The readout adds."""
    frequency = blocks.noise_frequency
    weight = np.diff(frame_weight_integral(frequency, 1.0 / frame_rate, ratio))
    density = blocks.receptor_noise
    receptor = float(np.sum((density[1:] + density[:-1]) / 2.0 * weight))
    reset = blocks.reset_variance * blocks.chain_gain ** 2 * (1.0 - ratio) / (1.0 + ratio)
    return {"receptor": receptor, "reset": reset, "readout": blocks.readout_variance}


def ktc_variance(capacitance, temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


# figures at one frame rate

def figures(blocks, frame_rate):
    blocks.check()
    coupling, c1, c2 = capacitances(blocks)
    a = alpha(coupling, c2)
    b = beta(coupling, c1)
    samples = pixel_samples(blocks, decay_schedule(frame_rate))
    ratio = decay_ratio(samples)
    noise = noise_variance(blocks, frame_rate, ratio)
    return {
        "c_ff": coupling * 1e15,
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
        "alpha": a,
        "beta": b,
        "alpha_beta_ideal": a * b,
        "at": blocks.step_vp / blocks.step_vfb,
        "log_response_mv": 1000.0 * blocks.step_vfb,
        "chain_gain": blocks.chain_gain,
        "recovery_ms": 1000.0 * blocks.recovery_s,
        "first_mv": 1000.0 * samples[0],
        "alpha_beta": ratio,
        "tau_ms": tau_ms(ratio, frame_rate),
        "pedestal_mv": 1000.0 * blocks.pedestal_v,
        "pedestal_offset_mv": 1000.0 * pedestal_offset(blocks, ratio),
        "follower_vsg_mv": 1000.0 * blocks.follower_vsg,
        "injected_charge_fc": 1e15 * injected_charge(blocks),
        "ktc_mv_rms": 1000.0 * math.sqrt(ktc_variance(blocks.c_vs_vp_short, blocks.temperature_c)),
        "noise_receptor_mv_rms": 1000.0 * math.sqrt(noise["receptor"]),
        "noise_reset_mv_rms": 1000.0 * math.sqrt(noise["reset"]),
        "noise_readout_mv_rms": 1000.0 * math.sqrt(noise["readout"]),
        "noise_mv_rms": 1000.0 * math.sqrt(sum(noise.values())),
    }
