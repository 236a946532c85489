import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "budget"))
import budget  # noqa: E402
import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
KT_OVER_C_1PF = math.sqrt(1.380649e-23 * 300.15 / 1e-12)   # 64.37 uV


def rc_noise():
    freq, density, gain = jitter.read_spectrum(CASES / "rc_noise.dat")
    assert gain is None
    return jitter.integrated_noise(freq, density)


def sine_slope(edge):
    wave = jitter.read_waveform(CASES / "sine_1ghz.dat", ["v"])
    return jitter.last_crossing(wave["time"], wave["v"], 0.0, edge, 1.9e-9)


# KNOWN ANSWERS
def test_resistor_thermal_noise_density():
    # 4kTR of 50 ohm at 27 C: 0.910 nV/sqrt(Hz); of 200 ohm twice that
    assert jitter.thermal_noise_density(50, 27) == pytest.approx(0.9102e-9, rel=1e-3)
    assert jitter.thermal_noise_density(200, 27) == pytest.approx(2 * 0.9102e-9, rel=1e-3)


def test_rc_noise_integrates_to_kt_over_c():
    # 1 kohm's 4kTR across 1 pF: kT/C, less 0.5% below 1 MHz and above 100 GHz
    assert rc_noise() == pytest.approx(KT_OVER_C_1PF, rel=0.01)


def test_sine_slope_and_sigma_known_answer():
    t_rise, s_rise = sine_slope(+1)
    t_fall, s_fall = sine_slope(-1)
    assert s_rise == pytest.approx(2 * math.pi * 1e9 * 0.5, rel=1e-3)
    assert s_fall == pytest.approx(-2 * math.pi * 1e9 * 0.5, rel=1e-3)
    # the last rising crossing before 1.9 ns is at 1 ns, the last falling one at 1.5 ns
    assert t_rise == pytest.approx(1e-9, abs=1e-13)
    assert t_fall == pytest.approx(1.5e-9, abs=1e-13)
    # kT/C over pi V/ns: 20.5 fs; a slope off by two would give 41 or 10
    sigma_fs = jitter.sigma_t(rc_noise(), abs(s_rise)) * 1e15
    assert sigma_fs == pytest.approx(20.45, rel=0.02)


def test_a_factor_two_in_a_slope_is_caught():
    v_n = rc_noise()
    right_fs = jitter.sigma_t(v_n, math.pi * 1e9) * 1e15
    assert right_fs == pytest.approx(20.45, rel=0.02)
    for wrong in (0.5, 2.0):
        assert jitter.sigma_t(v_n, wrong * math.pi * 1e9) * 1e15 != pytest.approx(20.45, rel=0.02)


def rc_limiter(a0, e_in=10e-9, pole=100e6):
    """A one-pole limiting stage on the 1 MHz to 100 GHz grid of the .noise decks: gain
    A0 / sqrt(1 + (f / pole)^2), white input-referred density e_in."""
    freq = [10 ** (5 + k / 20) for k in range(121)]
    gain = [a0 / math.sqrt(1 + (f / pole) ** 2) for f in freq]
    return freq, [e_in * g for g in gain], gain


def test_limiting_stage_refers_its_noise_to_the_input_up_to_the_edge_bandwidth():
    freq, density, gain = rc_limiter(80)
    # input edge 350 ps: f_bw 1 GHz; 10 nV/sqrt(Hz) over 1 MHz to 1 GHz: 316.1 uV; over 4 V/ns: 79.03 fs
    assert jitter.edge_bandwidth(350e-12) == pytest.approx(1e9)
    assert jitter.input_noise(freq, density, gain, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-9)
    sigma = jitter.sigma_limiting(freq, density, gain, 350e-12, 4e9)
    assert sigma * 1e15 == pytest.approx(79.03, rel=1e-3)
    # the old rule (output noise over gain at 1 MHz times input slope) would give far less: the gain
    # falls above its pole, so the noise near the edge's band is referred through a smaller gain
    old = jitter.integrated_noise(freq, density) / (jitter.gain_at(freq, gain, 1e6) * 4e9)
    assert old < sigma / 2


def test_a_factor_two_in_a_gain_a_slope_or_a_rise_time_moves_the_rule_as_expected():
    freq, density, gain = rc_limiter(80)
    base = jitter.sigma_limiting(freq, density, gain, 350e-12, 4e9)
    # the same output noise through twice the gain: half the input-referred noise
    assert jitter.sigma_limiting(freq, density, [2 * g for g in gain], 350e-12, 4e9) == pytest.approx(base / 2)
    # twice the input slope: half
    assert jitter.sigma_limiting(freq, density, gain, 350e-12, 8e9) == pytest.approx(base / 2)
    # half the rise time: twice the band of white noise, sqrt(2) (less the 1 MHz start)
    assert jitter.sigma_limiting(freq, density, gain, 175e-12, 4e9) == pytest.approx(
        base * math.sqrt((2e9 - 1e6) / (1e9 - 1e6)), rel=1e-6)
    # the calibration ratio multiplies
    assert jitter.sigma_limiting(freq, density, gain, 350e-12, 4e9, 2.0) == pytest.approx(2 * base)
    for bad in ((freq, density, gain, 0.0, 4e9), (freq, density, gain, 350e-12, 0.0),
                (freq, density, gain, 350e-12, 4e9, 0.0), (freq, density, None, 350e-12, 4e9),
                (freq, density, [0.0] * len(freq), 350e-12, 4e9)):
        with pytest.raises(ValueError):
            jitter.sigma_limiting(*bad)


def test_linear_stage_divides_by_its_output_slope():
    assert jitter.sigma_t(32e-3, 16e9) * 1e15 == pytest.approx(2000.0)
    assert jitter.sigma_t(32e-3, 32e9) * 1e15 == pytest.approx(1000.0)
    with pytest.raises(ValueError):
        jitter.sigma_t(1e-3, 0.0)
    with pytest.raises(ValueError):
        jitter.sigma_t(-1e-3, 1e9)


def test_floor_known_answer_agrees_with_the_budget():
    assert jitter.floor_dbc(2.6e9 / 32, 0.7e-12) == pytest.approx(-148.0, abs=0.05)
    for sigma in (0.1e-12, 0.7e-12, 2e-12):
        assert jitter.floor_dbc(81.25e6, sigma) == pytest.approx(
            budget.phase_noise_floor_dbc(81.25e6, sigma), abs=1e-9)
    # twice the jitter costs 6 dB
    assert jitter.floor_dbc(81.25e6, 2e-13) - jitter.floor_dbc(81.25e6, 1e-13) == pytest.approx(6.02, abs=0.01)


# UNEQUAL STAGES IN BOTH ORDERS
def test_stages_add_in_power_in_either_order():
    one = {"inbuf": 3e-15, "div45": 4e-15, "outdrv": 12e-15}
    other = dict(reversed(list(one.items())))
    assert jitter.total_sigma(one) * 1e15 == pytest.approx(13.0)
    assert jitter.total_sigma(other) * 1e15 == pytest.approx(13.0)
    assert jitter.largest_stage(one) == "outdrv"
    assert jitter.largest_stage(other) == "outdrv"
    assert jitter.largest_stage({"a": 5e-15, "b": 1e-15}) == "a"
    assert jitter.largest_stage({"b": 1e-15, "a": 5e-15}) == "a"
    with pytest.raises(ValueError):
        jitter.total_sigma({})


# MISSING OR GARBLED INPUTS FAIL
def test_missing_spectrum_fails():
    with pytest.raises(FileNotFoundError):
        jitter.read_spectrum(CASES / "no_such_noise.dat")


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_short_row.dat", "garbled_nan.dat",
                                  "garbled_header.dat", "empty.dat", "truncated.dat"])
def test_garbled_spectrum_fails(name):
    with pytest.raises(ValueError):
        jitter.read_spectrum(CASES / name)


def test_spectrum_short_of_the_band_fails():
    freq, density, _ = jitter.read_spectrum(CASES / "rc_noise.dat")
    with pytest.raises(ValueError):
        jitter.integrated_noise(freq, density, 1e6, 1e12)
    with pytest.raises(ValueError):
        jitter.integrated_noise(freq[:60], density[:60])


def test_waveform_without_the_crossing_fails():
    wave = jitter.read_waveform(CASES / "sine_1ghz.dat", ["v"])
    with pytest.raises(ValueError):
        jitter.last_crossing(wave["time"], wave["v"], 0.6, +1, 2e-9)
    with pytest.raises(ValueError):
        jitter.read_waveform(CASES / "sine_1ghz.dat", ["q2p"])
