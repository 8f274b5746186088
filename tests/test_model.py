import json
import math

import numpy as np
import pytest

from megamotioncolumn import model, sweep_rate

FEMTO = 1e-15


def blocks(c=100.0, c1=50.0, c2=10.0, rise=1e-3, lowpass=1e-3, step_vp=0.06, step_vpf=0.048, chain_gain=1.0,
           pedestal=0.0):
    frequency = np.logspace(-1, 6, 141)
    return model.Blocks(
        c_vs_vpf_short=(c + c2) * FEMTO,
        c_vpf_vs_short=(c + c1) * FEMTO,
        c_vs_free=(c2 + c * c1 / (c + c1)) * FEMTO,
        step_vfb=0.003,
        step_vp=step_vp,
        step_vpf=step_vpf,
        rise_s=rise,
        lowpass_s=lowpass,
        chain_gain=chain_gain,
        pedestal_v=pedestal,
        follower_vsg=0.6,
        noise_frequency=frequency,
        vpf_noise=np.full_like(frequency, 1e-12),
        reset_variance=1e-8,
        readout_variance=1e-8,
    )


# Keeps the follower linear. Its law leaves a residue that grows with the step, 1.5e-6 of the
# 1 Hz decay ratio for a 1 uV step with the reset held 3.9 ms under the earlier exponential law.
SMALL = dict(step_vp=1e-7, step_vpf=0.8e-7)
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19  # UT at 27 C


def lowpass_for(lag, frame_rate):
    """tau_lp that leaves `lag` of a kick after one frame."""
    return 1.0 / (frame_rate * math.log(1.0 / lag))


def held_loss(pixel, frame_rate):
    """Share of a kick that VPF keeps while the reset holds VS; what it recovers then never reaches VS."""
    c, c1, c2 = model.capacitances(pixel)
    held = pixel.lowpass_s * (c1 + c) / (c1 + c * c2 / (c + c2))
    width = 1.0 / (frame_rate * model.TICKS_PER_FRAME) / 2.0
    return math.exp(-width / held)


# two stages in cascade

def test_cascade_known_answers():
    # t1 = 2, t2 = 1, t = 1: 2 (e^-0.5 - e^-1)
    vp, vpf = model.cascade(1.0, 0.0, 1.0, 0.0, 2.0, 1.0)
    assert vp == pytest.approx(math.exp(-0.5), rel=1e-12)
    assert vpf == pytest.approx(0.477302, abs=1e-6)
    # swapped: t1 = 1, t2 = 2 gives e^-0.5 - e^-1
    _, vpf = model.cascade(1.0, 0.0, 1.0, 0.0, 1.0, 2.0)
    assert vpf == pytest.approx(0.238651, abs=1e-6)
    # equal: (t/t2) e^(-t/t2)
    _, vpf = model.cascade(1.0, 0.0, 1.0, 0.0, 1.0, 1.0)
    assert vpf == pytest.approx(math.exp(-1.0), rel=1e-12)


def test_cascade_is_continuous_through_equal_time_constants():
    equal = model.cascade(2e-3, 0.05, 0.01, -0.02, 1e-3, 1e-3)
    for apart in (1e-9, 1e-6, 1e-4, 1e-2):
        near = model.cascade(2e-3, 0.05, 0.01, -0.02, 1e-3 * (1 + apart), 1e-3)
        assert near[1] == pytest.approx(equal[1], abs=2e-2 * apart + 1e-12)


def test_cascade_matches_integration():
    tau_first, tau_second, target = 0.3e-3, 2e-3, 0.06
    vp, vpf = 0.01, -0.03
    step = 1e-7
    for _ in range(int(5e-3 / step)):
        # midpoint rule
        half_vp = vp + (target - vp) * step / (2 * tau_first)
        half_vpf = vpf + (vp - vpf) * step / (2 * tau_second)
        vp += (target - half_vp) * step / tau_first
        vpf += (half_vp - half_vpf) * step / tau_second
    exact = model.cascade(5e-3, target, 0.01, -0.03, tau_first, tau_second)
    assert exact[0] == pytest.approx(vp, abs=1e-9)
    assert exact[1] == pytest.approx(vpf, abs=1e-9)


@pytest.mark.parametrize("start, after_one_tau", [(2.0, 0.575744), (-2.0, -0.575744), (0.001, 3.67879e-4)])
def test_follower_settles_by_its_class_ab_law(start, after_one_tau):
    # with VP settled, tanh(u/2) = tanh(u0/2) e^(-t/tau_lp): a rise and a fall settle alike,
    # both faster than tau_lp when large, u in UT
    pixel = model.Pixel(blocks(rise=1e-9, lowpass=1e-3))
    pixel.vpf = -start * THERMAL
    pixel.relax(1e-3, 0.0)
    assert pixel.vpf / -THERMAL == pytest.approx(after_one_tau, rel=1e-4)


def test_a_fall_mirrors_a_rise():
    # the pull-up and the pull-down are alike, so the light divided by 1.1 gives the samples of
    # the light multiplied by 1.1 with their sign changed, at 2 UT where the law is far from linear
    pixel = blocks(rise=0.3e-3, lowpass=3e-3, step_vp=0.06, step_vpf=0.048)
    schedule = model.decay_schedule(100.0)
    rise = model.pixel_samples(pixel, schedule, light=1.1)
    fall = model.pixel_samples(pixel, schedule, light=1 / 1.1)
    assert rise[0] > 0.03
    assert fall == pytest.approx(-rise, rel=1e-9)


def test_a_ten_percent_fall_moves_the_receptor_by_its_logarithm():
    pixel = blocks(rise=1e-6, lowpass=1e-6, c=100.0, c1=50.0, c2=1e-3, **SMALL)
    schedule = model.decay_schedule(100.0)
    rise = model.pixel_samples(pixel, schedule)
    fall = model.pixel_samples(pixel, schedule, light=0.9)
    assert fall[0] / rise[0] == pytest.approx(math.log(0.9) / math.log(1.1), rel=1e-4)


def test_reset_kicks_vpf_and_leaves_vp():
    pixel = model.Pixel(blocks(c=100.0, c1=50.0, c2=10.0))
    pixel.vp, pixel.vpf, pixel.vs = 0.05, 0.04, 0.02
    pixel.act("hold")
    assert pixel.vp == 0.05
    assert pixel.vpf == pytest.approx(0.04 - 0.02 * 100 / 150, rel=1e-12)
    assert pixel.vs == 0.0


# known answer

def test_equal_capacitors_give_a_quarter():
    pixel = blocks(c=100.0, c1=100.0, c2=100.0)
    c, c1, c2 = model.capacitances(pixel)
    assert c == pytest.approx(100 * FEMTO, rel=1e-9)
    assert model.alpha(c, c2) * model.beta(c, c1) == pytest.approx(0.25, abs=1e-12)


def test_decay_with_fast_stages_is_alpha_beta_less_the_held_part():
    frame_rate = 1.0
    pixel = blocks(c=100.0, c1=100.0, c2=100.0, rise=0.2e-3, lowpass=1e-3, **SMALL)
    samples = model.pixel_samples(pixel, model.decay_schedule(frame_rate))
    expected = 0.25 * held_loss(pixel, frame_rate)
    assert model.decay_ratio(samples) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("lag", [0.1, 0.4, 0.6])
def test_decay_with_the_lowpass_lag_is_p(lag):
    # alpha beta = 0.25, so p = r + 0.25 (1 - r) = 0.325, 0.55 and 0.7, and the held half tick
    # takes 0.15 to 0.7% off the kick's part
    frame_rate = 100.0
    pixel = blocks(c=100.0, c1=100.0, c2=100.0, rise=1e-6, lowpass=lowpass_for(lag, frame_rate), **SMALL)
    samples = model.pixel_samples(pixel, model.decay_schedule(frame_rate, frames=7))
    ratios = samples[2:] / samples[1:-1]
    assert model.lag(pixel, frame_rate) == pytest.approx(lag, rel=1e-12)
    expected = lag + 0.25 * held_loss(pixel, frame_rate) * (1 - lag)
    assert ratios == pytest.approx(np.full_like(ratios, expected), rel=1e-4)


def test_alpha_and_beta_are_not_swapped():
    figures = model.figures(blocks(c=100.0, c1=50.0, c2=10.0), 100.0)
    assert figures["alpha"] == pytest.approx(100 / 110, rel=1e-9)
    assert figures["beta"] == pytest.approx(100 / 150, rel=1e-9)
    assert figures["c1_ff"] == pytest.approx(50.0, rel=1e-9)
    assert figures["c2_ff"] == pytest.approx(10.0, rel=1e-9)


def test_first_sample_is_alpha_times_gain_times_the_move_of_vpf():
    pixel = blocks(c=100.0, c1=50.0, c2=10.0, rise=0.05e-3, lowpass=0.1e-3, chain_gain=0.9, step_vp=0.05,
                   step_vpf=0.04)
    figures = model.figures(pixel, 100.0)
    assert figures["lowpass_gain"] == pytest.approx(0.8, rel=1e-12)
    assert figures["first_mv"] == pytest.approx(1000 * 0.9 * (100 / 110) * 0.04, rel=1e-6)


def test_slow_lowpass_raises_the_decay_ratio():
    fast = model.figures(blocks(lowpass=0.1e-3), 300.0)
    slow = model.figures(blocks(lowpass=2e-3), 300.0)
    assert fast["r"] < 1e-10
    assert slow["r"] == pytest.approx(math.exp(-1 / 0.6), rel=1e-9)
    assert slow["alpha_beta"] > fast["alpha_beta"] + 0.05


def test_response_to_a_target_follows_the_samples_of_a_step():
    pixel = blocks(rise=0.3e-3, lowpass=2e-3)
    schedule = model.decay_schedule(100.0)
    stepped = model.pixel_samples(pixel, schedule)
    _, followed = model.pixel_response(pixel, schedule,
                                       lambda time: pixel.step_vp if time > schedule.step_time else 0.0,
                                       step_s=1e-6)
    assert followed[1:] == pytest.approx(stepped, rel=1e-3)


def test_time_constant_from_ratio():
    assert model.tau_ms(math.exp(-1), 100.0) == pytest.approx(10.0, rel=1e-12)
    assert model.tau_ms(math.exp(-0.5), 100.0) == pytest.approx(20.0, rel=1e-12)


def test_pedestal_builds_up_by_the_rebound():
    pixel = blocks(pedestal=-0.01, chain_gain=1.0)
    assert model.pedestal_offset(pixel, 0.7) == pytest.approx(-0.01 / 0.3, rel=1e-12)


# noise weight

def weight(theta, ratio, lag):
    z = np.exp(-1j * theta)
    return np.abs(1 - z) ** 2 * np.abs(1 - lag * z) ** 2 / np.abs(1 - ratio * z) ** 2


def test_noise_weight_without_lag_is_the_plain_frame_difference():
    ratio, period = 0.7, 0.01
    frequency = np.linspace(0.0, 730.0, 2001)
    theta = 2 * math.pi * frequency * period
    turns = np.floor(theta / (2 * math.pi) + 0.5)
    wrapped = np.arctan((1 + ratio) / (1 - ratio) * np.tan(theta / 2 - math.pi * turns)) + math.pi * turns
    plain = (theta / ratio - 2 * (1 - ratio) / (ratio * (1 + ratio)) * wrapped) / (2 * math.pi * period)
    assert model.frame_weight_integral(frequency, period, ratio) == pytest.approx(plain, rel=1e-9, abs=1e-9)


def test_noise_weight_integral_matches_quadrature():
    ratio, lag, period = 0.6, 0.3, 0.01
    frequency = np.linspace(0.0, 270.0, 270001)
    values = weight(2 * math.pi * frequency * period, ratio, lag)
    numeric = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(frequency))])
    closed = model.frame_weight_integral(frequency, period, ratio, lag)
    for index in (0, 3000, 5000, 15000, 27000, 99999, 270000):
        assert closed[index] == pytest.approx(numeric[index], rel=1e-6, abs=1e-9)


def test_white_noise_at_vpf_reaches_a_sample_by_the_sum_of_the_squared_response():
    # H = (1 - z^-1)(1 - 0.3 z^-1)/(1 - 0.6 z^-1) answers 1, -0.7, then -0.12 times 0.6^k,
    # so a unit white input leaves 1 + 0.49 + 0.0144/0.64 = 1.5125
    ratio, lag, period = 0.6, 0.3, 0.01
    generator = np.random.default_rng(1)
    white = generator.standard_normal(400000)
    sample = np.zeros_like(white)
    for n in range(2, len(white)):
        sample[n] = ratio * sample[n - 1] + white[n] - (1 + lag) * white[n - 1] + lag * white[n - 2]
    assert np.var(sample[100:]) == pytest.approx(1.5125, rel=0.02)
    edges = np.array([0.0, 1.0 / (2 * period)])
    mean_weight = np.diff(model.frame_weight_integral(edges, period, ratio, lag))[0] * 2 * period
    assert mean_weight == pytest.approx(1.5125, rel=1e-9)
    without_lag = np.diff(model.frame_weight_integral(edges, period, 0.7))[0] * 2 * period
    assert without_lag == pytest.approx(2 / 1.7, rel=1e-9)


def test_noise_variance_carries_the_lag_of_the_lowpass_stage():
    frame_rate = 100.0
    pixel = blocks(lowpass=lowpass_for(0.3, frame_rate), chain_gain=0.5)
    pixel.vpf_noise = np.where(pixel.noise_frequency > 1e3, 1e-12, 0.0)
    noise = model.noise_variance(pixel, frame_rate, 0.6)
    assert noise["receptor"] == pytest.approx(1.5125 * 1e-12 * (1e6 - 1e3), rel=0.02)
    assert noise["reset"] == pytest.approx(1e-8 * 0.25 * 0.4 / 1.6, rel=1e-12)
    assert noise["readout"] == 1e-8


def test_noise_weight_removes_what_the_frame_difference_cancels():
    pixel = blocks(lowpass=1e-4)
    pixel.vpf_noise = np.where(pixel.noise_frequency < 1.0, 1e-6, 0.0)
    quiet = model.noise_variance(pixel, 100.0, 0.7)["receptor"]
    # near zero the weight is (2 pi f T)^2 / (1 - ab)^2, 1.5% of the band below 1 Hz
    assert quiet < 0.02 * 1e-6 * 0.9


@pytest.mark.parametrize("ratio, lag", [(0.0, 0.0), (1.0, 0.0), (0.7, -0.1), (0.7, 1.0)])
def test_noise_weight_refuses_a_ratio_out_of_range(ratio, lag):
    with pytest.raises(model.ModelError):
        model.frame_weight_integral([1.0, 10.0], 0.01, ratio, lag)


# missing or garbled block figures

def write(tmp_path, record):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(record))
    return path


def record():
    pixel = blocks()
    return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
            for name, value in vars(pixel).items()}


def test_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    blocks().to_json(path)
    read = model.Blocks.from_json(path)
    assert read.c_vs_free == pytest.approx(blocks().c_vs_free)
    assert read.lowpass_s == pytest.approx(1e-3)
    assert read.vpf_noise == pytest.approx(blocks().vpf_noise)


def test_missing_block_figure_fails(tmp_path):
    broken = record()
    del broken["lowpass_s"]
    with pytest.raises(model.ModelError, match="lowpass_s"):
        model.Blocks.from_json(write(tmp_path, broken))


def test_record_without_the_lowpass_stage_fails(tmp_path):
    old = record()
    old["recovery_s"] = old.pop("lowpass_s")
    with pytest.raises(model.ModelError, match="lowpass_s"):
        model.Blocks.from_json(write(tmp_path, old))
    old = record()
    old["recovery_s"] = 1e-3
    with pytest.raises(model.ModelError, match="unknown block figure recovery_s"):
        model.Blocks.from_json(write(tmp_path, old))


@pytest.mark.parametrize("name, value", [("c_vs_free", "52 fF"), ("step_vpf", None), ("rise_s", True),
                                         ("vpf_noise", ["1e-12"] * 141), ("noise_frequency", [[1.0]] * 141)])
def test_garbled_block_figure_fails(tmp_path, name, value):
    broken = record()
    broken[name] = value
    with pytest.raises(model.ModelError, match=name):
        model.Blocks.from_json(write(tmp_path, broken))


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{c_vs_free: ")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.Blocks.from_json(path)


def test_non_finite_or_negative_figure_fails():
    pixel = blocks()
    pixel.chain_gain = float("nan")
    with pytest.raises(model.ModelError, match="chain_gain"):
        pixel.check()
    pixel = blocks()
    pixel.lowpass_s = -1e-3
    with pytest.raises(model.ModelError, match="lowpass_s"):
        pixel.check()


def test_inconsistent_node_capacitances_fail():
    pixel = blocks()
    pixel.c_vs_free = pixel.c_vs_vpf_short * 1.1
    with pytest.raises(model.ModelError):
        pixel.check()


def test_vpf_moving_more_than_vp_fails():
    pixel = blocks(step_vp=0.048, step_vpf=0.06)
    with pytest.raises(model.ModelError, match="follower"):
        pixel.check()


def test_noise_spectrum_of_another_length_fails():
    pixel = blocks()
    pixel.vpf_noise = pixel.vpf_noise[:-1]
    with pytest.raises(model.ModelError, match="differ in length"):
        pixel.check()


# sweep of the frame rate

def test_sweep_reads_three_corners_and_fails_without_one(tmp_path):
    for corner, lowpass in zip(sweep_rate.CORNERS, (1e-3, 2e-3, 0.5e-3)):
        folder = tmp_path / corner / "spec/model" / corner
        folder.mkdir(parents=True)
        blocks(c=100.0, c1=100.0, c2=100.0, rise=1e-6, lowpass=lowpass).to_json(folder / "blocks.json")
    rows = sweep_rate.model_table(str(tmp_path))
    assert [row[0] for row in rows] == sweep_rate.RATES
    hundred = rows[sweep_rate.RATES.index(100)]
    lag = math.exp(-10.0 / 2.0)
    assert hundred[sweep_rate.COLUMNS.index("r_slow")] == pytest.approx(lag, rel=1e-9)
    assert hundred[sweep_rate.COLUMNS.index("alpha_beta_slow")] > 0.25
    (tmp_path / "fast/spec/model/fast/blocks.json").unlink()
    with pytest.raises(sweep_rate.SweepError, match="fast"):
        sweep_rate.model_table(str(tmp_path))
