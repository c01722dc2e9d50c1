import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import vco_bench as bench  # noqa: E402
from scripts.measure import MeasureError, load_wrdata, worst  # noqa: E402

VOLTS = np.array([0.5, 0.7, 0.9, 1.55, 2.2, 2.4, 2.6])


def kinked(volts, knee, below, above):
    volts = np.asarray(volts, dtype=float)
    return 3.2e9 + below * (np.minimum(volts, knee) - 0.5) + above * np.maximum(volts - knee, 0.0)


# SLOPE
def test_kvco_of_a_line():
    freqs = 3.2e9 + 45e6 * (VOLTS - 1.5)
    assert bench.kvco(VOLTS, freqs) == pytest.approx(45e6, rel=1e-9)


def test_kvco_keeps_its_sign():
    freqs = 3.2e9 - 30e6 * (VOLTS - 1.5)
    assert bench.kvco(VOLTS, freqs) == pytest.approx(-30e6, rel=1e-9)


def test_kvco_uses_the_trim_points():
    freqs = np.where(VOLTS <= 0.9, 3.1e9, 3.1e9 + 100e6 * (VOLTS - 0.9))
    freqs[VOLTS > 2.2] = 3.1e9 + 130e6
    assert bench.kvco(VOLTS, freqs) == pytest.approx(100e6, rel=1e-9)


def test_kvco_outside_the_table_raises():
    with pytest.raises(MeasureError):
        bench.kvco(VOLTS[5:], 3.2e9 + 45e6 * VOLTS[5:])


def test_spread_of_a_kink():
    freqs = kinked(VOLTS, 1.55, 40e6, 60e6)
    assert bench.kvco_spread_pct(VOLTS, freqs) == pytest.approx(20.0, rel=1e-9)


def test_spread_ignores_points_outside_the_range():
    freqs = 3.2e9 + 50e6 * VOLTS
    freqs[VOLTS == 0.5] -= 20e6
    freqs[VOLTS == 2.6] += 20e6
    assert bench.kvco_spread_pct(VOLTS, freqs) == pytest.approx(0.0, abs=1e-9)


def test_local_gains_of_a_kink():
    least, largest = bench.local_gains(VOLTS, kinked(VOLTS, 1.55, 40e6, 60e6))
    assert least == pytest.approx(40e6, rel=1e-9)
    assert largest == pytest.approx(60e6, rel=1e-9)


def test_local_gains_ignore_steps_outside_the_range():
    freqs = 3.2e9 + 50e6 * VOLTS
    freqs[VOLTS <= 0.6] -= 30e6
    freqs[VOLTS >= 2.5] += 90e6
    assert bench.local_gains(VOLTS, freqs) == pytest.approx((50e6, 50e6), rel=1e-9)


def test_local_gains_in_either_order():
    freqs = kinked(VOLTS, 1.55, 70e6, 20e6)
    forward = bench.local_gains(VOLTS, freqs)
    backward = bench.local_gains(VOLTS[::-1], freqs[::-1])
    assert forward == pytest.approx((20e6, 70e6), rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_local_gains_keep_a_negative_slope():
    freqs = 3.2e9 + 30e6 * VOLTS
    freqs[VOLTS >= 2.2] = freqs[VOLTS == 1.55][0] - 13e6
    least, largest = bench.local_gains(VOLTS, freqs)
    assert least == pytest.approx(-20e6, rel=1e-6)
    assert largest == pytest.approx(30e6, rel=1e-6)


def test_local_gains_refuse_short_or_garbled_tables():
    with pytest.raises(MeasureError):
        bench.local_gains(VOLTS[VOLTS < 1.5], 3.2e9 + 40e6 * VOLTS[VOLTS < 1.5])
    freqs = 3.2e9 + 40e6 * VOLTS
    freqs[3] = float("nan")
    with pytest.raises(MeasureError):
        bench.local_gains(VOLTS, freqs)
    with pytest.raises(MeasureError):
        bench.local_gains(VOLTS, freqs[:-1])


def test_points_hold_the_range_trim_and_flatness_ends():
    for table in (bench.TABLE, bench.VTUNE):
        for volts in (0.5, 2.6, bench.KVCO_LOW, bench.KVCO_HIGH, bench.FLAT_LOW, bench.FLAT_HIGH):
            assert np.any(np.isclose(table, volts))
        assert np.all(np.diff(table) > 0)
        inside = (table >= bench.FLAT_LOW) & (table <= bench.FLAT_HIGH)
        assert inside.sum() >= 3


# BANDS
def test_overlap_known_answer():
    bands = {0: [3.06e9, 3.16e9], 1: [3.00e9, 3.10e9]}
    assert bench.overlap_pct(bands) == pytest.approx(40.0)


def test_overlap_uses_the_narrower_band():
    bands = {0: [3.05e9, 3.25e9], 1: [3.00e9, 3.10e9]}
    assert bench.overlap_pct(bands) == pytest.approx(50.0)


def test_overlap_picks_the_least_in_either_order():
    first = {0: [3.16e9, 3.26e9], 1: [3.08e9, 3.18e9], 2: [3.00e9, 3.10e9]}
    second = dict(reversed(list(first.items())))
    assert bench.overlap_pct(first) == pytest.approx(20.0)
    assert bench.overlap_pct(second) == pytest.approx(20.0)


def test_overlap_of_a_gap_is_negative():
    bands = {0: [3.20e9, 3.30e9], 1: [3.00e9, 3.10e9]}
    assert bench.overlap_pct(bands) == pytest.approx(-100.0)


def test_span_refuses_missing_points():
    with pytest.raises(MeasureError):
        bench.span([3.2e9])
    with pytest.raises(MeasureError):
        bench.span([3.2e9, float("nan")])


# WAVEFORMS
def sine_data(f_hz=3.2e9, peak=0.3, mode=2.25, stop=60e-9):
    t = np.arange(0, stop, 6e-12)
    wave = peak * np.sin(2 * np.pi * f_hz * t)
    data = {"time": t}
    for name, sign in (("divp", 1), ("divn", -1), ("outp", 1), ("outn", -1)):
        data[f"v({name})"] = mode + sign * wave
    return data


def test_band_frequencies_known_answer():
    data = sine_data(3.2e9)
    freqs = bench.band_frequencies(data, 0.0, [(10e-9, 30e-9), (30e-9, 50e-9)])
    assert freqs == pytest.approx([3.2e9, 3.2e9], rel=1e-4)


def test_band_frequencies_without_oscillation_raises():
    data = sine_data(3.2e9)
    data["v(divn)"] = data["v(divp)"] + 0.5
    with pytest.raises(MeasureError):
        bench.band_frequencies(data, 0.0, [(10e-9, 30e-9)])


def test_output_levels_known_answer():
    data = sine_data(peak=0.3, mode=2.25)
    data["v(outn)"] = 2.1 + 0.2 * np.sin(2 * np.pi * 3.2e9 * data["time"])
    peak, low, high = bench.output_levels(data, [(10e-9, 50e-9)])
    assert peak == pytest.approx(0.2, abs=2e-3)
    assert low == pytest.approx(2.1, abs=2e-3)
    assert high == pytest.approx(2.25, abs=2e-3)


def test_wave_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(divp) v(divn)\n0 1 2\n1e-12 1\n")
    with pytest.raises(MeasureError):
        load_wrdata(garbled)


# LOG
LOG = """
STRESS xq1 0.99 -0.05
STRESS xq3 1.21 0.31
SUPPLY 0.0082 2.9e-10
"""


def test_parse_log_known_answer():
    vce, vbr, supply = bench.parse_log(LOG)
    assert vce == {"xq1": 0.99, "xq3": 1.21}
    assert vbr == {"xq1": -0.05, "xq3": 0.31}
    assert supply == (0.0082, 2.9e-10)


def test_parse_log_garbled_or_missing_raises():
    with pytest.raises(MeasureError):
        bench.parse_log("STRESS xq1 0.99\nSUPPLY 1 2\n")
    with pytest.raises(MeasureError):
        bench.parse_log("STRESS xq1 0.99 0.1\n")
    with pytest.raises(MeasureError):
        bench.parse_log("")


def test_worst_stress_in_either_order():
    assert worst({"band0.xq1": 0.99, "band7.xq3": 1.21}) == ("band7.xq3", 1.21)
    assert worst({"band7.xq3": 1.21, "band0.xq1": 0.99}) == ("band7.xq3", 1.21)


# NETLIST
NETLIST = """
.subckt vco vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn VDDA VDDD VSS
XQ1 lp ln tail VSS npn13G2 Nx=4
XQ3 vcf lp divp VSS npn13G2 Nx=2
XM1 tail nb VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=175
x30 lp ln vtune vk1 VSS vco_var
x34 lp ln vtune vk5 VSS vco_var
.ends
"""


def test_hbts_map_ports_and_inner_nets():
    hbts = bench.vco_hbts(NETLIST)
    assert hbts == {"xq1": ["lp", "ln", "xvco.tail"], "xq3": ["xvco.vcf", "lp", "divp"]}


def test_hbts_without_the_cell_raises():
    with pytest.raises(bench.BenchError):
        bench.vco_hbts(NETLIST.replace(".subckt vco", ".subckt other"))


def tuning_at(expression, time):
    return eval(expression.replace("tanh", "np.tanh"), {"np": np, "time": time})


def test_stimulus_settles_on_every_point():
    expression, stop = bench.stimulus()
    assert stop == pytest.approx(bench.windows()[-1][1])
    for (start, end), volts in zip(bench.windows(), bench.VTUNE):
        levels = [tuning_at(expression, time) for time in np.linspace(start - bench.T_SETTLE, end, 20)]
        assert levels == pytest.approx([volts] * 20, abs=1e-3)
    assert tuning_at(expression, 0.0) == pytest.approx(bench.VTUNE[0], abs=1e-6)


def test_varactor_gates_of_every_segment():
    gates = bench.vco_varactors(NETLIST)
    assert gates == ["xvco.x30.gp", "xvco.x30.gn", "xvco.x34.gp", "xvco.x34.gn"]


def test_varactors_missing_raise():
    with pytest.raises(bench.BenchError):
        bench.vco_varactors(NETLIST.replace("vco_var", "vco_bit"))


def test_windows_one_a_point_after_the_start():
    spans = bench.windows()
    assert len(spans) == len(bench.VTUNE)
    assert spans[0][0] == pytest.approx(bench.T_LEAD)
    for start, stop in spans:
        assert stop - start == pytest.approx(bench.T_MEASURE)
    for (_, stop), (following, _) in zip(spans[:-1], spans[1:]):
        assert following - stop == pytest.approx(bench.T_EDGE + bench.T_SETTLE)


def test_windows_read_the_lowest_and_highest_band():
    _, stop = bench.stimulus()
    for f_hz in (2.5e9, 3.45e9):
        data = sine_data(f_hz, stop=stop)
        assert bench.band_frequencies(data, 0.0, bench.windows()) == pytest.approx([f_hz] * len(bench.VTUNE), rel=1e-3)


# OXIDE
OXIDE_LOG = """
OXIDE xvco.x34.gp 3.12 2.55 3.64 3.87
OXIDE xvco.x30.gn 2.01 2.71 2.33 2.20
"""


def test_parse_oxide_known_answer():
    bulk, channel, bulk_all, channel_all = bench.parse_oxide(OXIDE_LOG)
    assert bulk == {"xvco.x34.gp": 3.12, "xvco.x30.gn": 2.01}
    assert channel == {"xvco.x34.gp": 2.55, "xvco.x30.gn": 2.71}
    assert bulk_all == {"xvco.x34.gp": 3.64, "xvco.x30.gn": 2.33}
    assert channel_all == {"xvco.x34.gp": 3.87, "xvco.x30.gn": 2.20}
    assert worst(channel_all) == ("xvco.x34.gp", 3.87)
    assert worst(bulk) == ("xvco.x34.gp", 3.12)
    assert worst(channel) == ("xvco.x30.gn", 2.71)


def test_parse_oxide_garbled_or_missing_raises():
    with pytest.raises(MeasureError):
        bench.parse_oxide("OXIDE xvco.x34.gp 3.12 2.55 3.64\n")
    with pytest.raises(MeasureError):
        bench.parse_oxide("OXIDE xvco.x34.gp $&gb 2.55 3.64 3.87\n")
    with pytest.raises(MeasureError):
        bench.parse_oxide(LOG)


def test_deck_saves_and_checks_every_gate():
    hbts = bench.vco_hbts(NETLIST)
    gates = bench.vco_varactors(NETLIST)
    text = bench.deck(3, 1.55, 3.4, "header.sp", "net.sp", hbts, gates, "wave.txt")
    for gate in gates:
        assert f"v({gate})" in text.split("save", 1)[1].splitlines()[0]
        assert f'echo "OXIDE {gate} ' in text
    assert f"meas tran gb max gbv from={bench.T_START:.6g}" in text
    names = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran gs")]
    assert len(names) == len(gates) == len(set(names))
    assert "Vb0 b0_src 0 {vddd * 1}" in text and "Vb2 b2_src 0 {vddd * 0}" in text
    assert "Vtune vt_src 0 1.5500" in text
    assert "Vdda vdda 0 3.4000" in text and "Vdda_vco vdda_vco 0 3.4000" in text
    assert f"tran {bench.TIME_STEP:g} {bench.T_START + bench.T_MEASURE:.6g} " in text


def test_deck_holds_no_inner_state():
    text = bench.deck(0, 0.5, 3.3, "header.sp", "net.sp", bench.vco_hbts(NETLIST), bench.vco_varactors(NETLIST), "w.txt")
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower() and " uic" not in text.lower()


# POINTS AND PUSHING
def test_points_of_every_band_start_with_the_table():
    for band in range(bench.BANDS):
        runs = bench.points(band)
        assert runs[:len(bench.TABLE)] == [(volts, 0.0) for volts in bench.TABLE]
        assert len(set(runs)) == len(runs)


def test_points_read_the_rails_and_pushing_in_their_bands():
    for band in range(bench.BANDS):
        extra = bench.points(band)[len(bench.TABLE):]
        rails = [(volts, 0.0) for volts in bench.RAILS] if band in bench.RAIL_BANDS else []
        pushes = [(volts, bench.PUSH_STEP) for volts in bench.PUSH_VTUNE] if band in bench.PUSH_BANDS else []
        assert extra == rails + pushes
    assert min(bench.RAILS) <= 0.05 and max(bench.RAILS) >= 3.0
    assert all(np.any(np.isclose(bench.TABLE, volts)) for volts in bench.PUSH_VTUNE)


def test_pushing_known_answer_and_sign():
    assert bench.pushing(3.2e9, 3.197e9, 0.1) == pytest.approx(-30e6, rel=1e-9)
    assert bench.pushing(3.197e9, 3.2e9, 0.1) == pytest.approx(30e6, rel=1e-9)
    assert bench.pushing(3.2e9, 3.197e9, 0.05) == pytest.approx(-60e6, rel=1e-9)


def test_pushing_refuses_missing_values():
    with pytest.raises(MeasureError):
        bench.pushing(3.2e9, float("nan"))
    with pytest.raises(MeasureError):
        bench.pushing(3.2e9, 3.1e9, 0.0)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    values = {0: -41e6, 7: 25e6, 3: -30e6}
    assert bench.largest_magnitude(values) == (0, -41e6)
    assert bench.largest_magnitude(dict(reversed(list(values.items())))) == (0, -41e6)
    assert bench.largest_magnitude({0: 20e6, 7: -10e6}) == (0, 20e6)
    with pytest.raises(MeasureError):
        bench.largest_magnitude({})


# REPORT
def table_frequency(band, volts):
    """A band plan with a kink at vt_mid: 40 MHz/V below, 50 MHz/V above."""
    return 3.0e9 + 50e6 * (7 - band) + 40e6 * (min(volts, 1.55) - 0.5) + 50e6 * max(volts - 1.55, 0.0)


def fake_run(folder, band, run, volts, offset):
    hertz = table_frequency(band, volts) - (30e6 if volts < 1 else 40e6) * offset
    t = np.arange(0, bench.T_START + bench.T_MEASURE, 4e-12)
    wave = 0.3 * np.sin(2 * np.pi * hertz * t)
    with open(folder / f"{bench.run_name(band, run)}.txt", "w") as handle:
        handle.write("time v(divp) v(divn) v(outp) v(outn)\n")
        for time, value in zip(t, wave):
            handle.write(f"{time:.6e} {2.2 + value:.6f} {2.2 - value:.6f} {2.2 + value:.6f} {2.2 - value:.6f}\n")
    channel = 3.35 - volts - offset
    return (f"STRESS xq1 {1.0 + 0.01 * band:.3f} -0.05\n"
            f"OXIDE xvco.x34.gp {3.3 - volts:.3f} {channel:.3f} 3.6 3.9\n"
            f"OXIDE xvco.x30.gp {3.3 - volts:.3f} {channel - 1.5:.3f} 3.6 2.3\n"
            "SUPPLY 0.008 1e-10\n")


def fake_logs(folder):
    return {(band, run): fake_run(folder, band, run, volts, offset)
            for band in range(bench.BANDS) for run, (volts, offset) in enumerate(bench.points(band))}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_report_of_a_known_band_plan(tmp_path, capsys):
    bench.report(tmp_path, fake_logs(tmp_path), 3.3, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["f_low_ghz"] == pytest.approx(table_frequency(7, 0.5) / 1e9, abs=2e-4)
    assert found["f_high_ghz"] == pytest.approx(table_frequency(0, 2.6) / 1e9, abs=2e-4)
    assert found["kvco_min_mhz_v"] == pytest.approx(40.0, abs=0.3)
    assert found["kvco_max_mhz_v"] == pytest.approx(50.0, abs=0.3)
    assert found["kvco_spread_pct"] == pytest.approx(100 * 5 / 45, abs=0.5)
    assert found["kvco_edge_min_mhz_v"] == pytest.approx(40.0, abs=0.3)
    assert found["pushing_low_mhz_v"] == pytest.approx(-30.0, abs=0.3)
    assert found["pushing_high_mhz_v"] == pytest.approx(-40.0, abs=0.3)
    assert found["var_gate_channel_max_v"] == pytest.approx(3.35 - min(bench.RAILS), abs=1e-3)
    assert found["var_gate_well_max_v"] == pytest.approx(3.3 - min(bench.RAILS), abs=1e-3)
    assert found["vce_max_v"] == pytest.approx(1.07, abs=1e-3)
    assert found["f_rail_low_ghz_band0"] == pytest.approx(table_frequency(0, min(bench.RAILS)) / 1e9, abs=2e-4)
    assert all("." not in name for name in found)


def test_report_fails_on_a_missing_wave(tmp_path):
    logs = fake_logs(tmp_path)
    (tmp_path / f"{bench.run_name(4, 3)}.txt").unlink()
    with pytest.raises(MeasureError):
        bench.report(tmp_path, logs, 3.3, 1.2)


def test_report_fails_on_a_missing_or_garbled_log(tmp_path):
    logs = fake_logs(tmp_path)
    del logs[(2, 1)]
    with pytest.raises(MeasureError):
        bench.report(tmp_path, logs, 3.3, 1.2)
    logs = fake_logs(tmp_path)
    logs[(5, 0)] = logs[(5, 0)].replace("SUPPLY 0.008 1e-10", "SUPPLY 0.008")
    with pytest.raises(MeasureError):
        bench.report(tmp_path, logs, 3.3, 1.2)


# RUNS
FAKE_NGSPICE = """#!/bin/sh
# a stand-in that refuses to start beside another and fails where the deck asks
[ -e ../running ] && echo "Error: another ngspice is running" && exit 1
touch ../running
sleep 0.05
grep -q "^vco band {bad} " "$2" && echo "Error: no convergence"
echo "$2" >> ../order
rm ../running
echo "ngspice-45 done"
"""


def fake_ngspice(tmp_path, monkeypatch, bad=-1):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.replace("{bad}", str(bad)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_points_run_one_at_a_time_in_order(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch)
    logs = bench.run_bands(folder, "header.sp", "net.sp", bench.vco_hbts(NETLIST), bench.vco_varactors(NETLIST), 3.3)
    expected = [(band, run) for band in range(bench.BANDS) for run in range(len(bench.points(band)))]
    assert list(logs) == expected
    order = (tmp_path / "order").read_text().split()
    assert order == [f"{bench.run_name(band, run)}.sp" for band, run in expected]


def test_failed_point_stops_the_run(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, bad=2)
    with pytest.raises(bench.BenchError, match="band 2 at 0.5 V"):
        bench.run_bands(folder, "header.sp", "net.sp", bench.vco_hbts(NETLIST), bench.vco_varactors(NETLIST), 3.3)
    assert len((tmp_path / "order").read_text().split()) == len(bench.points(0)) + len(bench.points(1)) + 1
