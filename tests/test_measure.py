import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import make_cases  # noqa: E402
from megamotioncolumn import measure  # noqa: E402

CASES = make_cases.CASES


@pytest.fixture(scope="module", autouse=True)
def cases():
    make_cases.write_all()


def case(name):
    return os.path.join(CASES, name)


# alpha beta and the first sample

def test_known_decay_is_read_within_one_percent():
    figures = measure.column_figures(case("decay_070.dat"), step_time=make_cases.step_time())
    assert figures["alpha_beta"] == pytest.approx(0.70, rel=0.01)
    assert figures["first_mv"] == pytest.approx(50.0, rel=0.01)
    assert figures["tau_ms"] == pytest.approx(1000 / (100 * np.log(1 / 0.7)), rel=0.02)


def test_same_frame_reference_removes_a_pedestal():
    figures = measure.column_figures(case("decay_pedestal.dat"), step_time=make_cases.step_time())
    assert figures["alpha_beta"] == pytest.approx(0.70, rel=0.01)
    assert figures["first_mv"] == pytest.approx(50.0, rel=0.01)


def test_a_falling_step_keeps_its_sign():
    figures = measure.column_figures(case("decay_negative.dat"), step_time=make_cases.step_time())
    assert figures["first_mv"] == pytest.approx(-60.0, rel=0.01)
    assert figures["alpha_beta"] == pytest.approx(0.65, rel=0.01)


def test_samples_are_taken_at_the_fall_of_valid():
    waves = measure.read_wrdata(case("decay_ramp_in_valid.dat"), measure.SAMPLE_NAMES)
    first = measure.samples(waves, 1.2)[0]
    assert first[1] == 0
    assert first[2] == pytest.approx(2.0, abs=1e-6)
    assert first[0] == pytest.approx(60e-6 + make_cases.SAMPLE_TICK * make_cases.TICK, abs=1e-8)


def test_step_time_before_every_sample_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.column_figures(case("decay_070.dat"), step_time=0.0)


# fall: each ratio on its own, the light's direction

def fall(name, **options):
    return measure.fall_figures(case(name), **options)


def test_fall_reports_each_ratio_in_order():
    figures = fall("fall_085_070.dat")
    assert figures["first_mv"] == pytest.approx(50.0, rel=0.01)
    assert figures["ratio_2_1"] == pytest.approx(0.85, rel=0.01)
    assert figures["ratio_3_2"] == pytest.approx(0.70, rel=0.01)
    assert figures["alpha_beta"] == pytest.approx(np.sqrt(0.85 * 0.70), rel=0.01)
    assert figures["tau_2_1_ms"] == pytest.approx(1000 / (100 * np.log(1 / 0.85)), rel=0.02)
    assert figures["tau_3_2_ms"] == pytest.approx(1000 / (100 * np.log(1 / 0.70)), rel=0.02)
    assert figures["tau_ms"] == pytest.approx(1000 / (100 * np.log(1 / np.sqrt(0.85 * 0.70))), rel=0.02)


def test_fall_reference_is_the_core_alone():
    # slots 4 to 15 drift by 20 mV a frame; taking them in moves every figure
    with_shared = fall("fall_085_070.dat", reference=(0, 1, 2, 4))
    assert with_shared["first_mv"] > 55
    assert with_shared["ratio_2_1"] > 0.9


def test_rise_is_read_with_its_own_sign():
    figures = fall("fall_rise.dat")
    assert figures["first_mv"] == pytest.approx(50.0, rel=0.01)
    assert figures["ratio_2_1"] == pytest.approx(0.85, rel=0.01)
    assert figures["ratio_3_2"] == pytest.approx(0.70, rel=0.01)


def test_fall_refuses_a_first_sample_of_the_wrong_sign():
    with pytest.raises(measure.MeasureError, match="light fell but the first sample"):
        fall("fall_wrong_sign.dat")


def test_fall_needs_three_samples_after_the_step():
    with pytest.raises(measure.MeasureError, match="need 3"):
        fall("fall_short.dat")


def test_fall_needs_a_step_of_light():
    with pytest.raises(measure.MeasureError, match="no step"):
        fall("fall_no_step.dat")


def test_fall_refuses_garbled_or_lightless_waveforms():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        fall("garbled.dat")
    with pytest.raises(measure.MeasureError, match="columns"):
        fall("decay_070.dat")


def test_fall_command_line_prints_every_figure():
    done = subprocess.run([sys.executable, "-m", "megamotioncolumn.measure", "fall", case("fall_085_070.dat"),
                           "pixel=3"], capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(CASES)))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["ratio_2_1"]) == pytest.approx(0.85, rel=0.01)
    assert float(printed["ratio_3_2"]) == pytest.approx(0.70, rel=0.01)
    assert {"first_mv", "alpha_beta", "tau_ms", "tau_2_1_ms", "tau_3_2_ms"} <= set(printed)


# worst of several

def test_settling_worst_is_found_in_either_order():
    first = measure.settle_figures(case("settle_3_then_1.dat"))["error_mv"]
    second = measure.settle_figures(case("settle_1_then_3.dat"))["error_mv"]
    assert first == pytest.approx(3.0, rel=0.02)
    assert second == pytest.approx(3.0, rel=0.02)


def test_settling_is_timed_from_the_rise_of_select():
    time, (out, sela, selb) = make_cases.settle_wave([0.003, 0.001])
    windows = measure.select_windows(time, sela, 0.6, 2e-3)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(100e-6, abs=1e-7)


def test_quiet_picks_the_largest_excursion_of_any_pixel():
    figures = measure.column_figures(case("quiet_two_pixels.dat"), step_time=make_cases.step_time())
    assert figures["quiet_mv"] == pytest.approx(11.0, rel=0.01)


def test_wake_picks_the_pixel_that_moved_most():
    figures = measure.wake_figures(case("wake_one_pixel.dat"), power_down=20.03e-3, enable=20.05e-3)
    change = np.linspace(-0.003, 0.002, 16)[7] + 0.015
    assert figures["max_error_mv"] == pytest.approx(1000 * change, rel=0.01)


def test_wake_reference_is_the_far_end_of_the_buildup():
    # last change 2 mV, so the steady level may lie up to 8 mV above the last frame
    figures = measure.wake_figures(case("wake_buildup.dat"), power_down=20.03e-3, enable=20.05e-3)
    assert figures["last_frame_error_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["buildup_left_mv"] == pytest.approx(8.0, rel=0.01)
    assert figures["max_error_mv"] == pytest.approx(11.0, rel=0.01)


def test_wake_needs_two_frames_before_power_down():
    with pytest.raises(measure.MeasureError, match="needs 2"):
        measure.wake_figures(case("wake_one_pixel.dat"), power_down=10.03e-3, enable=20.05e-3)


def wake_later(frame_count, pixels=None, name="wake_later_frame.dat"):
    return measure.wake_figures(case(name), power_down=20.03e-3, enable=20.05e-3, frame_count=frame_count,
                                pixels=pixels)


def test_wake_over_frames_takes_a_later_frame():
    figures = wake_later(6, pixels=range(4))
    assert figures["max_error_mv"] == pytest.approx(17.0, rel=0.01)
    per_frame = [figures[f"frame{frame}_error_mv"] for frame in range(3, 9)]
    assert per_frame == pytest.approx([6.0, 0.0, 17.0, 0.0, 0.0, 4.0], abs=0.01)


def test_wake_over_one_frame_reads_the_third_alone():
    figures = wake_later(1, pixels=range(4))
    assert figures["max_error_mv"] == pytest.approx(6.0, rel=0.01)
    assert "frame3_error_mv" not in figures


def test_wake_ignores_pixels_outside_the_set():
    assert wake_later(6)["max_error_mv"] == pytest.approx(40.0, rel=0.01)
    assert wake_later(6, pixels=[0, 1, 2, 3])["frame4_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_wake_needs_every_frame_it_reads():
    with pytest.raises(measure.MeasureError, match="needs 7"):
        wake_later(7, pixels=range(4))
    with pytest.raises(measure.MeasureError, match="not consecutive"):
        wake_later(5, pixels=range(4), name="wake_frame_missing.dat")


def test_wake_command_line_prints_as_before():
    done = subprocess.run([sys.executable, "-m", "megamotioncolumn.measure", "wake", case("wake_one_pixel.dat"),
                           "pd=20.03e-3", "en=20.05e-3"], capture_output=True, text=True,
                          cwd=os.path.dirname(os.path.dirname(CASES)))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["max_error_mv", "last_frame_error_mv", "buildup_left_mv", "wake_frame_ms"]


def test_worst_of_unequal_windows_in_both_orders():
    time = np.linspace(0, 1, 1001)
    output = np.where(time < 0.5, time, 1.0 - time)
    one = measure.settling_error(time, output, [(0.0, 0.3), (0.6, 0.9)], 0.1)
    two = measure.settling_error(time, output, [(0.6, 0.9), (0.0, 0.3)], 0.1)
    assert one == two == pytest.approx(0.2)


# spread and its parts

def three_sigma(values):
    return 3000 * np.std(values)


def spread_case(folder, name, *parts):
    return make_cases.write_wrdata(name, *make_cases.spread_wave(*parts), folder=str(folder))


def test_spread_splits_into_its_parts(tmp_path):
    rng = np.random.default_rng(7)
    follower, pedestal, drift = [rng.normal(0, 0.002, 16) for _ in range(3)]
    path = spread_case(tmp_path, "spread_parts.dat", 0.9 + follower, -0.014 + pedestal, drift, np.zeros(16), 0.75, 3)
    figures = measure.spread_figures(path)
    assert figures["frames"] == 3
    assert figures["follower_3sigma_mv"] == pytest.approx(three_sigma(follower), rel=0.02)
    assert figures["pedestal_3sigma_mv"] == pytest.approx(three_sigma(pedestal), rel=0.02)
    assert figures["frame_change_3sigma_mv"] == pytest.approx(three_sigma(drift), rel=0.05)
    assert figures["offset_3sigma_mv"] == pytest.approx(three_sigma(follower + pedestal + drift), rel=0.05)
    assert figures["pedestal_mean_mv"] == pytest.approx(-14 + 1000 * np.mean(pedestal), abs=0.05)


def test_remaining_buildup_is_bounded_from_the_last_frame(tmp_path):
    path = spread_case(tmp_path, "spread_buildup.dat", np.full(16, 0.9), np.full(16, -0.014), np.zeros(16),
                       np.linspace(0.010, 0.014, 16), 0.75, 4)
    figures = measure.spread_figures(path)
    assert figures["frames"] == 4
    last_change = 0.014 * (1 - 0.75) * 0.75 ** 2
    assert figures["buildup_left_mv"] == pytest.approx(1000 * last_change * 4, rel=0.02)
    assert figures["buildup_left_mv"] > 1000 * 0.014 * 0.75 ** 3


def test_spread_needs_three_frames(tmp_path):
    zeros = np.zeros(16)
    path = spread_case(tmp_path, "spread_short.dat", zeros, zeros, zeros, zeros, 0.75, 2)
    with pytest.raises(measure.MeasureError, match="whole frames"):
        measure.spread_figures(path)


# bad input

def test_missing_waveform_fails():
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.column_figures(case("absent.dat"), step_time=1e-3)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.column_figures(case("garbled.dat"), step_time=1e-3)


def test_waveform_with_too_few_columns_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.settle_figures(case("short_columns.dat"))


def test_command_line_fails_clearly_on_a_missing_waveform():
    done = subprocess.run([sys.executable, "-m", "megamotioncolumn.measure", "column", case("absent.dat"), "step=1e-3"],
                          capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(CASES)))
    assert done.returncode == 1
    assert "no waveform file" in done.stderr
