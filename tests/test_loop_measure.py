import numpy as np
import pytest

from model.loop import Loop, mash_sequence
from scripts import loop_measure
from scripts.measure import MeasureError


# LOCK ERROR
def test_lock_ppm_known_offset():
    t = np.linspace(0, 4e-6, 4001)
    f = 3.2e9 * (1 + 25e-6)
    phase = f * t
    assert loop_measure.lock_ppm(t, phase, 3.2e9, 2e-6, 4e-6) == pytest.approx(25.0, rel=1e-3)


def test_lock_ppm_is_magnitude_below_target():
    t = np.linspace(0, 4e-6, 4001)
    phase = 3.2e9 * (1 - 8e-6) * t
    assert loop_measure.lock_ppm(t, phase, 3.2e9, 2e-6, 4e-6) == pytest.approx(8.0, rel=1e-3)


def test_lock_ppm_uses_the_window():
    t = np.linspace(0, 4e-6, 4001)
    f = np.where(t < 2e-6, 3.3e9, 3.2e9)
    phase = np.concatenate(([0], np.cumsum(f[1:] * np.diff(t))))
    assert loop_measure.lock_ppm(t, phase, 3.2e9, 2.1e-6, 4e-6) < 0.01
    assert loop_measure.lock_ppm(t, phase, 3.2e9, 0.0, 1.9e-6) == pytest.approx(31250, rel=1e-3)


def test_lock_ppm_window_outside_raises():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        loop_measure.lock_ppm(t, t * 3.2e9, 3.2e9, 0.5e-6, 2e-6)


def test_lock_ppm_garbled_raises():
    t = np.linspace(0, 1e-6, 11)
    phase = t * 3.2e9
    phase[4] = np.nan
    with pytest.raises(MeasureError):
        loop_measure.lock_ppm(t, phase, 3.2e9, 0, 1e-6)


# PHASE ERRORS
def test_phase_errors_sign():
    ref = np.array([8e-9, 16e-9, 24e-9])
    late = ref + 150e-12
    errors, times = loop_measure.phase_errors(ref, late)
    assert np.allclose(errors, 150e-12)
    assert np.allclose(times, ref)
    errors, _ = loop_measure.phase_errors(ref, ref - 90e-12)
    assert np.allclose(errors, -90e-12)


def test_phase_errors_no_pair_raises():
    with pytest.raises(MeasureError):
        loop_measure.phase_errors(np.array([8e-9]), np.array([12e-9]))


# CYCLE COUNT
def square(t, f, phase=0.0):
    return np.sin(2 * np.pi * (f * t + phase))


def test_cycle_counts_known():
    t = np.linspace(0, 40e-9, 400001)
    f = 1e9
    edges = np.array([1.5e-9, 26.5e-9, 38.5e-9])
    counts = loop_measure.cycle_counts(t, square(t, f), edges)
    assert list(counts) == [25, 12]


def test_count_error_both_directions():
    assert loop_measure.count_error([25, 26, 24], [25, 25, 25]) == 2
    assert loop_measure.count_error([25, 25, 25], [25, 26, 24]) == 2
    assert loop_measure.count_error([23, 28], [23, 28]) == 0


def test_count_error_length_mismatch_raises():
    with pytest.raises(MeasureError):
        loop_measure.count_error([25, 25], [25])


def test_cycle_counts_short_record_raises():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(MeasureError):
        loop_measure.cycle_counts(t, square(t, 1e9), np.array([1e-9, 20e-9]))


def test_moduli_for_edges():
    times = np.array([8.01e-9, 16.02e-9, 24.0e-9])
    moduli = np.array([25, 26, 24])
    picked = loop_measure.moduli_for_edges(times, moduli, [16.0e-9, 8.0e-9], 0.1e-9)
    assert list(picked) == [26, 25]
    with pytest.raises(MeasureError):
        loop_measure.moduli_for_edges(times, moduli, [12e-9], 0.1e-9)


def test_read_mash_log(tmp_path):
    path = tmp_path / "mash.txt"
    path.write_text("3551 25 0 0 0 44257 64\n11354 26 78645 78645 0 22979 89\n")
    table = loop_measure.read_mash_log(path)
    assert table[1][0] == pytest.approx(11.354e-9)
    assert table[1][1] == 26
    path.write_text("3551 25 0 0 x 44257 64\n")
    with pytest.raises(MeasureError):
        loop_measure.read_mash_log(path)
    with pytest.raises(MeasureError):
        loop_measure.read_mash_log(tmp_path / "missing.txt")


# CORRECTION
def test_correction_ratio_sign_and_size():
    assert loop_measure.correction_ratio(0.010, 0.005) == pytest.approx(2.0)
    assert loop_measure.correction_ratio(-0.005, 0.010) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        loop_measure.correction_ratio(0.01, 0.0)


def test_model_vtune_change_known():
    loop = Loop()
    # one 100 ps pulse long before the window leaves only the integral part
    change = loop.vtune_change([100e-12], [0.0], 1e-6, 1.1e-6)
    assert change == pytest.approx(200e-6 * 100e-12 / (4 * 22e-12), rel=1e-3)
    assert loop.vtune_change([-100e-12], [0.0], 1e-6, 1.1e-6) == pytest.approx(-change)


def test_window_mean():
    t = np.linspace(0, 10, 101)
    assert loop_measure.window_mean(t, 2 * t, 2, 4) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        loop_measure.window_mean(t, 2 * t, 8, 12)


# BREAKDOWN
def test_worst_vce_both_orders():
    assert loop_measure.worst_vce({"q1": 1.1, "q2": 1.3}) == ("q2", 1.3)
    assert loop_measure.worst_vce({"q2": 1.3, "q1": 1.1}) == ("q2", 1.3)
    with pytest.raises(MeasureError):
        loop_measure.worst_vce({})
    with pytest.raises(MeasureError):
        loop_measure.worst_vce({"q1": float("nan")})



# RUN LENGTH
def test_phase_step_error_starts_whole_and_decays():
    loop = Loop()
    error = loop.phase_step_error(np.array([0.0, 20e-6]))
    assert error[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(error[1]) < 1e-3


def test_settling_time_holds_the_limit_after_it():
    loop = Loop()
    after = loop.settling_time(200e-12, 2e-6, 5.0)
    assert 3.0e-6 < after < 5.0e-6
    t = np.arange(0, after + 4e-6, 5e-9)
    error = 200e-12 * loop.phase_step_error(t)
    span = 400
    ppm = np.abs(error[span:] - error[:-span]) / 2e-6 * 1e6
    ends = t[span:]
    assert np.max(ppm[ends >= after]) < 5.0
    assert np.max(ppm[(ends > after - 0.5e-6) & (ends < after)]) > 4.5


def test_settling_time_grows_with_the_error():
    loop = Loop()
    assert loop.settling_time(400e-12, 2e-6, 5.0) > loop.settling_time(100e-12, 2e-6, 5.0)


def test_settling_time_short_horizon_raises():
    with pytest.raises(ValueError):
        Loop().settling_time(200e-12, 2e-6, 5.0, horizon_s=3e-6)


# MODULATOR MODEL
def test_mash_sequence_mean_and_range():
    moduli = mash_sequence(1677722, 1 << 16, dither=False)
    assert sum(moduli) == 1677722
    assert min(moduli) >= 24 and max(moduli) <= 27
    dithered = mash_sequence(1677722, 4096)
    assert set(dithered) <= {24, 25, 26, 27}


def test_mash_sequence_matches_rtl_start():
    # first moduli that sfs_mash logged under co-simulation from reset
    assert mash_sequence(1677722, 8) == [25, 26, 26, 26, 25, 25, 26, 26]
