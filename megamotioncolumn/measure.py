"""Sample, alpha-beta and settling extractors for the column benches.

The benches call this as a post script: `python3 -m megamotioncolumn.measure column`
reads column.dat from $SIGNOFF_DIR (or a path given after the bench name) and prints
figures as `name = value` lines.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file (a time column before every vector) into a dict."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


# edges and samples

def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, by linear interpolation."""
    above = signal > threshold
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for i in crossings:
        fraction = (signal[i] - threshold) / (signal[i] - signal[i + 1])
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(edges)


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"no waveform at {instant:.6g} s")
    return float(np.interp(instant, time, signal))


def samples(waves, logic_high):
    """One (time, pixel, value) per fall of VALID; the pixel is read from PIX just before."""
    threshold = logic_high / 2
    result = []
    for edge in falling_edges(waves["time"], waves["valid"], threshold):
        before = edge - 1e-6
        pixel = 0
        for bit in range(4):
            if value_at(waves["time"], waves[f"pix{bit}"], before) > threshold:
                pixel |= 1 << bit
        result.append((edge, pixel, value_at(waves["time"], waves["aout"], edge)))
    return result


def frames(sample_list):
    """Whole frames of 16 samples in scan order, as arrays indexed by pixel."""
    whole, current = [], []
    for instant, pixel, value in sample_list:
        if pixel == 0:
            current = []
        if current is None:
            continue
        if pixel != len(current):
            current = None
            continue
        current.append((instant, value))
        if len(current) == 16:
            whole.append(np.array(current))
            current = None
    if not whole:
        raise MeasureError("no whole frame of 16 samples in scan order")
    return whole


# figures

def step_samples(frame_list, pixel, step_time, reference=None):
    """Samples of the stepped pixel against the same-frame mean of the reference pixels,
    by default every other pixel.

    The last frame sampled before the step is the baseline, which removes the
    pixel's own offset. Returns the differences of the frames after the step."""
    others = [p for p in range(16) if p != pixel] if reference is None else list(reference)
    if not others or pixel in others:
        raise MeasureError(f"reference pixels {others} do not fit the stepped pixel {pixel}")
    relative = [(f[pixel, 0], f[pixel, 1] - f[others, 1].mean()) for f in frame_list]
    before = [value for instant, value in relative if instant < step_time]
    after = [value for instant, value in relative if instant > step_time]
    if not before:
        raise MeasureError("no sample of the stepped pixel before the step")
    if not after:
        raise MeasureError("no sample of the stepped pixel after the step")
    return np.array(after) - before[-1]


def alpha_beta(differences):
    """Decay per frame: geometric mean of the ratios of successive samples."""
    if len(differences) < 3:
        raise MeasureError(f"{len(differences)} samples after the step; alpha beta needs 3")
    first, last = differences[0], differences[-1]
    if first == 0 or np.any(np.sign(differences) != np.sign(first)):
        raise MeasureError("samples after the step change sign; no decay to measure")
    return float((last / first) ** (1.0 / (len(differences) - 1)))


def light_step(time, light):
    """Start and direction (+1 or -1) of the one step of the bench's relative light."""
    start, end = light[0], light[-1]
    if start <= 0 or abs(end - start) < 0.01 * start:
        raise MeasureError(f"the light goes from {start:.4g} to {end:.4g}; no step to read")
    tolerance = 1e-3 * start
    first = np.nonzero(np.abs(light - start) > tolerance)[0][0]
    last = np.nonzero(np.abs(light - end) > tolerance)[0][-1]
    direction = int(np.sign(end - start))
    if np.any(np.diff(light[first - 1:last + 2]) * direction < -tolerance):
        raise MeasureError("the light steps more than once")
    return float(time[first - 1]), direction


def tau_ms(ratio, frame_rate):
    if not 0 < ratio < 1:
        raise MeasureError(f"alpha beta of {ratio:.4g} gives no time constant")
    return 1000.0 / (frame_rate * math.log(1.0 / ratio))


def quiet_mv(frame_list, stepped):
    """Largest excursion of any unstepped pixel from its own median over the frames."""
    worst = 0.0
    for pixel in range(16):
        if pixel == stepped:
            continue
        values = np.array([f[pixel, 1] for f in frame_list])
        worst = max(worst, float(np.max(np.abs(values - np.median(values)))))
    return 1000.0 * worst


def settling_error(time, output, windows, delay):
    """Worst |output(start + delay) - output(end)| over the select windows (start, end)."""
    if not windows:
        raise MeasureError("no select window")
    worst = 0.0
    for start, end in windows:
        if end - start <= delay:
            raise MeasureError(f"select of {end - start:.3g} s is shorter than the {delay:.3g} s delay")
        error = abs(value_at(time, output, start + delay) - value_at(time, output, end))
        worst = max(worst, error)
    return worst


def select_windows(time, select, threshold, hold):
    """(rise, end) of each select pulse that lasts the hold, within 1%; the final
    value is taken 1 us before the select falls."""
    falls = falling_edges(time, select, threshold)
    windows = []
    for rise in rising_edges(time, select, threshold):
        later = falls[falls > rise]
        if len(later) and later[0] - rise >= hold * 0.99:
            windows.append((rise, later[0] - 1e-6))
    return windows


# benches

SAMPLE_NAMES = ["aout", "valid", "pix0", "pix1", "pix2", "pix3"]


def logic_level(waves):
    high = float(np.max(waves["valid"]))
    if high < 0.5:
        raise MeasureError("VALID never rises")
    return high


def column_figures(path, step_pixel=5, step_time=None, frame_rate=100.0):
    if step_time is None:
        raise MeasureError("the step time is not given")
    waves = read_wrdata(path, SAMPLE_NAMES)
    frame_list = frames(samples(waves, logic_level(waves)))
    differences = step_samples(frame_list, step_pixel, step_time)
    ratio = alpha_beta(differences)
    return {
        "first_mv": 1000.0 * differences[0],
        "alpha_beta": ratio,
        "tau_ms": tau_ms(ratio, frame_rate),
        "quiet_mv": quiet_mv(frame_list, step_pixel),
        "frames": len(frame_list),
    }


FALL_NAMES = SAMPLE_NAMES + ["light"]


def fall_figures(path, step_pixel=3, reference=(0, 1, 2), frame_rate=100.0):
    """First three samples of a pixel after a step of its light, read as the column deck
    reads them, and each ratio of successive samples on its own. The first sample must
    move the way the light did."""
    waves = read_wrdata(path, FALL_NAMES)
    step_time, direction = light_step(waves["time"], waves["light"])
    frame_list = frames(samples(waves, logic_level(waves)))
    differences = step_samples(frame_list, step_pixel, step_time, reference)
    if len(differences) < 3:
        raise MeasureError(f"{len(differences)} samples after the step; the ratios need 3")
    first, second, third = differences[:3]
    if np.sign(first) != direction:
        way = "rose" if direction > 0 else "fell"
        raise MeasureError(f"the light {way} but the first sample after it is {1000 * first:.3g} mV")
    ratio_2_1, ratio_3_2 = second / first, third / second
    for name, ratio in (("second/first", ratio_2_1), ("third/second", ratio_3_2)):
        if ratio <= 0:
            raise MeasureError(f"samples after the step change sign ({name} is {ratio:.4g})")
    product = math.sqrt(ratio_2_1 * ratio_3_2)
    return {
        "first_mv": 1000.0 * abs(first),
        "ratio_2_1": ratio_2_1,
        "ratio_3_2": ratio_3_2,
        "alpha_beta": product,
        "tau_ms": tau_ms(product, frame_rate),
        "tau_2_1_ms": tau_ms(ratio_2_1, frame_rate),
        "tau_3_2_ms": tau_ms(ratio_3_2, frame_rate),
        "frames": len(frame_list),
    }


SCAN_START = 60.025e-6
TICK = 78.125e-6
SPREAD_NAMES = ["aout", "vrst"] + [f"vs{pixel}" for pixel in range(16)]

# The remaining build-up is bounded with the largest alpha beta that the column may have.
BUILDUP_RATIO = 0.8


def three_sigma_mv(values):
    deviation = np.asarray(values) - np.mean(values)
    return 3000.0 * float(np.sqrt(np.mean(deviation ** 2)))


def spread_figures(path, start=SCAN_START, tick=TICK, release_delay=5e-6):
    """Spread of the 16 samples of the last whole frame about their mean, with its parts.

    Pixel s of frame f is read at the start of tick 8 s + 6 of the frame and its reset
    opens one and a half ticks later; a frame is 128 ticks from start. Each sample is split into
    the pedestal left on VS when its reset opened in the frame before, the change of VS
    over the frame, and the follower and buffer from VS to the pad."""
    waves = read_wrdata(path, SPREAD_NAMES)
    time = waves["time"]
    frame_count = max(0, int((time[-1] - start - 126 * tick) // (128 * tick)) + 1)
    if frame_count < 3:
        raise MeasureError(f"{frame_count} whole frames; the spread needs 3")

    def read_time(frame, pixel):
        return start + (frame * 128 + pixel * 8 + 6) * tick

    def release_time(frame, pixel):
        return start + (frame * 128 + pixel * 8 + 7.5) * tick + release_delay

    sample = np.array([[value_at(time, waves["aout"], read_time(frame, pixel)) for pixel in range(16)]
                       for frame in range(frame_count)])
    last = frame_count - 1
    node = np.array([value_at(time, waves[f"vs{pixel}"], read_time(last, pixel)) for pixel in range(16)])
    released = np.array([value_at(time, waves[f"vs{pixel}"], release_time(last - 1, pixel))
                         for pixel in range(16)])
    reference = np.array([value_at(time, waves["vrst"], release_time(last - 1, pixel)) for pixel in range(16)])

    change = sample[last] - sample[last - 1]
    step = np.abs(change - change.mean())
    return {
        "offset_3sigma_mv": three_sigma_mv(sample[last]),
        "frames": frame_count,
        "follower_3sigma_mv": three_sigma_mv(sample[last] - node),
        "pedestal_3sigma_mv": three_sigma_mv(released - reference),
        "frame_change_3sigma_mv": three_sigma_mv(node - released),
        "pedestal_mean_mv": 1000.0 * float(np.mean(released - reference)),
        "buildup_left_mv": 1000.0 * float(np.max(np.abs(change))) * BUILDUP_RATIO / (1 - BUILDUP_RATIO),
        "spread_left_mv": 1000.0 * float(np.max(step)) * BUILDUP_RATIO / (1 - BUILDUP_RATIO),
    }


# The sequencer's two wake frames carry no samples, so the first whole frame after enable
# is the third.
WAKE_FRAMES = 2


def wake_figures(path, power_down, enable, ratio=BUILDUP_RATIO, frame_count=1, pixels=None):
    """Largest change of any pixel's sample from its steady level before power-down over the
    first frame_count whole frames after enable, among pixels (default all 16).

    The steady level is bounded from the last two frames before power-down: the build-up
    after a held reset shrinks by at most ratio a frame, so each pixel's steady level lies
    between its last sample and that sample plus ratio/(1 - ratio) times its last change.
    The figure takes the farther of the two ends, which no reference in between can exceed.
    With more than one frame, each frame's worst is given as well."""
    pixels = list(range(16)) if pixels is None else sorted(set(int(p) for p in pixels))
    if not pixels or pixels[0] < 0 or pixels[-1] > 15:
        raise MeasureError(f"pixels {pixels} are not a set of the column's 16")
    if frame_count < 1:
        raise MeasureError(f"{frame_count} frames after enable to read")
    waves = read_wrdata(path, SAMPLE_NAMES)
    frame_list = frames(samples(waves, logic_level(waves)))
    before = [f for f in frame_list if f[-1, 0] < power_down]
    after = [f for f in frame_list if f[0, 0] > enable]
    if len(before) < 2:
        raise MeasureError(f"{len(before)} whole frames before power-down; the steady level needs 2")
    if not after:
        raise MeasureError("no whole frame after enable")
    if len(after) < frame_count:
        raise MeasureError(f"{len(after)} whole frames after enable; the figure needs {frame_count}")
    after = after[:frame_count]
    if frame_count > 1:
        spacing = np.diff([f[0, 0] for f in after])
        if np.any(np.abs(spacing - spacing[0]) > 0.01 * spacing[0]):
            raise MeasureError("the frames after enable are not consecutive; a frame is missing")
    last, previous = before[-1][pixels, 1], before[-2][pixels, 1]
    steady = last + (last - previous) * ratio / (1 - ratio)
    worst, worst_last = [], []
    for frame in after:
        woken = frame[pixels, 1]
        to_last = np.abs(woken - last)
        to_steady = np.abs(woken - steady)
        worst.append(1000.0 * float(np.max(np.maximum(to_last, to_steady))))
        worst_last.append(1000.0 * float(np.max(to_last)))
    figures = {"max_error_mv": max(worst),
               "last_frame_error_mv": max(worst_last),
               "buildup_left_mv": 1000.0 * float(np.max(np.abs(steady - last))),
               "wake_frame_ms": 1000.0 * float(after[0][0, 0] - enable)}
    if frame_count > 1:
        for index, value in enumerate(worst):
            figures[f"frame{WAKE_FRAMES + 1 + index}_error_mv"] = value
    return figures


def settle_figures(path, hold=2e-3, delay=200e-6):
    waves = read_wrdata(path, ["aout", "sela", "selb"])
    high = max(float(np.max(waves["sela"])), float(np.max(waves["selb"])))
    if high < 0.5:
        raise MeasureError("no select ever rises")
    windows = []
    for name in ("sela", "selb"):
        windows += select_windows(waves["time"], waves[name], high / 2, hold)
    if len(windows) < 2:
        raise MeasureError(f"{len(windows)} whole selects; both directions need 2")
    return {"error_mv": 1000.0 * settling_error(waves["time"], waves["aout"], windows, delay),
            "selects": len(windows)}


LIST_OPTIONS = ("pixels", "reference")


def main(argv):
    benches = ("column", "fall", "spread", "settle", "wake")
    if len(argv) < 2 or argv[1] not in benches:
        print("usage: python3 -m megamotioncolumn.measure column|fall|spread|settle|wake [FILE] [key=value ...]",
              file=sys.stderr)
        return 2
    bench = argv[1]
    rest = argv[2:]
    path = None
    options = {}
    for word in rest:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                if key in LIST_OPTIONS:
                    options[key] = [int(item) for item in value.split(",")]
                else:
                    options[key] = float(value)
            except ValueError:
                print(f"measure: {word} is not a number or a list of pixels", file=sys.stderr)
                return 2
        else:
            path = word
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        if bench == "column":
            figures = column_figures(path, step_pixel=int(options.get("pixel", 5)),
                                     step_time=options.get("step"), frame_rate=options.get("rate", 100.0))
        elif bench == "fall":
            pixel = int(options.get("pixel", 3))
            reference = options.get("reference", [p for p in range(4) if p != pixel])
            figures = fall_figures(path, step_pixel=pixel, reference=reference,
                                   frame_rate=options.get("rate", 100.0))
        elif bench == "spread":
            figures = spread_figures(path)
        elif bench == "wake":
            if "pd" not in options or "en" not in options:
                raise MeasureError("wake needs pd= and en=, the times of power-down and enable")
            figures = wake_figures(path, options["pd"], options["en"], frame_count=int(options.get("frames", 1)),
                                   pixels=options.get("pixels"))
        else:
            figures = settle_figures(path)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
