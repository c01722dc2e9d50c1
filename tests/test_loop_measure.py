import numpy as np
import pytest

from model.loop import Loop, mash_sequence
from scripts import loop_measure
from benches import loop_bench, op_bench
from scripts.measure import MeasureError


# LOCK ERROR
def test_lock_ppm_known_offset():
    t = np.linspace(0, 4e-6, 4001)
    deviation = 3.2e9 * 25e-6 * t
    assert loop_measure.lock_ppm(t, deviation, 3.2e9, 2e-6, 4e-6) == pytest.approx(25.0, rel=1e-3)


def test_lock_ppm_is_magnitude_below_target():
    t = np.linspace(0, 4e-6, 4001)
    deviation = -3.2e9 * 8e-6 * t
    assert loop_measure.lock_ppm(t, deviation, 3.2e9, 2e-6, 4e-6) == pytest.approx(8.0, rel=1e-3)


def test_lock_ppm_uses_the_window():
    t = np.linspace(0, 4e-6, 4001)
    offset = np.where(t < 2e-6, 0.1e9, 0.0)
    deviation = np.concatenate(([0], np.cumsum(offset[1:] * np.diff(t))))
    assert loop_measure.lock_ppm(t, deviation, 3.2e9, 2.1e-6, 4e-6) < 0.01
    assert loop_measure.lock_ppm(t, deviation, 3.2e9, 0.0, 1.9e-6) == pytest.approx(31250, rel=1e-3)


def test_lock_ppm_window_outside_raises():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        loop_measure.lock_ppm(t, t * 0.0, 3.2e9, 0.5e-6, 2e-6)


def test_lock_ppm_garbled_raises():
    t = np.linspace(0, 1e-6, 11)
    deviation = t * 1e3
    deviation[4] = np.nan
    with pytest.raises(MeasureError):
        loop_measure.lock_ppm(t, deviation, 3.2e9, 0, 1e-6)


# OSCILLATOR TABLE
VOLTS = np.round(np.arange(0.5, 2.61, 0.1), 2)


def test_lock_voltage_and_gain_of_a_line():
    hertz = 3.1e9 + 50e6 * (VOLTS - 0.5)
    assert loop_measure.lock_voltage(VOLTS, hertz, 3.15e9) == pytest.approx(1.5, abs=1e-9)
    assert loop_measure.local_gain(VOLTS, hertz, 1.5) == pytest.approx(50e6, rel=1e-9)


def test_lock_voltage_takes_the_rising_segment():
    hertz = np.where(VOLTS < 1.6, 3.1e9 + 100e6 * (VOLTS - 0.5), 3.21e9 - 20e6 * (VOLTS - 1.6))
    assert loop_measure.lock_voltage(VOLTS, hertz, 3.2e9) == pytest.approx(1.5, abs=1e-9)


def test_lock_voltage_out_of_reach_raises():
    hertz = 3.1e9 + 50e6 * (VOLTS - 0.5)
    with pytest.raises(MeasureError):
        loop_measure.lock_voltage(VOLTS, hertz, 3.3e9)
    with pytest.raises(MeasureError):
        loop_measure.lock_voltage(VOLTS[:-1], hertz, 3.15e9)


def test_local_gain_outside_raises():
    with pytest.raises(MeasureError):
        loop_measure.local_gain(VOLTS, 3.1e9 + 50e6 * VOLTS, 2.9)


def test_neighbour_bands_both_orders():
    centres = {0: 3.30e9, 1: 3.25e9, 2: 3.21e9, 3: 3.17e9, 4: 3.12e9}
    assert loop_measure.neighbour_bands(centres, 3.2e9) == [2, 3]
    reversed_order = dict(reversed(list(centres.items())))
    assert loop_measure.neighbour_bands(reversed_order, 3.2e9) == [2, 3]
    assert loop_measure.neighbour_bands(centres, 3.4e9) == [0]
    with pytest.raises(MeasureError):
        loop_measure.neighbour_bands({}, 3.2e9)


def test_best_band_nearest_the_middle_both_orders():
    near = (VOLTS, 3.2e9 + 50e6 * (VOLTS - 1.45))
    far = (VOLTS, 3.2e9 + 50e6 * (VOLTS - 2.2))
    assert loop_measure.best_band({2: far, 3: near}, 3.2e9, 1.55) == (3, pytest.approx(1.45))
    assert loop_measure.best_band({3: near, 2: far}, 3.2e9, 1.55) == (3, pytest.approx(1.45))
    short = (VOLTS, 3.0e9 + 0 * VOLTS + 1e6 * VOLTS)
    assert loop_measure.best_band({1: short, 2: far}, 3.2e9, 1.55)[0] == 2
    with pytest.raises(MeasureError):
        loop_measure.best_band({1: short}, 3.2e9, 1.55)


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



# TEN-CYCLE FIGURES
TEN_MODULI = [25, 25, 27, 25, 25, 27, 25, 25, 27, 25]
TEN_F = 3.2e9                  # mean modulus 25.6 at 3.2 GHz keeps the divider on the reference
REF_FIRST = 10e-9
LAG = 0.5e-9
SLOPE = -2e6                   # V/s of vtune after the first reference edge


class TenSetup:
    vdd, vddd = 3.3, 1.2


def pulses(t, rises, width, high):
    """Logic high for width after each rise, with 10 ps ramps."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / 10e-12, 0, 1) - np.clip((t - rise - width) / 10e-12, 0, 1)
    return high * v


def ten_case(logged=TEN_MODULI):
    t = np.arange(0, REF_FIRST + 10 * loop_bench.TREF + 1.5e-9, 1e-12)
    div_first = REF_FIRST + LAG
    div_edges = div_first + np.concatenate(([0], np.cumsum(TEN_MODULI))) / TEN_F
    ref_edges = REF_FIRST + np.arange(11) * loop_bench.TREF
    phase = 2 * np.pi * TEN_F * (t - div_first) - np.pi / 2
    clock = pulses(t, np.arange(1e-9, t[-1], 2e-9), 0.8e-9, 1.2)
    data = {"time": t, "v(ref_in)": pulses(t, ref_edges, 3e-9, 1.2), "v(div_clk)": pulses(t, div_edges, 3e-9, 1.2),
            "v(xtop.lp)": 0.5 * np.sin(phase), "v(xtop.ln)": -0.5 * np.sin(phase),
            "v(xtop.vtune)": 1.5 + SLOPE * np.clip(t - REF_FIRST, 0, None), "v(clk_out)": clock,
            "i(vvdda)": np.full_like(t, -10e-3), "vvddd#branch": np.full_like(t, -2e-3),
            "v(c1)": 2.0 + 3.0 * (t < 5e-9), "v(e1)": 0.8 - 0.2 * np.sin(2 * np.pi * 1e8 * t), "v(c2)": np.full_like(t, 1.3)}
    log = np.array([[edge + 5e-12, modulus] for edge, modulus in zip(div_edges, logged)], dtype=object)
    return data, log, ref_edges, div_edges


def test_ten_figures_known():
    data, log, ref_edges, div_edges = ten_case()
    npn = {"xq1": ("c1", "b", "e1"), "xq2": ("c2", "b", "0")}
    details = loop_bench.ten_figures(TenSetup(), data, log, npn, REF_FIRST)
    figures = details["figures"]
    assert figures["count_error"] == 0
    assert list(details["counts"]) == TEN_MODULI
    errors = div_edges[:10] - ref_edges[:10]
    assert details["errors"] == pytest.approx(errors, abs=1e-12)
    assert details["errors"][0] == pytest.approx(LAG, abs=1e-12)
    assert details["measured"] == pytest.approx(SLOPE * 9.5 * loop_bench.TREF, rel=1e-3)
    last = (REF_FIRST + 9 * loop_bench.TREF, REF_FIRST + 10 * loop_bench.TREF)
    predicted = Loop().vtune_change(errors, ref_edges[:10], *last)
    assert predicted > 0
    assert figures["correction_ratio"] == pytest.approx(SLOPE * 9.5 * loop_bench.TREF / predicted, rel=1e-3)
    assert figures["correction_ratio"] < 0
    assert figures["power_mw"] == pytest.approx(33.0 + 2.4, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert (details["worst_device"], figures["vce_max_v"]) == ("xq1", pytest.approx(1.4, abs=1e-3))


def test_ten_figures_worst_vce_both_orders():
    data, log, _, _ = ten_case()
    data["v(c2)"] = np.full_like(data["time"], 1.6)
    for npn in ({"xq1": ("c1", "b", "e1"), "xq2": ("c2", "b", "0")}, {"xq2": ("c2", "b", "0"), "xq1": ("c1", "b", "e1")}):
        details = loop_bench.ten_figures(TenSetup(), data, log, npn, REF_FIRST)
        assert (details["worst_device"], details["figures"]["vce_max_v"]) == ("xq2", pytest.approx(1.6))


def test_ten_figures_miscount():
    data, log, _, _ = ten_case(logged=[25, 25, 25, 25, 25, 27, 25, 25, 27, 25])
    figures = loop_bench.ten_figures(TenSetup(), data, log, {"xq2": ("c2", "b", "0")}, REF_FIRST)["figures"]
    assert figures["count_error"] == 2


def test_ten_figures_missing_inputs_fail():
    data, log, _, _ = ten_case()
    del data["vvddd#branch"]
    with pytest.raises(MeasureError):
        loop_bench.ten_figures(TenSetup(), data, log, {"xq2": ("c2", "b", "0")}, REF_FIRST)
    data, log, _, _ = ten_case()
    data["v(div_clk)"] = np.where(data["time"] < 60e-9, data["v(div_clk)"], 0.0)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.ten_figures(TenSetup(), data, log, {"xq2": ("c2", "b", "0")}, REF_FIRST)
    data, log, _, _ = ten_case()
    with pytest.raises(MeasureError):
        loop_bench.ten_figures(TenSetup(), data, log[:3], {"xq2": ("c2", "b", "0")}, REF_FIRST)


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


def test_offset_error_ramps_then_returns():
    loop = Loop()
    t = np.arange(0, 20e-6, 1e-9)
    lead = loop.offset_error(3.2e6, t)
    assert lead[10] == pytest.approx(1e-3 * 10e-9, rel=0.02)
    assert 100e-12 < np.max(lead) < 2e-9
    assert abs(lead[-1]) < 1e-12
    assert loop.offset_error(-3.2e6, t)[10] == pytest.approx(-lead[10])


def test_pull_in_time_without_offset_is_the_settling_time():
    loop = Loop()
    assert loop.pull_in_time(200e-12, 0.0, 1e-6, 5.0) == pytest.approx(loop.settling_time(200e-12, 1e-6, 5.0))


def test_pull_in_time_holds_the_limit_after_it():
    loop = Loop()
    after = loop.pull_in_time(0.0, 16e6, 1e-6, 5.0)
    assert 4e-6 < after < 8e-6
    t = np.arange(0, after + 4e-6, 5e-9)
    lead = loop.offset_error(16e6, t)
    span = 200
    ppm = np.abs(lead[span:] - lead[:-span]) / 1e-6 * 1e6
    ends = t[span:]
    assert np.max(ppm[ends >= after]) < 5.0
    assert np.max(ppm[(ends > after - 0.5e-6) & (ends < after)]) > 4.5


def test_pull_in_time_either_sign_and_growing():
    loop = Loop()
    up = loop.pull_in_time(200e-12, 16e6, 1e-6, 5.0)
    down = loop.pull_in_time(200e-12, -16e6, 1e-6, 5.0)
    assert up == pytest.approx(down)
    assert up > loop.pull_in_time(200e-12, 2e6, 1e-6, 5.0) > loop.settling_time(200e-12, 1e-6, 5.0)


def test_pull_in_time_short_horizon_raises():
    with pytest.raises(ValueError):
        Loop().pull_in_time(200e-12, 16e6, 1e-6, 5.0, horizon_s=4e-6)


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


# BREAKDOWN NETS
NETLIST = """* cells
.subckt vco vtune lp ln out VDDA VSS
XQ1 lp ln tail VSS npn13G2 Nx=4
XQ2 ln lp tail VSS npn13G2 Nx=4
XQ3 VDDA lp out VSS npn13G2 Nx=2
R1 tail VSS 100
.ends
.subckt div inp inn clk VDDA VSS
XQ1 VDDA inp
+ e1 VSS npn13G2 Nx=1
.ends
"""
TOP = """.subckt subfracsyn ref clk vtune VDDA VSS
xvco vtune lp ln divp VDDA VSS vco
xdiv divp lp clk VDDA VSS div
.ends subfracsyn
"""


def test_npn_terminals_maps_ports_and_inner_nets():
    found = loop_measure.npn_terminals(NETLIST, TOP, ["ref_in", "div_clk", "tune", "vdda", "0"])
    assert found["xtop.xvco.xq1"] == ("xtop.lp", "xtop.ln", "xtop.xvco.tail")
    assert found["xtop.xvco.xq3"] == ("vdda", "xtop.lp", "xtop.divp")
    assert found["xtop.xdiv.xq1"] == ("vdda", "xtop.divp", "xtop.xdiv.e1")
    assert len(found) == 4


def test_npn_terminals_missing_device_fails():
    nested = NETLIST + ".subckt cell a b\nXQ9 a b 0 0 npn13G2 Nx=1\n.ends\n"
    with pytest.raises(MeasureError):
        loop_measure.npn_terminals(nested, TOP, ["ref_in", "div_clk", "tune", "vdda", "0"])
    with pytest.raises(MeasureError):
        loop_measure.npn_terminals(NETLIST, TOP, ["ref_in", "div_clk", "vdda", "0"])
    with pytest.raises(MeasureError):
        loop_measure.npn_terminals(NETLIST, TOP.replace("subfracsyn", "other"), ["a", "b", "c", "d", "e"])


# SIMULATOR EFFORT
RUSAGE_TEXT = """Total iterations = 5000
Transient iterations = 4110
Circuit Equations = 2316
Accepted timepoints = 2056
Rejected timepoints = 150
Total analysis time (seconds) = 120.5
Transient analysis time = 100.25
Transient load time = 80.0
"""


def test_read_rusage():
    usage = loop_measure.read_rusage(RUSAGE_TEXT)
    assert usage["accepted"] == 2056 and usage["rejected"] == 150
    assert usage["total_s"] - usage["transient_s"] == pytest.approx(20.25)


def test_read_rusage_missing_fails():
    with pytest.raises(MeasureError):
        loop_measure.read_rusage(RUSAGE_TEXT.replace("Rejected timepoints = 150\n", ""))
    with pytest.raises(MeasureError):
        loop_measure.read_rusage(RUSAGE_TEXT.replace("= 150", "= many"))


# OP BENCH
def test_op_figures():
    values = op_bench.read_figures("idda_ma = 12.5\niddd_ma = 0.75\n")
    assert values == {"idda_ma": 12.5, "iddd_ma": 0.75}
    with pytest.raises(op_bench.BenchError):
        op_bench.read_figures("idda_ma = 12.5\n")
    with pytest.raises(op_bench.BenchError):
        op_bench.read_figures("idda_ma = nan\niddd_ma = 0.75\n")
    with pytest.raises(op_bench.BenchError):
        op_bench.read_figures("idda_ma = \niddd_ma = 0.75\n")

