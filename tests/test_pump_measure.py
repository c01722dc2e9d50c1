import numpy as np
import pytest

from scripts import pump_measure
from scripts.measure import MeasureError
from scripts.pump_measure import charge_per_cycle, cycle_offsets, measure, segments, zero_crossing

T_REF = 8e-9
C1 = 22e-12
DECK_OFFSETS = [-40 + 40 * number for number in range(pump_measure.OFFSETS)]


def run(offsets_ps, gain_fc_per_ps=0.05, zero_ps=23.0, cycles=8, lead=2, boost=8, c1=C1, settle_fc=0.0,
        vtune_start=1.55, drift_fc=0.0, drifting=None, div_high=0.5):
    """An open-loop run as the deck makes it: each cycle moves vtune - cm by gain (offset - zero) / C1 after
    the ref edge, and every offset after the first opens with a boost cycle."""
    plan = []  # offset, segment and cycle within the segment of every ref cycle
    for segment, offset in enumerate(offsets_ps):
        if segment == 0:
            plan += [(offset, segment, number) for number in range(lead + cycles)]
        else:
            plan.append((offset + boost * (offset - offsets_ps[segment - 1]), segment, 0))
            plan += [(offset, segment, number) for number in range(1, cycles)]
    step = 10e-12
    edge = 80e-12
    t = np.arange(0, (len(plan) + 2) * T_REF, step)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    held = np.zeros_like(t)
    for number in range(len(plan) + 1):
        rise = 2e-9 + number * T_REF
        ref += np.clip((t - rise + edge / 2) / edge, 0, 1) - np.clip((t - rise - T_REF / 2 + edge / 2) / edge, 0, 1)
        if number == len(plan):
            continue
        offset_ps, segment, within = plan[number]
        offset = offset_ps * 1e-12
        div += (np.clip((t - rise - offset + edge / 2) / edge, 0, 1)
                - np.clip((t - rise - offset - div_high * T_REF + edge / 2) / edge, 0, 1))
        charge = gain_fc_per_ps * (offset_ps - zero_ps) * 1e-15
        if within < 3 or (segment == 0 and within < lead + 3):
            charge += settle_fc * 1e-15
        if drifting is None or segment in drifting:
            charge += drift_fc * 1e-15 * max(within - (lead if segment == 0 else 0), 0) / cycles
        held += charge / c1 * np.clip((t - rise - 0.3e-9) / 0.2e-9, 0, 1)
    return {
        "time": t,
        "v(ref)": 1.2 * ref,
        "v(div_clk)": 1.2 * div,
        "v(vtune)": vtune_start + held,
        "v(xcpf.cm)": np.full_like(t, 1.5),
        "c1": np.full_like(t, c1),
    }


def write(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# KNOWN ANSWER

def test_zero_crossing_slope_and_charges():
    figures = measure(run([-40, -20, 0, 20, 40, 60]))
    assert figures["spe_ps"] == pytest.approx(23.0, abs=0.3)
    assert figures["slope_fc_per_ps"] == pytest.approx(0.05, rel=0.02)
    assert figures["q_p0_fc"] == pytest.approx(-1.15, rel=0.02)
    assert figures["q_m40_fc"] == pytest.approx(-3.15, rel=0.02)
    assert figures["q_p60_fc"] == pytest.approx(1.85, rel=0.02)


def test_negative_error_and_descending_offsets():
    up = measure(run([-60, -30, 0, 30], zero_ps=-17.0))
    down = measure(run([30, 0, -30, -60], zero_ps=-17.0))
    assert up["spe_ps"] == pytest.approx(-17.0, abs=0.3)
    assert down["spe_ps"] == pytest.approx(-17.0, abs=0.3)


def test_falling_offsets_of_the_deck():
    figures = measure(run([30, -15, -60], zero_ps=-31.0, lead=5), offsets_expected=3)
    assert figures["spe_ps"] == pytest.approx(-31.0, abs=0.3)
    assert figures["q_p30_fc"] == pytest.approx(3.05, rel=0.02)
    assert figures["q_m60_fc"] == pytest.approx(-1.45, rel=0.02)


def test_first_offset_counts_only_beside_the_crossing():
    far = measure(run([30, -15, -60], zero_ps=-31.0, lead=5, drift_fc=2.0, drifting={0}), offsets_expected=3)
    assert far["spe_ps"] == pytest.approx(-31.0, abs=0.3)
    with pytest.raises(MeasureError):
        measure(run([30, -15, -60], zero_ps=4.0, lead=5, drift_fc=2.0, drifting={0}), offsets_expected=3)


def test_charge_follows_c1():
    small = measure(run([-40, 0, 40, 80], c1=11e-12))
    large = measure(run([-40, 0, 40, 80], c1=22e-12))
    assert small["q_m40_fc"] == pytest.approx(large["q_m40_fc"], rel=0.02)
    assert small["spe_ps"] == pytest.approx(23.0, abs=0.3)


def test_rising_edges_of_div_clk_set_the_offset():
    figures = measure(run([-40, 0, 40, 80], div_high=0.3))
    assert figures["spe_ps"] == pytest.approx(23.0, abs=0.3)


def test_common_motion_of_vtune_and_cm_is_ignored():
    data = run([-40, 0, 40, 80])
    data["v(vtune)"] = data["v(vtune)"] + 1e5 * data["time"]
    data["v(xcpf.cm)"] = data["v(xcpf.cm)"] + 1e5 * data["time"]
    figures = measure(data)
    assert figures["spe_ps"] == pytest.approx(23.0, abs=0.3)
    assert figures["q_p0_fc"] == pytest.approx(-1.15, rel=0.02)


def test_boost_cycle_and_the_two_after_it_are_left_out():
    figures = measure(run([-40, 0, 40, 80], settle_fc=5.0), offsets_expected=4)
    assert figures["spe_ps"] == pytest.approx(23.0, abs=0.3)
    assert figures["q_p0_fc"] == pytest.approx(-1.15, rel=0.02)


def test_a_third_unsettled_cycle_is_seen():
    data = run([-40, 0, 40, 80], settle_fc=5.0, cycles=7)
    assert measure(data)["q_p0_fc"] == pytest.approx(-1.15, rel=0.02)
    shifted = run([-40, 0, 40, 80], settle_fc=5.0, cycles=6)
    with pytest.raises(MeasureError):
        measure(shifted, offsets_expected=4)


# REFUSED RUNS

def test_reversed_sign_fails():
    with pytest.raises(MeasureError):
        measure(run([-40, 0, 40, 80], gain_fc_per_ps=-0.05))


def test_no_bracket_fails():
    with pytest.raises(MeasureError):
        measure(run([-40, -20, 0], zero_ps=50.0))


def test_vtune_at_a_rail_fails():
    with pytest.raises(MeasureError):
        measure(run([-40, 0, 40, 80], vtune_start=2.65))


def test_missing_vector_fails():
    data = run([-40, 0, 40])
    del data["v(xcpf.cm)"]
    with pytest.raises(MeasureError):
        measure(data)


def test_unsettled_charge_is_printed_and_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pump.dat", run(DECK_OFFSETS, drift_fc=2.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("# refused: ") for line in lines)
    printed = dict(line.removeprefix("# refused: ").split(" = ") for line in lines)
    assert float(printed["drift_ps"]) == pytest.approx(2 * 2.0 / 8 / 0.05, rel=0.05)
    assert "spe_ps" in printed


def test_settled_run_has_no_drift():
    assert measure(run([-40, 0, 40, 80]))["drift_ps"] == pytest.approx(0.0, abs=0.01)


def test_only_drift_next_to_the_crossing_counts():
    far = measure(run([-40, 0, 40, 80], drift_fc=2.0, drifting={3}))
    assert far["drift_ps"] == pytest.approx(0.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure(run([-40, 0, 40, 80], drift_fc=2.0, drifting={2}))


def test_short_segments_fail():
    with pytest.raises(MeasureError):
        measure(run([-40, 0, 40, 80], cycles=5))


def test_boost_cycles_are_not_offsets():
    figures = measure(run([-40, 0, 40, 80], boost=8), offsets_expected=4)
    assert sorted(name for name in figures if name.startswith("q_")) == ["q_m40_fc", "q_p0_fc", "q_p40_fc", "q_p80_fc"]
    assert measure(run([-40, 0, 40, 80], boost=0), offsets_expected=4)["spe_ps"] == pytest.approx(23.0, abs=0.3)


# PIECES

def test_zero_crossing_in_either_order():
    assert zero_crossing([-20e-12, 20e-12], [-1e-15, 3e-15])[0] == pytest.approx(-10e-12)
    assert zero_crossing([20e-12, -20e-12], [3e-15, -1e-15])[0] == pytest.approx(-10e-12)
    with pytest.raises(MeasureError):
        zero_crossing([-20e-12, 20e-12], [3e-15, -1e-15])
    with pytest.raises(MeasureError):
        zero_crossing([0, 0], [-1e-15, 1e-15])


def test_two_rising_crossings_fail():
    with pytest.raises(MeasureError):
        zero_crossing([0, 1e-11, 2e-11, 3e-11, 4e-11], [-1e-15, 1e-15, -1e-15, 1e-15, 2e-15])


def test_offsets_pair_the_nearest_edge():
    index, offsets = cycle_offsets([0, 8e-9, 16e-9], [30e-12, 8e-9 - 40e-12, 16e-9 + 5e-9])
    assert list(index) == [0, 1]
    assert offsets == pytest.approx([30e-12, -40e-12])


def test_segments_split_on_a_step():
    index = np.arange(20)
    offsets = np.r_[np.zeros(10), np.full(10, 20e-12)]
    assert segments(index, offsets, min_cycles=8) == [(0, 9), (10, 19)]
    assert len(segments(np.arange(40), np.r_[np.zeros(20), np.full(20, 20e-12)])) == 2


def test_charge_needs_a_closing_edge():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, np.zeros_like(t), np.arange(10) * 8e-9 + 2e-9, 9, C1)


# FILES

def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pump.dat", run(DECK_OFFSETS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spe_ps"]) == pytest.approx(23.0, abs=0.3)


def test_main_fails_on_a_run_cut_short(tmp_path, monkeypatch):
    write(tmp_path / "pump.dat", run(DECK_OFFSETS[:-1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 1


def test_main_prints_charges_and_fails_without_a_crossing(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pump.dat", run(DECK_OFFSETS, zero_ps=200.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 1
    printed = capsys.readouterr().out
    assert "# refused: q_m40_fc = " in printed
    assert "spe_ps" not in printed


def test_main_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert pump_measure.main() == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    write(tmp_path / "pump.dat", run(DECK_OFFSETS))
    lines = (tmp_path / "pump.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "pump.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_measure.main() == 1
