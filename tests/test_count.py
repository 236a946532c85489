import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import count  # noqa: E402

FIN = 2.5e9
VDD = 1.8
STEP = 5e-12
EDGE = 30e-12
CLK_TO_Q = 60e-12
OUT_DELAY = 450e-12
ASSERT_DELAY = 700e-12
RELEASE_DELAY = 400e-12
SETTLE = 10e-9


def ramp_wave(time, changes, low, high, start_high=False):
    """A logic waveform from a list of (instant, new level) with EDGE-long ramps."""
    level = high if start_high else low
    points_t, points_v = [time[0]], [level]
    for instant, rising in sorted(changes):
        target = high if rising else low
        points_t += [instant - EDGE / 2, instant + EDGE / 2]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def synthetic(labels, out_shift=None, drop_pulse=None, mc_changes=None, idd=(5.0e-3, 5.2e-3),
              fin=FIN, lead_periods=1):
    """A divider that behaves as the plan says: per output period, eight Q2 periods of four
    input cycles, the fifth one five cycles long when the period's label is 1."""
    cycle = 1.0 / fin
    q2_falls, labels_of_fall = [], []
    position = 4
    all_labels = [0] * lead_periods + list(labels)
    for label in all_labels:
        for index in range(8):
            q2_falls.append(position)
            labels_of_fall.append((label, index))
            position += 5 if (index == 4 and label) else 4
    q2_falls.append(position)
    labels_of_fall.append((0, 0))
    end = (position + 8) * cycle
    time = np.arange(0.0, end, STEP)
    vin = 0.2 * np.sin(2 * np.pi * fin * time)

    q2_changes, out_changes, mc5_changes = [], [], []
    for count_index, (fall, (label, index)) in enumerate(zip(q2_falls, labels_of_fall)):
        instant = fall * cycle + CLK_TO_Q
        q2_changes.append((instant, False))
        q2_changes.append((instant + 2 * cycle, True))
        if index == 0:
            shift = 0.0
            if out_shift and count_index // 8 in out_shift:
                shift = out_shift[count_index // 8]
            if drop_pulse is None or count_index // 8 != drop_pulse:
                out_changes.append((instant + OUT_DELAY + shift, True))
        if index == 4:
            out_changes.append((instant + OUT_DELAY, False))
        if label and index == 1:
            mc5_changes += [(instant + 300e-12, True), (instant + 450e-12, False)]  # ripple glitch
        if label and index == 3:
            mc5_changes.append((instant + ASSERT_DELAY, True))
        if label and index == 4:
            mc5_changes.append((instant + RELEASE_DELAY, False))

    out_rises = sorted(t for t, rising in out_changes if rising)
    if mc_changes is None:
        mc_changes = []
        previous = 0
        for number, label in enumerate(all_labels):
            if label != previous:
                mc_changes.append((out_rises[number] - 0.5 * 32 * cycle, bool(label)))
                previous = label
    wave = {
        "time": time,
        "vin": vin,
        "vsupply": np.full_like(time, VDD),
        "out": ramp_wave(time, out_changes, 0.0, VDD),
        "mc": ramp_wave(time, mc_changes, 0.0, VDD),
        "q2": ramp_wave(time, q2_changes, -0.2, 0.2, start_high=True),
        "mc5p": ramp_wave(time, mc5_changes, 0.0, VDD),
        "mc5n": VDD - ramp_wave(time, mc5_changes, 0.0, VDD),
    }
    current = np.full_like(time, idd[0])
    for number, label in enumerate(all_labels):
        if label and number + 1 < len(out_rises):
            current[(time >= out_rises[number]) & (time < out_rises[number + 1])] = idd[1]
    wave["idd"] = current
    return wave


def figures(lines):
    result = {}
    for line in lines:
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result


LABELS = [0, 0, 0, 1, 1, 1, 1, 0, 0]


# KNOWN SIGNAL
def test_counts_labels_and_current_read_right():
    got = figures(count.divide_figures(synthetic(LABELS), SETTLE, "rising"))
    assert got["n32"] == [32] * 5
    assert got["n33"] == [33] * 4
    assert got["idd_ma"] == pytest.approx([5.0, 5.2], abs=0.01)


def test_first_period_after_a_change_is_counted():
    periods, _edges, _period = count.measured_periods(synthetic(LABELS), SETTLE)
    labels = [p[3] for p in periods]
    counts = [p[2] for p in periods]
    first_high = labels.index(1)
    assert counts[first_high] == 33
    first_low_again = labels.index(0, first_high)
    assert counts[first_low_again] == 32


def test_first_periods_after_a_change_are_printed():
    got = figures(count.divide_figures(synthetic(LABELS), SETTLE, "rising"))
    assert got["n33_first"] == [33]
    assert got["n32_first"] == [32]


def test_late_modulus_shows_in_the_first_period():
    # the divider follows MC one period late: the first period after each change keeps the old count
    divider = [0, 0, 0, 0, 1, 1, 1, 1, 0]
    rises = count.crossings(*[synthetic(divider)[k] for k in ("time", "out")], VDD / 2, 0.2)
    cycle = 1.0 / FIN
    pin = [(rises[4] - 16 * cycle, True), (rises[8] - 16 * cycle, False)]
    got = figures(count.divide_figures(synthetic(divider, mc_changes=pin), SETTLE, "rising"))
    assert got["n33_first"] == [32]
    assert got["n32_first"] == [33]


def test_modulus_settling_in_input_periods():
    got = figures(count.divide_figures(synthetic(LABELS), SETTLE, "rising"))
    cycle = 1.0 / FIN
    # settled (90 % of the rail) a half edge after the crossing
    expected_assert = (CLK_TO_Q + ASSERT_DELAY + 0.4 * EDGE) / cycle
    expected_release = (CLK_TO_Q + RELEASE_DELAY + 0.4 * EDGE) / cycle
    values = got["mc_settle"]
    assert len(values) == 2 * 4
    assert values[0::2] == pytest.approx([expected_assert] * 4, abs=0.03)
    assert values[1::2] == pytest.approx([expected_release] * 4, abs=0.03)


def test_out_delay_from_the_launching_edge():
    got = figures(count.divide_figures(synthetic(LABELS), SETTLE, "rising"))
    assert got["out_delay_ps"][0] == pytest.approx((CLK_TO_Q + OUT_DELAY) * 1e12, abs=2)


# EDGES THAT MOVE OR GO MISSING
def test_shifted_edge_still_reads_33():
    wave = synthetic(LABELS, out_shift={5: 80e-12})
    periods, _edges, _period = count.measured_periods(wave, SETTLE)
    assert [p[2] for p in periods if p[3] == 1] == [33, 33, 33, 33]


def test_edges_at_the_cycle_boundary_keep_their_count():
    # OUT sits just before and just after an input crossing in turn
    cycle = 1.0 / FIN
    boundary = cycle - (CLK_TO_Q + OUT_DELAY) % cycle
    shifts = {n: (boundary - 0.03 * cycle if n % 2 else boundary + 0.03 * cycle) for n in range(11)}
    periods, _edges, _period = count.measured_periods(synthetic(LABELS, out_shift=shifts), SETTLE)
    assert [p[2] for p in periods] == [32, 32, 32, 33, 33, 33, 33, 32, 32]


def test_halved_frequency_is_caught():
    wave = synthetic(LABELS)
    wave["vin"] = 0.2 * np.sin(2 * np.pi * 2 * FIN * wave["time"])
    periods, _edges, _period = count.measured_periods(wave, SETTLE)
    assert {p[2] for p in periods if p[3] == 0} == {64}
    assert {p[2] for p in periods if p[3] == 1} == {66}


def test_missing_out_edge_is_caught():
    periods, _edges, _period = count.measured_periods(synthetic(LABELS, drop_pulse=5), SETTLE)
    counts = [p[2] for p in periods]
    assert 65 in counts or 66 in counts
    assert len(counts) == len(LABELS) - 1


def test_swapped_out_edge_is_caught():
    wave = synthetic(LABELS)
    wave["out"] = VDD - wave["out"]
    with pytest.raises(count.BenchError):
        count.divide_figures(wave, SETTLE, "rising")


def swallow_mc(offset):
    """MC moved by a register clocked by OUT: offset after the OUT edge that ends the period before."""
    wave = synthetic(LABELS)
    rises = out_rises(wave)
    changes, previous = [], 0
    for number, label in enumerate([0] + LABELS):
        if label != previous:
            changes.append((rises[number - 1] + offset, bool(label)))
            previous = label
    return synthetic(LABELS, mc_changes=changes)


@pytest.mark.parametrize("offset", [0.2e-9, 0.5e-9])
def test_swallow_counter_timing_is_counted(offset):
    # MC a clock-to-Q after OUT rises: the edge takes the old level, the next one the new
    got = figures(count.divide_figures(swallow_mc(offset), SETTLE, "rising"))
    assert set(got["n33"]) == {33}
    assert set(got["n32"]) == {32}
    assert got["n33_first"] == [33] and got["n32_first"] == [32]


@pytest.mark.parametrize("offset", [0.05e-9, -0.05e-9, -0.40e-9])
def test_mc_inside_setup_or_hold_is_caught(offset):
    with pytest.raises(count.BenchError, match="setup and hold"):
        count.measured_periods(swallow_mc(offset), SETTLE)


def test_mc_just_outside_setup_takes_the_new_level():
    # 0.55 ns before OUT rises: outside the 0.45 ns setup, so this edge already takes MC's new level
    wave = synthetic(LABELS)
    rises = out_rises(wave)
    early = synthetic(LABELS, mc_changes=[(rises[4] - 0.55e-9, True), (rises[8] - 0.55e-9, False)])
    periods, _edges, _period = count.measured_periods(early, SETTLE)
    labels = {round(p[0] * 1e9, 1): p[3] for p in periods}
    assert labels[round(rises[4] * 1e9, 1)] == 1
    assert labels[round(rises[3] * 1e9, 1)] == 0


def test_reversed_modulus_pin_is_caught():
    # the pin says 1 while the divider divides by 32: the labels expose it
    wave = synthetic(LABELS)
    wave["mc"] = VDD - wave["mc"]
    got = figures(count.divide_figures(wave, SETTLE, "rising"))
    assert set(got["n33"]) == {32}
    assert set(got["n32"]) == {33}


def test_late_modulus_feedback_reads_over_four():
    wave = synthetic(LABELS)
    cycle = 1.0 / FIN
    late = np.interp(wave["time"] - 3 * cycle, wave["time"], wave["mc5p"])
    wave["mc5p"], wave["mc5n"] = late, VDD - late
    values = figures(count.divide_figures(wave, SETTLE, "rising"))["mc_settle"]
    assert min(values[0::2]) > 4.0


# RIPPLE SHIFT PICKS THE WORST IN EITHER ORDER
@pytest.mark.parametrize("shifts", [{3: 10e-12, 6: -30e-12}, {3: -30e-12, 6: 10e-12}])
def test_edge_shift_peak_to_peak(shifts):
    free = synthetic([1] * 10)
    rippled = synthetic([1] * 10, out_shift=shifts)
    assert count.edge_shift_ps(free, rippled, SETTLE, 100e-9) == pytest.approx(40.0, abs=1.0)


def test_ripple_counts_every_period_at_33():
    lines = count.modulus_33_figures(synthetic([1] * 6), SETTLE)
    assert figures(lines)["n33"] == [33] * 6


def test_ripple_window_longer_than_the_run_fails():
    free = synthetic([1] * 4)
    with pytest.raises(count.BenchError):
        count.edge_shift_ps(free, free, SETTLE, 500e-9)


# RIPPLE AT EVERY PHASE OF THE RAIL STEP
def stepped(wave, instant, height=0.05):
    """The same run with the rail stepping up at instant, over 100 ps, and back down 50 ns later."""
    stepped_wave = dict(wave)
    time = wave["time"]
    shape = np.interp(time, [instant, instant + 100e-12, instant + 50e-9, instant + 50.1e-9], [0, 1, 1, 0])
    stepped_wave["vsupply"] = wave["vsupply"] + height * shape
    return stepped_wave


def out_rises(wave):
    return count.crossings(wave["time"], wave["out"], VDD / 2, 0.2 * VDD / 2, rising=True)


def test_ripple_figures_per_phase():
    free = synthetic([1] * 10)
    rises = out_rises(free)
    first = stepped(synthetic([1] * 10, out_shift={3: 10e-12, 6: -30e-12}), rises[1] + 2e-9)
    second = stepped(synthetic([1] * 10, out_shift={4: 25e-12}), rises[2] + 7e-9)
    values = figures(count.ripple_figures(free, [first, second], SETTLE, 100e-9))
    assert values["shift_ps"] == pytest.approx([40.0, 25.0], abs=1.0)
    assert values["step_after_out_ns"] == pytest.approx([2.05, 7.05], abs=0.01)  # mid-step
    assert values["n33"] == [33] * len(values["n33"])


def test_ripple_figures_keep_the_order_of_the_phases():
    free = synthetic([1] * 10)
    rises = out_rises(free)
    small = stepped(synthetic([1] * 10, out_shift={4: 5e-12}), rises[1] + 3e-9)
    large = stepped(synthetic([1] * 10, out_shift={4: 60e-12}), rises[1] + 3e-9)
    assert figures(count.ripple_figures(free, [small, large], SETTLE, 100e-9))["shift_ps"] == \
        pytest.approx([5.0, 60.0], abs=1.0)
    assert figures(count.ripple_figures(free, [large, small], SETTLE, 100e-9))["shift_ps"] == \
        pytest.approx([60.0, 5.0], abs=1.0)


def test_shift_before_the_step_is_not_counted():
    free = synthetic([1] * 10)
    rises = out_rises(free)
    rippled = stepped(synthetic([1] * 10, out_shift={2: 50e-12}), rises[3] + 1e-9)
    assert figures(count.ripple_figures(free, [rippled], SETTLE, 100e-9))["shift_ps"] == \
        pytest.approx([0.0], abs=1.0)


def test_ripple_without_a_step_fails():
    free = synthetic([1] * 10)
    with pytest.raises(count.BenchError, match="no ripple"):
        count.ripple_figures(free, [free], SETTLE, 100e-9)


def test_ripple_step_before_settling_fails():
    free = synthetic([1] * 10)
    with pytest.raises(count.BenchError, match="before the settling"):
        count.ripple_figures(free, [stepped(free, 0.8 * SETTLE)], SETTLE, 100e-9)


def test_missing_phase_file_fails(tmp_path, monkeypatch):
    free = synthetic([1] * 10)
    rises = out_rises(free)
    write(tmp_path / "ripple_free.dat", free)
    for phase in range(3):
        write(tmp_path / f"ripple_{phase}.dat", stepped(free, rises[1] + phase * 1e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert count.main(["ripple", "--settle-ns", "10", "--phases", "3"]) == 0
    assert count.main(["ripple", "--settle-ns", "10", "--phases", "4"]) == 1


# START-UP TIME
def ramped(wave, ramp=2e-9):
    ramped_wave = dict(wave)
    ramped_wave["vsupply"] = VDD * np.clip(wave["time"] / ramp, 0.0, 1.0)
    return ramped_wave


def test_startup_time_is_the_edge_after_the_last_wrong_period():
    wave = ramped(synthetic([1] * 8, drop_pulse=2, lead_periods=0))
    rises = out_rises(wave)
    start, counts = count.startup_time(wave)
    assert list(counts[:2]) == [33, 66]
    assert start == pytest.approx(rises[2], abs=1e-12)  # the edge that closes the 66-cycle period


def test_startup_time_without_a_wrong_period_is_the_first_edge():
    wave = ramped(synthetic([1] * 8, lead_periods=0))
    start, _counts = count.startup_time(wave)
    assert start == pytest.approx(out_rises(wave)[0], abs=1e-12)


def test_late_wrong_period_moves_the_start_and_fails_the_count():
    wave = ramped(synthetic([1] * 8, drop_pulse=5, lead_periods=0))
    rises = out_rises(wave)
    lines = figures(count.startup_figures(wave, rises[2] - 1e-9))
    assert lines["t_start_ns"] == pytest.approx([rises[5] * 1e9], abs=0.01)
    assert 66 in lines["n33"]


def test_startup_without_the_rail_up_fails():
    wave = ramped(synthetic([1] * 8, lead_periods=0))
    wave["vsupply"] = 0.5 * wave["vsupply"] * (wave["time"] < 1e-9)
    with pytest.raises(count.BenchError, match="not up"):
        count.startup_time(wave)


def test_startup_with_too_few_edges_fails():
    wave = ramped(synthetic([1] * 8, lead_periods=0))
    wave["out"] = np.where(wave["time"] < wave["time"][-1] - 25e-9, 0.0, wave["out"])
    with pytest.raises(count.BenchError, match="OUT rising edges"):
        count.startup_time(wave)


# GARBLED OR MISSING INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(count.BenchError):
        count.read_waveforms(tmp_path / "divide.dat")


def write(path, wave, columns=count.COLUMNS):
    data = np.column_stack([wave[name] for name in columns])
    header = " ".join(columns)
    np.savetxt(path, data, header=header, comments=" ")


def test_round_trip_and_main(tmp_path, monkeypatch, capsys):
    write(tmp_path / "divide.dat", synthetic(LABELS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert count.main(["divide", "--settle-ns", "10", "--launch", "rising"]) == 0
    assert "n33 = 33" in capsys.readouterr().out


def test_wrong_columns_fail(tmp_path):
    wave = synthetic(LABELS)
    write(tmp_path / "divide.dat", wave, columns=count.COLUMNS[:-1])
    with pytest.raises(count.BenchError):
        count.read_waveforms(tmp_path / "divide.dat")


def test_truncated_line_fails(tmp_path, monkeypatch):
    write(tmp_path / "divide.dat", synthetic(LABELS))
    with open(tmp_path / "divide.dat", "a") as handle:
        handle.write("1.0e-6 0.1 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert count.main(["divide", "--settle-ns", "10", "--launch", "rising"]) == 1


def test_equal_printed_times_are_dropped(tmp_path):
    # ngspice's steps under 1e-17 s print as equal times at 9 digits: the first row of each run is kept
    wave = synthetic(LABELS)
    write(tmp_path / "divide.dat", wave)
    lines = (tmp_path / "divide.dat").read_text().splitlines()
    repeat = lines[501].split()
    repeat[3] = "0.777"
    lines[502:502] = [" ".join(repeat)] * 3
    (tmp_path / "divide.dat").write_text("\n".join(lines) + "\n")
    read = count.read_waveforms(tmp_path / "divide.dat")
    assert len(read["time"]) == len(wave["time"])
    assert read["time"][500] == pytest.approx(wave["time"][500], abs=1e-18)
    assert read["out"][500] == pytest.approx(wave["out"][500])
    assert np.all(np.diff(read["time"]) > 0)
    assert figures(count.divide_figures(read, SETTLE, "rising"))["n33"] == [33] * 4


def test_decreasing_time_fails(tmp_path):
    wave = synthetic(LABELS)
    wave["time"] = wave["time"].copy()
    wave["time"][500] = wave["time"][498]
    write(tmp_path / "divide.dat", wave)
    with pytest.raises(count.BenchError, match="time decreases"):
        count.read_waveforms(tmp_path / "divide.dat")


def test_not_a_number_fails(tmp_path):
    wave = synthetic(LABELS)
    wave["out"][500] = np.nan
    write(tmp_path / "divide.dat", wave)
    with pytest.raises(count.BenchError):
        count.read_waveforms(tmp_path / "divide.dat")


def test_negative_supply_current_fails():
    wave = synthetic(LABELS)
    wave["idd"] = -wave["idd"]
    with pytest.raises(count.BenchError, match="sign"):
        count.divide_figures(wave, SETTLE, "rising")


def test_out_that_never_toggled_fails():
    wave = synthetic(LABELS)
    wave["out"] = np.where(wave["time"] < 12e-9, 0.0, wave["out"])
    with pytest.raises(count.BenchError, match="toggle"):
        count.measured_periods(wave, 12e-9)


def test_a_divider_that_counts_wrong_prints_its_counts():
    # few periods, every one wrong: the counts are printed so that their rows fail
    wave = synthetic([0, 0, 1, 1, 1, 0, 0])
    wave["vin"] = 0.2 * np.sin(2 * np.pi * 1.25 * FIN * wave["time"])
    got = figures(count.divide_figures(wave, SETTLE, "rising"))
    assert got["n32"] and set(got["n32"]) == {40}
    assert min(got["n33"]) >= 41


def test_wrong_counts_with_one_modulus_absent_are_printed():
    # every period wrong and none with MC high: the wrong counts are printed, nothing for n33
    wave = synthetic([0, 0, 0, 0, 0, 0])
    wave["vin"] = 0.2 * np.sin(2 * np.pi * 1.25 * FIN * wave["time"])
    got = figures(count.divide_figures(wave, SETTLE, "rising"))
    assert got["n32"] and set(got["n32"]) == {40}
    assert "n33" not in got


def test_too_few_periods_of_a_modulus_fail():
    with pytest.raises(count.BenchError, match="periods with MC = 1"):
        count.divide_figures(synthetic([0, 0, 0, 1, 1, 0]), SETTLE, "rising")


# POWER-DOWN
PD_RISE = 44.1e-9       # OUT high, its pulse ends at 48.05 ns
HIGH_CYCLES = 16


def pulse_edges(rise_cycles, last_falls=True):
    """OUT changes for pulses that rise OUT_DELAY after the given input cycles."""
    cycle = 1.0 / FIN
    changes = []
    for number, start in enumerate(rise_cycles):
        changes.append((start * cycle + OUT_DELAY, True))
        if last_falls or number < len(rise_cycles) - 1:
            changes.append(((start + HIGH_CYCLES) * cycle + OUT_DELAY, False))
    return changes


def powerdown_run(wake=(29, 35), right=14, pd_high=40e-9, pulses=(), stop=True, ipd=(2e-6, 4e-6),
                  second_low=False):
    """A divide-by-33 run: OUT stops at its first fall after PD rises and restarts 2 ns after PD
    falls with the wake's periods, then right ones; pulses are extra (instant, width) on OUT."""
    cycle = 1.0 / FIN
    fall = PD_RISE + pd_high
    first = int(np.ceil(fall / cycle)) + 5
    rises = list(first + np.cumsum((0,) + tuple(wake) + (33,) * right))
    second_rise = (rises[-1] - 10 if second_low else rises[-1] + 8) * cycle
    time = np.arange(0.0, second_rise + 20e-9, STEP)
    changes = pulse_edges([4, 37, 70, 103]) + pulse_edges(rises, last_falls=stop)
    for instant, width in pulses:
        changes += [(instant, True), (instant + width, False)]
    stopped = 119 * cycle + OUT_DELAY
    current = np.where((time > stopped + 1e-9) & (time < fall - 12e-9), ipd[0], 5e-3)
    current = np.where((time >= fall - 12e-9) & (time < fall - 1e-9), ipd[1], current)
    current = np.where(time > second_rise + 17 * cycle, ipd[0], current)
    return {
        "time": time,
        "vin": 0.2 * np.sin(2 * np.pi * FIN * time),
        "vsupply": np.full_like(time, VDD),
        "out": ramp_wave(time, changes, 0.0, VDD),
        "mc": np.full_like(time, VDD),
        "q2": np.zeros_like(time),
        "mc5p": np.zeros_like(time),
        "mc5n": np.zeros_like(time),
        "idd": current,
        "pd": ramp_wave(time, [(PD_RISE, True), (fall, False), (second_rise, True)], 0.0, VDD),
    }, fall, [instant * cycle + OUT_DELAY for instant in rises]


def powerdown(wave, bound=125e-9):
    return figures(count.powerdown_figures(wave, bound))


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_powerdown_current_over_its_window(scale):
    # 2 and 4 uA for 10 ns each; most of the first half sampled ten times more sparsely
    wave, fall, _rises = powerdown_run(ipd=(2e-6 * scale, 4e-6 * scale))
    time = wave["time"]
    sparse = (time > fall - 22e-9) & (time < fall - 13e-9) & (np.arange(time.size) % 10 != 0)
    wave = {name: column[~sparse] for name, column in wave.items()}
    assert powerdown(wave)["ipd_ua"] == pytest.approx([3.0 * scale], abs=1e-3)


@pytest.mark.parametrize("wake, first_right", [((29, 35), 2), ((33, 33, 29, 35), 4)])
def test_wake_time_is_the_start_of_the_first_right_period(wake, first_right):
    wave, fall, rises = powerdown_run(wake=wake)
    got = powerdown(wave)
    assert got["wake_ns"] == pytest.approx([(rises[first_right] - fall) * 1e9], abs=0.01)
    starts = [start for start in rises[:-1] if start >= fall + 125e-9]
    assert got["n33"] == [33] * len(starts)


def test_pd_rising_while_out_is_low():
    # OUT rises once more after PD: that period is not counted, nor its edges in power-down
    wave, fall, rises = powerdown_run(second_low=True)
    got = powerdown(wave)
    assert len(got["n33"]) == len([start for start in rises[:-2] if start >= fall + 125e-9])
    assert got["out_edges_pd"] == [0]


@pytest.mark.parametrize("pulses, stop, edges", [
    ((), True, 0),
    (((70e-9, 1e-9),), True, 2),   # well inside power-down
    (((50e-9, 1e-9),), True, 2),   # just after OUT stops
    ((), False, 1),                # OUT never falls after the second rise
])
def test_out_edges_in_powerdown(pulses, stop, edges):
    wave, _fall, _rises = powerdown_run(pulses=pulses, stop=stop)
    assert powerdown(wave)["out_edges_pd"] == [edges]


@pytest.mark.parametrize("pulses", [
    ((70e-9, 0.3e-9),),
    ((60e-9, 0.3e-9), (70e-9, 0.5e-9)),
    ((60e-9, 0.5e-9), (70e-9, 0.3e-9)),
])
def test_shortest_out_pulse(pulses):
    wave, _fall, _rises = powerdown_run(pulses=pulses)
    assert powerdown(wave)["out_min_pulse_ns"] == pytest.approx([0.3], abs=1e-3)


@pytest.mark.parametrize("instant, height, runts", [(None, 0.0, 0), (70e-9, 0.5, 1), ("high", -0.5, 1)])
def test_runts(instant, height, runts):
    wave, _fall, rises = powerdown_run()
    if instant is not None:
        start = rises[5] + 2e-9 if instant == "high" else instant
        shape = np.interp(wave["time"], [start, start + 0.1e-9, start + 0.2e-9], [0, 1, 0])
        wave["out"] = wave["out"] + height * VDD * shape
    assert powerdown(wave)["out_runts"] == [runts]


def test_powerdown_main(tmp_path, monkeypatch, capsys):
    write(tmp_path / "powerdown.dat", powerdown_run()[0], columns=count.POWERDOWN_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert count.main(["powerdown", "--bound-ns", "125"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:3] == ["ipd_ua", "wake_ns", "n33"]
    assert names[-3:] == ["out_edges_pd", "out_min_pulse_ns", "out_runts"]
    with pytest.raises(SystemExit):
        count.main(["powerdown"])
    with pytest.raises(SystemExit):
        count.main(["startup", "--bound-ns", "125"])


def test_powerdown_bad_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert count.main(["powerdown", "--bound-ns", "125"]) == 1
    wave = powerdown_run()[0]
    write(tmp_path / "powerdown.dat", wave)
    with pytest.raises(count.BenchError, match="columns"):
        count.read_waveforms(tmp_path / "powerdown.dat", count.POWERDOWN_COLUMNS)
    assert count.main(["powerdown", "--bound-ns", "125"]) == 1
    write(tmp_path / "powerdown.dat", wave, columns=count.POWERDOWN_COLUMNS)
    with open(tmp_path / "powerdown.dat", "a") as handle:
        handle.write("1.0e-6 0.1 1.8\n")
    assert count.main(["powerdown", "--bound-ns", "125"]) == 1


def never_high(wave, fall):
    wave["pd"] = np.zeros_like(wave["time"])


def no_fall(wave, fall):
    wave["pd"] = ramp_wave(wave["time"], [(PD_RISE, True)], 0.0, VDD)


def starts_high(wave, fall):
    wave["pd"] = ramp_wave(wave["time"], [(fall, False), (wave["time"][-1] - 20e-9, True)], 0.0, VDD,
                           start_high=True)


def ends_early(wave, fall):
    keep = wave["time"] < wave["time"][-1] - 12e-9
    for name in wave:
        wave[name] = wave[name][keep]


def reversed_current(wave, fall):
    wave["idd"] = -wave["idd"]


@pytest.mark.parametrize("change, match", [
    (never_high, "PD rises 0"), (no_fall, "falls 0"), (starts_high, "start low"),
    (ends_early, "after PD's second rise"), (reversed_current, "sign")])
def test_powerdown_pd_pattern_and_sign_fail(change, match):
    wave, fall, _rises = powerdown_run()
    change(wave, fall)
    with pytest.raises(count.BenchError, match=match):
        count.powerdown_figures(wave, 125e-9)


@pytest.mark.parametrize("options, match", [
    ({"pd_high": 25e-9}, "PD is high"), ({"wake": (), "right": 2}, "OUT rising edges"),
    ({"right": 10}, "2 periods")])
def test_powerdown_short_intervals_fail(options, match):
    wave, _fall, _rises = powerdown_run(**options)
    with pytest.raises(count.BenchError, match=match):
        count.powerdown_figures(wave, 125e-9)


# SWEEP TABLE
import sweep_table  # noqa: E402


def make_run(root, name, post):
    folder = root / "spec" / "divide" / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_sweep_table_rows_and_failures(tmp_path):
    make_run(tmp_path, "ss_cold_ain_0.4_fin_2025000000.0", "n32 = 32\nn33 = 34\nidd_ma = 3.1\n")
    make_run(tmp_path, "ff_cold_ain_0.4_fin_2000000000.0", None)
    make_run(tmp_path, "ss_cold_ain_0.4_fin_2000000000.0", "count: OUT did not toggle before the counting window\n")
    rows = sweep_table.table(tmp_path)
    by_key = {(r["corner"], r["fin_ghz"], r["modulus"]): r for r in rows}
    assert by_key[("ss_cold", "2.025", 32)]["correct"] == "yes"
    assert by_key[("ss_cold", "2.025", 33)]["correct"] == "no"
    assert "failed" in by_key[("ff_cold", "2.000", "")]["note"]
    assert "toggle" in by_key[("ss_cold", "2.000", "")]["note"]


def test_sweep_table_reads_the_mc_phase_of_a_run(tmp_path):
    make_run(tmp_path, "ss_cold_ain_0.4_fin_2025000000.0_mc_phase_0", "n32 = 32\n")
    make_run(tmp_path, "ff_cold_ain_0.4_fin_2800000000.0_mc_phase_0.25", "n33 = 33\n")
    rows = sweep_table.table(tmp_path)
    by_corner = {r["corner"]: r for r in rows}
    assert by_corner["ss_cold"]["fin_ghz"] == "2.025" and by_corner["ss_cold"]["mc_phase"] == 0.0
    assert by_corner["ff_cold"]["fin_ghz"] == "2.800" and by_corner["ff_cold"]["mc_phase"] == 0.25
    # a phase that is not a number is not a run folder
    make_run(tmp_path, "tt_ain_0.4_fin_2000000000.0_mc_phase_x", "n32 = 32\n")
    with pytest.raises(ValueError):
        sweep_table.table(tmp_path)


def test_sweep_table_empty_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.table(tmp_path)
    make_run(tmp_path, "not_a_run", "n32 = 32\n")
    with pytest.raises(ValueError):
        sweep_table.table(tmp_path)
