"""The model's command bench: block simulations, the model, and one pixel's decay on transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from . import model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

# ngspice limits by count: Newton iterations through the options, wall time as a guard only
RUN_LIMIT_S = 1800


class BenchError(RuntimeError):
    pass


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def net_names(netlist):
    """Pixel nets of core4 instance xcore, as the schematic or the extracted core names them."""
    text = netlist.read_text()
    extracted = re.search(r"\bxpix0_vp\b", text) is not None
    if not extracted and re.search(r"^\s*xpix0\s", text, re.IGNORECASE | re.MULTILINE) is None:
        raise BenchError(f"{netlist} holds neither core4's schematic nor its extracted layout")
    names = {}
    for pixel in range(4):
        if extracted:
            base = f"xcore.xpix{pixel}_"
            names[f"vp{pixel}"] = base + "vp"
            names[f"vpf{pixel}"] = base + "vpf"
            names[f"vs{pixel}"] = base + "vs"
            names[f"vfb{pixel}"] = base + "xrec_vfb"
            names[f"va{pixel}"] = base + "xrec_va"
        else:
            base = f"xcore.xpix{pixel}."
            names[f"vp{pixel}"] = base + "vp"
            names[f"vpf{pixel}"] = base + "vpf"
            names[f"vs{pixel}"] = base + "vs"
            names[f"vfb{pixel}"] = base + "xrec.vfb"
            names[f"va{pixel}"] = base + "xrec.va"
    return names


def start_fields():
    """The forced start joins VP to VFB for the operating point; without it the decks start
    from the operating point, where VP sits above VFB by the element's forward bias."""
    forced = os.environ.get("SIGNOFF_FORCED_START", "1") not in ("0", "0.0")
    return {"join": "1n" if forced else "0", "start_tolerance": "10m" if forced else "1"}


def write_deck(template, folder, header, netlist, values, name=None):
    """The template with its @...@ fields filled, as FOLDER/NAME (the template's name by default)."""
    lines = (BENCHES / template).read_text().splitlines()
    body = "\n".join(lines[1:])
    for key, value in values.items():
        body = body.replace(f"@{key}@", str(value))
    left = re.findall(r"@[a-z0-9_]+@", body)
    if left:
        raise BenchError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    deck = folder / (name or template)
    deck.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def run_deck(deck, folder):
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.exists():
        raise BenchError(f"missing {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / (deck.stem + ".log")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran out of time")
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck.name} failed (exit {result.returncode}); see {log}")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|checkvalid", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]}; see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text


# schedules of the control lines

EDGE = 50e-9


LOGIC_EDGE = 0.2e-9


def pwl(high_windows, level, stop, start_high=False, edge=EDGE):
    """PWL pairs for a line that is high in the given (start, end) windows."""
    points = [(0.0, level if start_high else 0.0)]
    for begin, end in high_windows:
        if begin > 0:
            points += [(begin, 0.0), (begin + edge, level)]
        if end >= stop:
            break
        points += [(end, level), (end + edge, 0.0)]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def complement(high_windows, level, stop, start_high=False):
    text = pwl(high_windows, level, stop, start_high).split()
    return " ".join(word if index % 2 == 0 else f"{level - float(word):.6g}" for index, word in enumerate(text))


def control_lines(resets0, resets2, selects0, selects2, level, logic_level, stop):
    """Select lines at VDDA with their complements; reset lines at the logic level, for the
    level shifters in the decks."""
    lines = {}
    for name, windows in (("sel0", selects0), ("sel2", selects2)):
        high_at_zero = bool(windows) and windows[0][0] <= 0
        lines[name] = pwl(windows, level, stop, high_at_zero)
        lines[name.replace("sel", "selb")] = complement(windows, level, stop, high_at_zero)
    for name, windows in (("rst0", resets0), ("rst2", resets2)):
        high_at_zero = bool(windows) and windows[0][0] <= 0
        lines[name] = pwl(windows, logic_level, stop, high_at_zero, LOGIC_EDGE)
    return lines


# step and kick

# The kick waits 25 ms for VPF to settle after the step, over six of the slowest tau_lp.
STEP_RELEASE = 0.5e-3
STEP_TIME = 3e-3
KICK_TIME = 28e-3
STEP_STOP = 48e-3
STEP_NAMES = ["vp0", "vpf0", "vs0", "vfb0", "vp2", "vpf2", "vs2", "vfb2", "aout", "vrst"]


def crossing_time(time, signal, level, after):
    """First time after `after` at which signal reaches level (either direction)."""
    mask = time > after
    t, s = time[mask], signal[mask]
    sign = np.sign(s - level)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if not len(changes):
        raise BenchError(f"signal never reaches {level:.4g} after {after:.4g} s")
    i = changes[0]
    return float(t[i] + (level - s[i]) / (s[i + 1] - s[i]) * (t[i + 1] - t[i]))


def step_figures(waves, reset_width):
    time = waves["time"]
    at = lambda name, instant: measure.value_at(time, waves[name], instant)
    relative = {name: waves[f"{name}0"] - waves[f"{name}2"] for name in ("vp", "vpf", "vs", "vfb")}
    rel = lambda name, instant: measure.value_at(time, relative[name], instant)

    before, after = STEP_TIME - 10e-6, KICK_TIME - 10e-6
    step = {name: rel(name, after) - rel(name, before) for name in relative}
    step_aout = at("aout", after) - at("aout", before)
    if step["vp"] <= 0.005 or step["vpf"] <= 0 or step["vfb"] <= 0 or step["vs"] <= 0:
        moves = ", ".join(f"{name.upper()} {value:.4g}" for name, value in step.items())
        raise BenchError(f"no step response: {moves} V")
    risen = rel("vp", before) + (1 - math.exp(-1)) * step["vp"]
    rise = crossing_time(time, relative["vp"], risen, STEP_TIME) - STEP_TIME

    # the kick: VS forced back to VRST, VPF follows through C, then recovers with VS released
    settled = rel("vpf", KICK_TIME - 1e-6)
    release = KICK_TIME + reset_width + 2e-6  # after the level shifter has flipped
    kick_vs = rel("vs", release) - rel("vs", KICK_TIME - 1e-6)
    kicked = rel("vpf", release) - settled
    if kick_vs >= 0 or kicked >= 0:
        raise BenchError(f"no reset kick: VS {kick_vs:.4g}, VPF {kicked:.4g} V")
    recovery = crossing_time(time, relative["vpf"], settled + kicked * math.exp(-1), release) - release
    pedestal = at("vs2", release + 5e-6) - at("vrst", release + 5e-6)
    return {
        "step_vp": step["vp"],
        "step_vpf": step["vpf"],
        "step_vfb": step["vfb"],
        "rise_s": rise,
        "kick_recovery_s": recovery,
        "chain_gain": step_aout / step["vs"],
        "pedestal_v": pedestal,
        "kick_ratio": kicked / kick_vs,
        "step_alpha": step["vs"] / step["vpf"],
    }


def lowpass_figures(folder):
    """Gain and time constant of VPF over VP, from its -3 dB point against the gain at the
    lowest frequency."""
    data = np.loadtxt(folder / "lowpass.dat", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError("lowpass.dat: expected four columns of numbers")
    frequency = data[:, 0]
    response = np.abs(data[:, 1] + 1j * data[:, 3])
    gain = response[0]
    below = np.nonzero(response < gain / math.sqrt(2.0))[0]
    if not 0 < gain < 1 or not len(below) or below[0] == 0:
        raise BenchError(f"VPF over VP has no low-pass corner (gain {gain:.4g} at {frequency[0]:g} Hz)")
    upper = below[0]
    lower = upper - 1
    share = (response[lower] - gain / math.sqrt(2.0)) / (response[lower] - response[upper])
    corner = math.exp(math.log(frequency[lower]) + share * math.log(frequency[upper] / frequency[lower]))
    return gain, 1.0 / (2.0 * math.pi * corner)


# five frames on transistors

def decay_windows(schedule, slot):
    """Pixel 0 is selected while every reset is held before frame 0, so that a follower
    drives the column in the operating point."""
    tick = schedule.tick
    selects, resets = [(0.0, schedule.start)], [(0.0, schedule.start)]
    for frame in range(schedule.frames + 1):
        begin = schedule.start + frame * schedule.period + model.TICKS_PER_SLOT * slot * tick
        selects.append((begin + tick, begin + model.TICKS_PER_SLOT * tick))
        reset = begin + model.RESET_TICK * tick
        resets.append((reset, reset + tick / 2))
    return selects, resets


def decay_differences(waves, schedule):
    """Pixel 0 against its twin, which is reset at the same instants and never selected,
    so that the pedestal and the drift of the bias leave the difference."""
    time = waves["time"]
    values = []
    for frame in range(schedule.frames + 1):
        instant = schedule.sample_time(frame)
        values.append(measure.value_at(time, waves["vs0"], instant) - measure.value_at(time, waves["vs2"], instant))
    values = np.array(values)
    return values[1:] - values[0]


# the bench

def noise_arrays(folder):
    gain = np.loadtxt(folder / "vpf_to_pad.dat", ndmin=2)
    density = np.loadtxt(folder / "vpf_noise.dat", ndmin=2)
    if gain.shape != density.shape or gain.shape[0] < 10 or not np.allclose(gain[:, 0], density[:, 0], rtol=1e-6):
        raise BenchError("noise spectrum and gain to the pad do not share their frequencies")
    return density[:, 0], (density[:, 1] * gain[:, 1]) ** 2


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")


def run(frame_rate, decay=True):
    folder, header, netlist = environment()
    nets = net_names(netlist)
    nets.update(start_fields())
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "0"))
    if vdd <= 0 or vddd <= 0:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_VDDD unset")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    tick = 1.0 / (frame_rate * model.TICKS_PER_FRAME)

    # node capacitances and noise
    deck = write_deck("model_nodes.sp", folder, header, netlist, dict(nets, probe_f="100k"))
    nodes, _ = run_deck(deck, folder)
    need(nodes, ["vp_level", "vpf_level", "c_vs_vpf_short", "c_vs_free", "c_vpf_vs_short", "follower_vsg",
                 "vs_reset_var", "readout_var"], deck.name)
    frequency, vpf_noise = noise_arrays(folder)
    lowpass_gain_ac, lowpass_s = lowpass_figures(folder)

    # step, kick and recovery
    lines = control_lines([(0.0, STEP_RELEASE), (KICK_TIME, KICK_TIME + tick / 2)],
                          [(0.0, STEP_RELEASE), (KICK_TIME, KICK_TIME + tick / 2)],
                          [(0.0, STEP_STOP)], [], vdd, vddd, STEP_STOP)
    deck = write_deck("model_pixel.sp", folder, header, netlist,
                      dict(nets, tstep=STEP_TIME, tstop=STEP_STOP, waves="step.dat", **lines), "model_step.sp")
    run_deck(deck, folder)
    step = step_figures(measure.read_wrdata(folder / "step.dat", STEP_NAMES), tick / 2)

    blocks = model.Blocks(
        c_vs_vpf_short=nodes["c_vs_vpf_short"], c_vpf_vs_short=nodes["c_vpf_vs_short"],
        c_vs_free=nodes["c_vs_free"], step_vfb=step["step_vfb"], step_vp=step["step_vp"],
        step_vpf=step["step_vpf"], rise_s=step["rise_s"], lowpass_s=lowpass_s, chain_gain=step["chain_gain"],
        pedestal_v=step["pedestal_v"], follower_vsg=nodes["follower_vsg"], noise_frequency=frequency,
        vpf_noise=vpf_noise, reset_variance=nodes["vs_reset_var"], readout_variance=nodes["readout_var"],
        temperature_c=temperature)
    blocks.to_json(folder / "blocks.json")
    results = model.figures(blocks, frame_rate)
    results["lowpass_gain_ac"] = lowpass_gain_ac
    results["kick_recovery_ms"] = 1000.0 * step["kick_recovery_s"]
    results["kick_ratio"] = step["kick_ratio"]
    results["step_alpha"] = step["step_alpha"]

    if decay:
        schedule = model.decay_schedule(frame_rate)
        selects, resets = decay_windows(schedule, 0)
        stop = schedule.sample_time(schedule.frames) + 2 * tick
        lines = control_lines(resets, resets, selects, [], vdd, vddd, stop)
        deck = write_deck("model_pixel.sp", folder, header, netlist,
                          dict(nets, tstep=schedule.step_time, tstop=stop, waves="decay.dat", **lines),
                          "model_decay.sp")
        run_deck(deck, folder)
        differences = decay_differences(measure.read_wrdata(folder / "decay.dat", STEP_NAMES), schedule)
        transistors = measure.alpha_beta(differences)
        results["transistor_first_mv"] = 1000.0 * differences[0] * step["chain_gain"]
        results["transistor_alpha_beta"] = transistors
        results["alpha_beta_error"] = abs(results["alpha_beta"] - transistors)
    return results


BLOCK_FIGURES = ["c_ff", "c1_ff", "c2_ff", "at", "log_response_mv", "rise_ms", "lowpass_gain", "lowpass_gain_ac",
                 "lowpass_ms", "kick_recovery_ms", "kick_ratio", "step_alpha", "chain_gain", "pedestal_mv",
                 "follower_vsg_mv"]
TRANSISTOR_FIGURES = ["transistor_first_mv", "transistor_alpha_beta", "alpha_beta_error"]


def main(argv):
    frame_rate = float(os.environ.get("SIGNOFF_FRAME", "100"))
    decay = os.environ.get("SIGNOFF_DECAY", "1") not in ("0", "0.0")
    try:
        results = run(frame_rate, decay)
    except (BenchError, model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    groups = [
        ("block figures, transistor simulations at this corner", BLOCK_FIGURES),
        (f"model figures at {frame_rate:g} Hz frames; the noise is an estimate from .noise and kT/C",
         [name for name in results if name not in BLOCK_FIGURES and name not in TRANSISTOR_FIGURES]),
        (f"transistors: one pixel of core4, five frames at {frame_rate:g} Hz, against the model",
         TRANSISTOR_FIGURES),
    ]
    for title, names in groups:
        present = [name for name in names if name in results]
        if present:
            print(f"# {title}")
        for name in present:
            print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
