import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from megamotioncolumn import noise_transient as nt  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def band_power(sequence, step, low, high):
    """Power of a sequence between two frequencies, from its periodogram."""
    spectrum = np.fft.rfft(sequence)
    bins = np.fft.rfftfreq(len(sequence), step)
    inside = (bins >= low) & (bins < high)
    return 2.0 * np.sum(np.abs(spectrum[inside]) ** 2) / len(sequence) ** 2


# estimate and spectra files

def test_estimate_figures_are_read():
    figures = nt.read_figures(case("noise_transient_estimate.dat"), nt.ESTIMATE)
    assert figures["receptor_mv_rms"] == pytest.approx(0.711105)
    assert figures["decay_ratio"] == pytest.approx(0.716236)


def test_estimate_without_output_fails():
    with pytest.raises(nt.NoiseTransientError, match="output_mv_rms"):
        nt.read_figures(case("noise_transient_no_output.dat"), nt.ESTIMATE)


def test_missing_estimate_fails(tmp_path):
    with pytest.raises(nt.NoiseTransientError):
        nt.read_figures(tmp_path / "run.log", nt.ESTIMATE)


def test_estimate_that_is_not_a_number_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("receptor_mv_rms = nan\n")
    with pytest.raises(nt.NoiseTransientError, match="not a number"):
        nt.read_figures(log, ["receptor_mv_rms"])


def test_spectra_on_different_frequencies_fail(tmp_path):
    frequency = np.logspace(-1, 6, 20)
    path = tmp_path / "transfer.dat"
    np.savetxt(path, np.column_stack([frequency, frequency * 2, frequency * 1.01, frequency]))
    with pytest.raises(nt.NoiseTransientError, match="different frequencies"):
        nt.read_spectra(path, 2)


def test_spectra_with_too_few_columns_fail(tmp_path):
    path = tmp_path / "noise.dat"
    np.savetxt(path, np.column_stack([np.logspace(-1, 6, 20), np.ones(20)]))
    with pytest.raises(nt.NoiseTransientError, match="columns"):
        nt.read_spectra(path, 2)


# frame weight

def test_band_limited_white_noise_matches_the_impulse_response():
    # Up to the frame rate's Nyquist frequency the weighted integral of a flat density S0 is
    # S0/(2T) times the sum of the squared impulse response of (1 - z^-1)(1 - r z^-1)/(1 - p z^-1).
    ratio, lag, density = 0.7, 0.05, 1e-12
    frequency = np.logspace(-5, math.log10(0.5 / nt.FRAME), 400)
    frequency[-1] = 0.5 / nt.FRAME
    numerator = [1.0, -(1.0 + lag), lag]
    response = []
    for index in range(200):
        response.append((numerator[index] if index < 3 else 0.0) + (ratio * response[-1] if response else 0.0))
    expected = density * np.sum(np.square(response)) / (2.0 * nt.FRAME)
    variance = nt.weighted_variance(frequency, np.full_like(frequency, density), ratio, lag)
    assert variance == pytest.approx(expected, rel=1e-4)


# source sizing

def receptor_spectra(white=3e-29, flicker=1e-27, own=1.6e-30):
    """VP's noise input-referred as white plus 1/f, and the low-pass stage's own white noise."""
    frequency = np.logspace(-1, 6, 351)
    vp_gain = 7e9 / np.abs(1 + 1j * frequency / 500.0)
    stage = 0.8 / np.abs(1 + 1j * frequency / 46.0)
    impedance = 8e9 / np.abs(1 + 1j * frequency / 46.0)
    vp_density = vp_gain ** 2 * (white + flicker / frequency)
    vpf_density = stage ** 2 * vp_density + own * impedance ** 2
    return frequency, vpf_density, vp_density, vp_gain * stage, vp_gain, impedance


def test_sources_split_into_the_known_parts():
    frequency, vpf_density, vp_density, vpf_gain, vp_gain, impedance = receptor_spectra()
    vpf_white, pd_white, pd_shaped = nt.split_sources(frequency, vpf_density, vp_density, vpf_gain, vp_gain,
                                                      impedance, 46.0)
    assert vpf_white == pytest.approx(1.6e-30, rel=1e-6)
    assert pd_white == pytest.approx(3e-29 + 1e-27 / 1e6, rel=1e-6)
    assert pd_shaped[0] == pytest.approx(1e-27 / 0.1 - 1e-27 / 1e6, rel=1e-6)
    rebuilt = (pd_white + pd_shaped) * vpf_gain ** 2 + vpf_white * impedance ** 2
    assert np.allclose(rebuilt, vpf_density, rtol=1e-9)


def test_a_stage_without_noise_of_its_own_fails():
    frequency, vpf_density, vp_density, vpf_gain, vp_gain, impedance = receptor_spectra(own=0.0)
    with pytest.raises(nt.NoiseTransientError, match="no noise of its own"):
        nt.split_sources(frequency, vpf_density * (1 - 1e-6), vp_density, vpf_gain, vp_gain, impedance, 46.0)


def test_held_white_source_has_the_asked_density():
    # The mean of a white source over a window L has variance S/(2L) for a one-sided density S.
    density, step, window = 3e-29, 20e-6, 100
    sigma = nt.white_sigma(density, step)
    values = np.random.default_rng(5).standard_normal((4000, window)) * sigma
    assert np.var(values.mean(axis=1)) == pytest.approx(density / (2 * window * step), rel=0.1)


def test_shaped_sequence_follows_its_density():
    step = 50e-6
    frequency = np.logspace(-1, 4, 201)
    density = np.where(frequency < 100.0, 4e-26, 1e-26)
    sequence = nt.shaped_sequence(frequency, density, step, 400000, seed=3)
    assert band_power(sequence, step, 10.0, 90.0) == pytest.approx(4e-26 * 80.0, rel=0.1)
    assert band_power(sequence, step, 200.0, 2000.0) == pytest.approx(1e-26 * 1800.0, rel=0.1)
    assert np.var(sequence) == pytest.approx(4e-26 * 100.0 + 1e-26 * (0.5 / step - 100.0), rel=0.05)


def test_flicker_sequence_variance_matches_its_integral():
    step = 50e-6
    frequency = np.logspace(0, 3, 61)
    density = 1e-24 / frequency
    variances = [np.var(nt.shaped_sequence(frequency, np.where(frequency > 1.0, density, 0.0), step, 400000, seed))
                 for seed in range(8)]
    expected = 1e-24 * math.log(1e3)
    assert np.mean(variances) == pytest.approx(expected, rel=0.15)


def test_shaped_sequence_is_seeded():
    frequency = np.logspace(0, 4, 41)
    density = np.full_like(frequency, 1e-26)
    first = nt.shaped_sequence(frequency, density, 50e-6, 1000, seed=1)
    assert np.array_equal(first, nt.shaped_sequence(frequency, density, 50e-6, 1000, seed=1))
    assert not np.allclose(first, nt.shaped_sequence(frequency, density, 50e-6, 1000, seed=2), rtol=0.1, atol=0)


def test_negative_density_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(nt.NoiseTransientError):
        nt.shaped_sequence(frequency, np.full_like(frequency, -1e-26), 50e-6, 1000, seed=1)


# samples

def synthetic_waves(values, drift=2e-3):
    """VS0 and VS2 at the sample and release instants: both drift alike, and VS0 alone moves
    by values[n] over frame n + 1."""
    times, vs0, vs2 = [0.0], [1.2], [1.2]
    for frame, value in enumerate(values, start=1):
        released = nt.release_time(frame - 1) + nt.RELEASE_SETTLE
        sampled = nt.sample_time(frame)
        for instant, moved in ((released, 0.0), (sampled, value)):
            common = 1.19 + drift * instant / nt.FRAME
            times.append(instant)
            vs2.append(common)
            vs0.append(common + moved)
    times.append(nt.stop_time(len(values)))
    vs0.append(vs0[-1])
    vs2.append(vs2[-1])
    return np.array(times), np.array(vs0), np.array(vs2)


def write_waves(path, times, vs0, vs2):
    columns = []
    for wave in (vs0, vs2, np.full_like(times, 1.8), np.full_like(times, 1.24)):
        columns += [times, wave]
    np.savetxt(path, np.column_stack(columns))


def test_known_samples_are_read_from_a_waveform_file(tmp_path):
    values = 1e-3 * np.array([5.0, -1.0, 0.5, 0.25, -0.75, 1.0, -0.5, 0.0, 0.75, -1.25, 0.5, -0.25])
    write_waves(tmp_path / "waves.dat", *synthetic_waves(values))
    samples = nt.read_samples(tmp_path, len(values))
    assert np.allclose(samples, values, atol=1e-12)
    assert nt.sample_std(samples, 2) == pytest.approx(np.std(values[2:], ddof=1), rel=1e-9)


def test_garbled_waveform_fails(tmp_path):
    with open(case("noise_transient_garbled.dat")) as source:
        (tmp_path / "waves.dat").write_text(source.read())
    with pytest.raises(nt.NoiseTransientError):
        nt.read_samples(tmp_path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(nt.NoiseTransientError):
        nt.read_samples(tmp_path, 2)


def test_waveform_that_ends_early_fails(tmp_path):
    times, vs0, vs2 = synthetic_waves(np.zeros(6))
    write_waves(tmp_path / "waves.dat", times, vs0, vs2)
    with pytest.raises(nt.NoiseTransientError):
        nt.read_samples(tmp_path, 8)


def test_start_up_frames_must_leave_samples():
    with pytest.raises(nt.NoiseTransientError):
        nt.sample_std(np.ones(10), 9)


# run folders and the verdict

def fake_noise_run(root):
    run_folder = root / "estimate" / "spec" / "noise" / "typ"
    run_folder.mkdir(parents=True)
    (run_folder / "run.sp").write_text("* run at tt\n.param vdd=3.3\n.include cells.spice\nV1 a 0 1\n.control\n.endc\n.end\n")
    (run_folder / "cells.spice").write_text(".subckt core4 PD0 VSS\nXpix0 PD0 VSS pixel\n.ends core4\n")
    (root / "estimate" / "spice").mkdir()
    (root / "estimate" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return run_folder


def fake_sizing():
    frequency = np.logspace(-1, 6, 71)
    ones = np.ones_like(frequency)
    return nt.Sizing(frequency, ones, ones, ones, ones, 1.0, 1.6e-30, 1e-28, 1e-26 / frequency)


def test_run_folder_fills_every_field(tmp_path):
    folder = nt.prepare_run(fake_noise_run(tmp_path), tmp_path / "seed1", fake_sizing(), 1, 12, 10e-6)
    deck = (folder / "run.sp").read_text()
    assert not re.findall(r"@[a-z0-9_]+@", deck)
    assert "setseed 1" in deck and ".include header.spice" in deck
    assert (folder / "header.spice").read_text().startswith("* run at tt")
    sources = (folder / "sources.inc").read_text()
    assert f"{nt.white_sigma(1e-28, nt.WHITE_STEP):.6e}" in sources
    points = [line for line in sources.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    assert len(points) == math.ceil(nt.stop_time(12) / nt.SHAPED_STEP) + 1


def test_run_folder_without_the_cells_line_fails(tmp_path):
    run_folder = fake_noise_run(tmp_path)
    (run_folder / "run.sp").write_text("* run at tt\n.control\n.endc\n")
    with pytest.raises(nt.NoiseTransientError):
        nt.prepare_run(run_folder, tmp_path / "seed1", fake_sizing(), 1, 12, 10e-6)


def figures(transient=0.7, step_difference=0.01):
    return {"transient_mv_rms": transient, "estimate_receptor_mv_rms": 0.711, "transient_ratio": transient / 0.711,
            "step_check_difference_mv_rms": step_difference}


def test_verdict_passes_within_twenty_percent():
    assert nt.verdict(figures(0.6)) == []


def test_verdict_fails_outside_twenty_percent():
    assert len(nt.verdict(figures(0.5))) == 1
    assert len(nt.verdict(figures(0.9))) == 1


def test_verdict_fails_when_the_step_matters():
    assert len(nt.verdict(figures(0.7, 0.1))) == 1
