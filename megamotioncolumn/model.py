"""Behavioural model of one pixel of the column, from block figures of the transistors.

A photocurrent step moves the receptor output VP by its logarithmic response times the
transient gain At, and VP settles with the receptor's time constant. The low-pass stage, a
class-AB source follower into Clp, lets VPF follow VP with tau_lp, VPF settling at g VP for a follower
gain g. VS follows VPF through C, divided by C2 (alpha = C/(C+C2)), and every reset forces VS
back to VRST, which kicks VPF back through C, divided by C1 = Clp and wiring (beta = C/(C+C1)).
The receptor is not loaded by C and takes no kick.

    tau_rx dVP/dt  = target - VP
    tau_lp dVPF/dt = UT sinh(u),  u = (g VP - VPF)/UT          about g VP - VPF for small u
    dVS = alpha dVPF                    VS released
    VPF -= beta VS, VS = 0              at each reset, VS taken from VRST

tau_lp is scaled by the held load while the reset holds VS. The pull-up and the pull-down
each carry a current that grows exponentially with VPF's distance from g VP, so a rise and a
fall of VPF settle alike, faster than tau_lp when they are large. The 10% step and the kick both move VPF by about 2 UT. For small signals,
with r = exp(-T/tau_lp) for a frame period T, a sample obeys

    s(n) (1 - p z^-1) = alpha (1 - z^-1)(1 - r z^-1) VPF_free(n),    p = r + alpha beta (1 - r)

so a small step decays by p a frame, not by alpha beta, once the stage has settled. The model
follows the three nodes from event to event, which also carries what VPF recovers while the
reset holds VS and never reaches it.
"""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
TICKS_PER_SLOT = 8
SLOTS = 16
TICKS_PER_FRAME = TICKS_PER_SLOT * SLOTS
SAMPLE_TICK = 6  # the sample is taken at the fall of VALID, the end of tick 5
RESET_TICK = 7  # reset in the first half of tick 7
STEP = 0.1


class ModelError(ValueError):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


@dataclass
class Blocks:
    """Figures of the block simulations at one corner (SI units)."""
    c_vs_vpf_short: float  # at VS with VPF held: C + C2
    c_vpf_vs_short: float  # at VPF with VS held: C + C1
    c_vs_free: float  # at VS with VPF free: C2 + C C1/(C+C1)
    step_vfb: float  # move of VFB for a 10% photocurrent step
    step_vp: float  # move of VP for the same step
    step_vpf: float  # move of VPF for the same step, settled
    rise_s: float  # receptor time constant at VP after the step
    lowpass_s: float  # tau_lp, VPF following VP with VS released
    chain_gain: float  # VS to the pad: follower, column switch and buffer
    pedestal_v: float  # VS above VRST just after a release
    follower_vsg: float  # follower source above its gate
    noise_frequency: np.ndarray  # Hz
    vpf_noise: np.ndarray  # VPF noise referred to the pad, V^2/Hz, reset released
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
        missing = [name for name in fields if name not in record and name != "temperature_c"]
        if missing:
            raise ModelError(f"{path}: no block figure {', '.join(missing)}")
        unknown = [name for name in record if name not in fields]
        if unknown:
            raise ModelError(f"{path}: unknown block figure {', '.join(unknown)}")
        values = {}
        for name, value in record.items():
            if isinstance(value, list):
                if not all(number(item) for item in value):
                    raise ModelError(f"{path}: block figure {name} is not a list of numbers")
                values[name] = np.array(value, dtype=float)
            elif number(value):
                values[name] = float(value)
            else:
                raise ModelError(f"{path}: block figure {name} is not a number")
        return cls(**values).check()

    def check(self):
        for name, value in vars(self).items():
            if isinstance(value, np.ndarray):
                if value.ndim != 1 or value.size < 10 or not np.all(np.isfinite(value)):
                    raise ModelError(f"block figure {name} is missing or not finite")
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"block figure {name} is missing or not finite")
        positive = ["c_vs_vpf_short", "c_vpf_vs_short", "c_vs_free", "step_vfb", "step_vp", "step_vpf",
                    "rise_s", "lowpass_s", "chain_gain", "reset_variance", "readout_variance"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"block figure {name} = {getattr(self, name):.4g} must be positive")
        if self.c_vs_free >= self.c_vs_vpf_short:
            raise ModelError("VS with VPF free must load less than with VPF held")
        if self.step_vpf >= self.step_vp:
            raise ModelError(f"VPF moves by {self.step_vpf:.4g} V for {self.step_vp:.4g} V at VP; "
                             "a source follower's gain is below 1")
        if self.noise_frequency.shape != self.vpf_noise.shape:
            raise ModelError("noise frequencies and densities differ in length")
        if np.any(np.diff(self.noise_frequency) <= 0):
            raise ModelError("noise frequencies do not rise")
        return self


# capacitances

def capacitances(blocks):
    """C, C1 and C2 from the three node capacitances.

    With A = C + C1 and B = C + C2, VS with VPF free gives B - C^2/A, so C^2 = A (B - free)."""
    total_vpf = blocks.c_vpf_vs_short
    total_vs = blocks.c_vs_vpf_short
    square = total_vpf * (total_vs - blocks.c_vs_free)
    if square <= 0:
        raise ModelError("node capacitances give no coupling capacitor")
    coupling = math.sqrt(square)
    c1 = total_vpf - coupling
    c2 = total_vs - coupling
    if c1 < 0 or c2 < 0:
        raise ModelError(f"node capacitances give C1 = {c1:.3g}, C2 = {c2:.3g} F")
    return coupling, c1, c2


def alpha(coupling, c2):
    return coupling / (coupling + c2)


def beta(coupling, c1):
    return coupling / (coupling + c1)


def lowpass_gain(blocks):
    return blocks.step_vpf / blocks.step_vp


def lag(blocks, frame_rate):
    """r, the share of a kick of VPF left after one frame."""
    return math.exp(-1.0 / (frame_rate * blocks.lowpass_s))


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


def cascade(duration, target, first, second, tau_first, tau_second):
    """Two first-order stages after `duration` with a constant target: the first relaxes to
    the target with tau_first, the second to the first with tau_second.

    x(t) = T + (x0 - T) e^(-t/t2) + A (e^(-t/t1) - e^(-t/t2)) / (1 - t2/t1),  A = first - T,
    which tends to A (t/t2) e^(-t/t2) as t1 approaches t2."""
    drive = first - target
    fall_first = math.exp(-duration / tau_first)
    fall_second = math.exp(-duration / tau_second)
    apart = duration * (1.0 / tau_second - 1.0 / tau_first)
    if abs(apart) < 1e-3:
        # (e^y - 1)/y by its series, to avoid the cancellation near t1 = t2
        carried = duration / tau_second * fall_second * (1.0 + apart / 2.0 + apart * apart / 6.0)
    else:
        carried = (fall_first - fall_second) / (1.0 - tau_second / tau_first)
    return (target + drive * fall_first,
            target + (second - target) * fall_second + drive * carried)


class Pixel:
    """VP, VPF and VS of one pixel, from their levels before the first event.

    While the reset holds VS, C loads VPF too, so tau_lp grows in proportion to the load,
    and what VPF recovers then never reaches VS. Between events the two stages are followed
    in sub-steps over which u moves by at most STRIDE, each by the closed form of the
    cascade with the follower's time constant at the mean u of the sub-step,
    tau_lp u/sinh(u). Without large moves that is one step from event to event."""

    STRIDE = 0.05

    def __init__(self, blocks, vp=0.0):
        coupling, c1, c2 = capacitances(blocks)
        self.alpha = alpha(coupling, c2)
        self.beta = beta(coupling, c1)
        self.gain = lowpass_gain(blocks)
        released_load = c1 + coupling * c2 / (coupling + c2)
        held_load = c1 + coupling
        self.tau_receptor = blocks.rise_s
        self.tau_released = blocks.lowpass_s
        self.tau_held = blocks.lowpass_s * held_load / released_load
        self.chain_gain = blocks.chain_gain
        self.thermal = BOLTZMANN * (blocks.temperature_c + 273.15) / ELEMENTARY_CHARGE
        self.vp = vp
        self.vpf = self.gain * vp
        self.vs = 0.0  # from the released level
        self.held = False

    def follower_tau(self, u):
        tau = self.tau_held if self.held else self.tau_released
        return tau if abs(u) < 1e-9 else tau * u / math.sinh(max(-700.0, min(u, 700.0)))

    def relax(self, duration, target):
        before = self.vpf
        left = step = duration
        while left > 0:
            step = min(left, 2.0 * step)
            start = (self.gain * self.vp - self.vpf) / self.thermal
            while True:
                driven, vpf = cascade(step, self.gain * target, self.gain * self.vp, self.vpf,
                                      self.tau_receptor, self.follower_tau(start))
                end = (driven - vpf) / self.thermal
                if abs(end - start) <= self.STRIDE:
                    break
                step /= 2.0
            driven, self.vpf = cascade(step, self.gain * target, self.gain * self.vp, self.vpf,
                                       self.tau_receptor, self.follower_tau((start + end) / 2.0))
            self.vp = driven / self.gain
            left -= step
        if not self.held:
            self.vs += self.alpha * (self.vpf - before)

    def act(self, kind):
        """Apply a slot event; a sample returns the output at the pad."""
        if kind == "sample":
            return self.chain_gain * self.vs
        if kind == "hold":
            self.vpf -= self.beta * self.vs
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


def pixel_samples(blocks, schedule, light=1.0 + STEP):
    """Samples at the pad after the light is multiplied by `light` (a 10% step by default, 0.9
    for a 10% fall), less the baseline sample of frame 0, followed exactly from event to event.
    The receptor's move scales with the logarithm of the ratio."""
    if light <= 0:
        raise ModelError(f"light ratio {light:.4g} must be positive")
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
            target = blocks.step_vp * math.log(light) / math.log(1.0 + STEP)
        elif kind == "sample":
            samples.append(pixel.act(kind))
        else:
            pixel.act(kind)
    samples = np.array(samples)
    return samples[1:] - samples[0]


def pixel_response(blocks, schedule, target, step_s=None):
    """Samples at the pad for any receptor target, target(t) in volts at VP.

    The target is followed in short steps, a fiftieth of the receptor's time constant by
    default. Returns the sample times and the samples less the first."""
    pixel = Pixel(blocks, vp=target(schedule.start))
    step_s = step_s or blocks.rise_s / 50.0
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
    """Charge that the opening reset switch leaves on VS, with VPF free."""
    return blocks.pedestal_v * blocks.c_vs_free


def frame_weight_integral(frequency, period, ratio, lag=0.0):
    """Integral over f from 0 to each frequency of the weight by which VPF's noise reaches a sample,

        W(theta) = |1 - e^-j theta|^2 |1 - r e^-j theta|^2 / |1 - p e^-j theta|^2,  theta = 2 pi f T,

    with p the decay ratio and r = lag. With c = cos theta, a = 1 + p^2 and b = 2p,
    W = A c + B + R/(a - b c), where A = -2r/p, B = (a A + 2 (1 + r)^2)/b and
    R = 2 (1 + r^2) - a B. W ripples at 1/T, faster than log-spaced points follow, hence
    the closed form. The arctangent is carried on by whole turns past theta = pi."""
    if not 0 < ratio < 1 or not 0 <= lag < 1:
        raise ModelError(f"no frame weight for a decay ratio of {ratio:.4g} and a lag of {lag:.4g}")
    theta = 2.0 * math.pi * np.asarray(frequency, dtype=float) * period
    a = 1.0 + ratio * ratio
    b = 2.0 * ratio
    linear = -2.0 * lag / ratio
    constant = (a * linear + 2.0 * (1.0 + lag) ** 2) / b
    residue = 2.0 * (1.0 + lag * lag) - a * constant
    turns = np.floor(theta / (2.0 * math.pi) + 0.5)
    # Rounding can put theta/2 - pi turns a hair below -pi/2 next to an odd multiple of pi,
    # where tan flips sign; such points belong to the turn before.
    below = theta / 2.0 - math.pi * turns < -math.pi / 2.0
    turns = turns - below
    wrapped = np.arctan((1.0 + ratio) / (1.0 - ratio) * np.tan(theta / 2.0 - math.pi * turns)) + math.pi * turns
    integral = (linear * np.sin(theta) + constant * theta
                + residue * 2.0 / (1.0 - ratio * ratio) * wrapped)
    return integral / (2.0 * math.pi * period)


def noise_variance(blocks, frame_rate, ratio):
    """Estimated variance of one sample at the pad (no periodic noise analysis).

    The receptor part is VPF's noise at the pad with VS released, which holds the receptor's
    noise and the low-pass stage's own. It is weighted by frame_weight_integral with the lag
    of the low-pass stage, the density held at the mean of the ends of each interval. The
    kT/C frozen at a release reaches the sample as (1 - p) of itself, decaying by p a frame,
    so its variance is scaled by (1 - p)/(1 + p). This neglects what the lag r does to that
    small term. The readout adds."""
    frequency = blocks.noise_frequency
    weight = np.diff(frame_weight_integral(frequency, 1.0 / frame_rate, ratio, lag(blocks, frame_rate)))
    density = blocks.vpf_noise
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
    r = lag(blocks, frame_rate)
    samples = pixel_samples(blocks, decay_schedule(frame_rate))
    ratio = decay_ratio(samples)
    fall = pixel_samples(blocks, decay_schedule(frame_rate), light=1.0 - STEP)
    noise = noise_variance(blocks, frame_rate, ratio)
    return {
        "c_ff": coupling * 1e15,
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
        "alpha": a,
        "beta": b,
        "alpha_beta_ideal": a * b,
        "r": r,
        "p": r + a * b * (1.0 - r),
        "at": blocks.step_vp / blocks.step_vfb,
        "log_response_mv": 1000.0 * blocks.step_vfb,
        "lowpass_gain": lowpass_gain(blocks),
        "chain_gain": blocks.chain_gain,
        "rise_ms": 1000.0 * blocks.rise_s,
        "lowpass_ms": 1000.0 * blocks.lowpass_s,
        "first_mv": 1000.0 * samples[0],
        "alpha_beta": ratio,
        "tau_ms": tau_ms(ratio, frame_rate),
        "fall_first_mv": -1000.0 * fall[0],
        "fall_alpha_beta": decay_ratio(fall),
        "pedestal_mv": 1000.0 * blocks.pedestal_v,
        "pedestal_offset_mv": 1000.0 * pedestal_offset(blocks, ratio),
        "follower_vsg_mv": 1000.0 * blocks.follower_vsg,
        "injected_charge_fc": 1e15 * injected_charge(blocks),
        "ktc_mv_rms": 1000.0 * math.sqrt(ktc_variance(blocks.c_vs_vpf_short, blocks.temperature_c)),
        "noise_receptor_mv_rms": 1000.0 * math.sqrt(noise["receptor"]),
        "noise_reset_mv_rms": 1000.0 * math.sqrt(noise["reset"]),
        "noise_readout_mv_rms": 1000.0 * math.sqrt(noise["readout"]),
        "noise_mv_rms": 1000.0 * math.sqrt(sum(noise.values())),
    }
