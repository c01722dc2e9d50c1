import numpy as np
import pytest

from scripts.measure import (MeasureError, crossings, duty_pct, frequency, load_wrdata, ppm,
                             supply_power, worst)


def square(f, duty, t_stop, points_per_period=400, low=0.0, high=1.2, delay=0.0):
    t = np.arange(0, t_stop, 1 / (f * points_per_period))
    phase = ((t - delay) * f) % 1.0
    return t, np.where(phase < duty, high, low)


# CROSSINGS

def test_rising_and_falling_edges_are_distinct():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 4.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.25])


def test_unknown_edge_and_short_input_fail():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        crossings([0], [0], 0.5)


# FREQUENCY AND DUTY

def test_frequency_of_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 3.2e9 * t)
    assert frequency(t, v, 0.0, 1e-9, 10e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_window_is_respected():
    t1 = np.arange(0, 20e-9, 1e-12)
    v = np.where(t1 < 10e-9, np.sin(2 * np.pi * 1e9 * t1), np.sin(2 * np.pi * 2e9 * t1))
    assert frequency(t1, v, 0.0, 0, 9.9e-9) == pytest.approx(1e9, rel=1e-3)
    assert frequency(t1, v, 0.0, 10.1e-9, 20e-9) == pytest.approx(2e9, rel=1e-3)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.5, 0, 1e-9)


def test_duty_known_and_not_swapped():
    t, v = square(1e9, 0.3, 20e-9)
    assert duty_pct(t, v, 0.6, 0, 20e-9) == pytest.approx(30.0, abs=0.5)
    assert duty_pct(t, 1.2 - v, 0.6, 0, 20e-9) == pytest.approx(70.0, abs=0.5)


# POWER

def test_power_sign_and_size():
    t = np.linspace(0, 1e-6, 1001)
    assert supply_power(t, np.full_like(t, -2e-3), 3.3, 0, 1e-6) == pytest.approx(6.6e-3)
    assert supply_power(t, np.full_like(t, 1e-3), 1.2, 0, 1e-6) == pytest.approx(-1.2e-3)


def test_power_averages_a_pulse():
    t = np.linspace(0, 1e-6, 100001)
    i = np.where(t < 0.25e-6, -4e-3, 0.0)
    assert supply_power(t, i, 1.0, 0, 1e-6) == pytest.approx(1e-3, rel=1e-3)


def test_power_window_outside_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        supply_power(t, np.zeros_like(t), 1.0, 0, 2e-6)


# WORST AND PPM

def test_worst_in_both_orders():
    assert worst({"q1": 1.1, "q2": 1.3}) == ("q2", 1.3)
    assert worst({"q2": 1.3, "q1": 1.1}) == ("q2", 1.3)
    assert worst({"q1": 1.3, "q2": 1.1}) == ("q1", 1.3)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"q1": float("nan")})


def test_ppm_sign():
    assert ppm(3.2e9 + 3200, 3.2e9) == pytest.approx(1.0)
    assert ppm(3.2e9 - 6400, 3.2e9) == pytest.approx(-2.0)


# FILES

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 3 4\n")
    data = load_wrdata(str(path))
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert data["v(a)"] == pytest.approx([1, 3])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(str(path))
