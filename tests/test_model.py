import json
import math

import numpy as np
import pytest

from megamotioncolumn import model

FEMTO = 1e-15


def blocks(c=100.0, c1=50.0, c2=10.0, recovery=1e-3, step_vp=0.06, chain_gain=1.0, pedestal=0.0):
    frequency = np.logspace(-1, 6, 141)
    return model.Blocks(
        c_vs_vp_short=(c + c2) * FEMTO,
        c_vp_vs_short=(c + c1) * FEMTO,
        c_vs_free=(c2 + c * c1 / (c + c1)) * FEMTO,
        step_vfb=0.003,
        step_vp=step_vp,
        rise_s=recovery,
        recovery_s=recovery,
        chain_gain=chain_gain,
        pedestal_v=pedestal,
        follower_vsg=0.6,
        noise_frequency=frequency,
        receptor_noise=np.full_like(frequency, 1e-12),
        reset_variance=1e-8,
        readout_variance=1e-8,
    )


def held_loss(pixel, frame_rate):
    """Share of a kick that the receptor recovers while the reset holds VS, and so never reaches VS."""
    c, c1, c2 = model.capacitances(pixel)
    held = pixel.recovery_s * (c1 + c) / (c1 + c * c2 / (c + c2))
    width = 1.0 / (frame_rate * model.TICKS_PER_FRAME) / 2.0
    return math.exp(-width / held)


# known answer

def test_equal_capacitors_give_a_quarter():
    pixel = blocks(c=100.0, c1=100.0, c2=100.0)
    c, c1, c2 = model.capacitances(pixel)
    assert c == pytest.approx(100 * FEMTO, rel=1e-9)
    assert model.alpha(c, c2) * model.beta(c, c1) == pytest.approx(0.25, abs=1e-12)


def test_decay_with_fast_recovery_is_alpha_beta_less_the_held_part():
    frame_rate = 1.0
    pixel = blocks(c=100.0, c1=100.0, c2=100.0, recovery=1e-3)
    samples = model.pixel_samples(pixel, model.decay_schedule(frame_rate))
    expected = 0.25 * held_loss(pixel, frame_rate)
    assert model.decay_ratio(samples) == pytest.approx(expected, rel=1e-6)


# factor of 2 and swapped alpha and beta

def test_alpha_and_beta_are_not_swapped():
    figures = model.figures(blocks(c=100.0, c1=50.0, c2=10.0), 100.0)
    assert figures["alpha"] == pytest.approx(100 / 110, rel=1e-9)
    assert figures["beta"] == pytest.approx(100 / 150, rel=1e-9)
    assert figures["c1_ff"] == pytest.approx(50.0, rel=1e-9)
    assert figures["c2_ff"] == pytest.approx(10.0, rel=1e-9)


def test_first_sample_is_alpha_times_gain_times_step():
    pixel = blocks(c=100.0, c1=50.0, c2=10.0, recovery=0.1e-3, chain_gain=0.9, step_vp=0.05)
    figures = model.figures(pixel, 100.0)
    assert figures["first_mv"] == pytest.approx(1000 * 0.9 * (100 / 110) * 0.05, rel=1e-6)


def test_slow_recovery_raises_the_decay_ratio():
    fast = model.figures(blocks(recovery=0.1e-3), 300.0)["alpha_beta"]
    slow = model.figures(blocks(recovery=2e-3), 300.0)["alpha_beta"]
    assert slow > fast + 0.05


def test_time_constant_from_ratio():
    assert model.tau_ms(math.exp(-1), 100.0) == pytest.approx(10.0, rel=1e-12)
    assert model.tau_ms(math.exp(-0.5), 100.0) == pytest.approx(20.0, rel=1e-12)


def test_pedestal_builds_up_by_the_rebound():
    pixel = blocks(pedestal=-0.01, chain_gain=1.0)
    assert model.pedestal_offset(pixel, 0.7) == pytest.approx(-0.01 / 0.3, rel=1e-12)


def test_noise_weight_removes_what_the_frame_difference_cancels():
    pixel = blocks()
    low = np.where(pixel.noise_frequency < 1.0, 1e-6, 0.0)
    pixel.receptor_noise = low
    quiet = model.noise_variance(pixel, 100.0, 0.7)["receptor"]
    pixel.receptor_noise = np.where(pixel.noise_frequency > 1e3, 1e-12, 0.0)
    loud = model.noise_variance(pixel, 100.0, 0.7)["receptor"]
    below_one_hz = 1e-6 * 0.9
    above_one_khz = 1e-12 * (1e6 - 1e3)
    # near zero the weight is (2 pi f T)^2 / (1 - ab)^2, 1.5% of the band below 1 Hz
    assert quiet < 0.02 * below_one_hz
    assert loud == pytest.approx(2 / 1.7 * above_one_khz, rel=0.02)


def test_white_noise_at_vp_reaches_a_sample_by_two_over_one_plus_alpha_beta():
    # s(n) = ab s(n-1) + (v(n) - v(n-1)) for white v of unit variance, by recursion
    ratio = 0.7
    generator = np.random.default_rng(1)
    white = generator.standard_normal(400000)
    sample = np.zeros_like(white)
    for n in range(1, len(white)):
        sample[n] = ratio * sample[n - 1] + white[n] - white[n - 1]
    assert np.var(sample[100:]) == pytest.approx(2 / (1 + ratio), rel=0.02)
    period = 0.01
    edges = np.array([0.0, 1.0 / (2 * period)])
    mean_weight = np.diff(model.frame_weight_integral(edges, period, ratio))[0] * 2 * period
    assert mean_weight == pytest.approx(2 / (1 + ratio), rel=1e-9)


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
    assert model.Blocks.from_json(path).c_vs_free == pytest.approx(blocks().c_vs_free)


def test_missing_block_figure_fails(tmp_path):
    broken = record()
    del broken["recovery_s"]
    with pytest.raises(model.ModelError, match="recovery_s"):
        model.Blocks.from_json(write(tmp_path, broken))


def test_garbled_block_figure_fails(tmp_path):
    broken = record()
    broken["c_vs_free"] = "52 fF"
    with pytest.raises(model.ModelError, match="c_vs_free"):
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
    pixel.recovery_s = -1e-3
    with pytest.raises(model.ModelError, match="recovery_s"):
        pixel.check()


def test_inconsistent_node_capacitances_fail():
    pixel = blocks()
    pixel.c_vs_free = pixel.c_vs_vp_short * 1.1
    with pytest.raises(model.ModelError):
        pixel.check()
