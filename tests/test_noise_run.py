"""The noise bench's measurement code (benches/noise/run.py) and the calibration's
(benches/noise/calibrate.py): known answers on small synthetic waveforms and spectra, the worst of
two edges in both orders, and inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))
import calibrate  # noqa: E402
import jitter  # noqa: E402
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 1e-12


# SYNTHETIC WAVEFORMS: straight ramps between two levels, so each crossing, slope and 10-90% time
# is known exactly
def ramps(time, low, high, edges, start_high):
    """A waveform that starts at high (or low) and ramps at each (t_mid, duration) in turn."""
    value = np.full_like(time, high if start_high else low)
    level = start_high
    for t_mid, duration in edges:
        a, b = (high, low) if level else (low, high)
        ramp = a + (b - a) * np.clip((time - (t_mid - duration / 2)) / duration, 0.0, 1.0)
        value = np.where(time >= t_mid - duration / 2, ramp, value)
        level = not level
    return value


def chain_wave(lckn_start_high=True):
    """The edges before OUT's rise at 1.65 ns: CK falls at 1.0 ns, Q2 at 1.2, LCKN rises at 1.5,
    RB falls at 1.6, OUT rises at 1.65 (each with an edge before and after it)."""
    t = np.arange(0.0, 4e-9 + STEP / 2, STEP)
    wave = {
        "time": t,
        # CK: +-0.4 V differential, falls over 100 ps: 8 V/ns
        "ckp": ramps(t, -0.2, 0.2, [(0.6e-9, 0.1e-9), (1.0e-9, 0.1e-9), (1.4e-9, 0.1e-9)], False),
        "ckn": ramps(t, -0.2, 0.2, [(0.6e-9, 0.1e-9), (1.0e-9, 0.1e-9), (1.4e-9, 0.1e-9)], True),
        # Q2: +-0.6 V differential, falls over 300 ps: 4 V/ns, 10-90% 240 ps
        "q2p": ramps(t, 1.2, 1.8, [(0.5e-9, 0.3e-9), (1.2e-9, 0.3e-9), (2.5e-9, 0.3e-9)], False),
        "q2n": ramps(t, 1.2, 1.8, [(0.5e-9, 0.3e-9), (1.2e-9, 0.3e-9), (2.5e-9, 0.3e-9)], True),
        # LCKN: 0 to 1.8 V over 100 ps: 18 V/ns, 10-90% 80 ps
        "lckn": ramps(t, 0.0, VDD, [(0.3e-9, 0.1e-9), (1.5e-9, 0.1e-9), (3.0e-9, 0.1e-9)], lckn_start_high),
        # RB: falls over 150 ps: 12 V/ns, 10-90% 120 ps
        "rb": ramps(t, 0.0, VDD, [(0.2e-9, 0.15e-9), (1.6e-9, 0.15e-9), (3.2e-9, 0.15e-9)], False),
        # OUT: rises over 112.5 ps: 16 V/ns
        "outv": ramps(t, 0.0, VDD, [(1.65e-9, 0.1125e-9), (3.3e-9, 0.1125e-9)], False),
    }
    return {name: list(values) for name, values in wave.items()}


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[n] for n in names))
    path.write_text(" " + "  ".join(names) + "\n" + "".join(
        " " + "  ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def two_pole(a0=80.0, p1=100e6, p2=5e9, e_in=10e-9):
    """A stage with A(f) = A0 / ((1 + j f/p1)(1 + j f/p2)) and a white input-referred density."""
    freq = [10 ** (5 + k / 20) for k in range(121)]                   # 100 kHz to 100 GHz
    gain = [a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) for f in freq]
    return {"frequency": freq, "onoise_spectrum": [e_in * g for g in gain],
            "inoise_spectrum": [e_in] * len(freq)}


# THE EDGE CHAIN
def test_edge_chain_known_crossings_slopes_and_rise_times():
    edge = run.edge_chain(chain_wave(), 1.7e-9, VDD)
    expected = {"out": (1.65e-9, 16e9, None), "rb": (1.6e-9, 12e9, 120e-12),
                "lckn": (1.5e-9, 18e9, 80e-12), "q2": (1.2e-9, 4e9, 240e-12), "ck": (1.0e-9, 8e9, None)}
    for name, (t, slope, t_r) in expected.items():
        assert edge[name][0] == pytest.approx(t, abs=0.05e-12), name
        assert edge[name][1] == pytest.approx(slope, rel=1e-6), name
        if t_r is None:
            assert edge[name][2] is None
        else:
            assert edge[name][2] == pytest.approx(t_r, abs=0.05e-12), name


def test_edge_chain_from_the_rise_itself():
    # asked at the very time of OUT's rise, the chain follows that rise, not the one before
    edge = run.edge_chain(chain_wave(), 1.65e-9, VDD)
    assert edge["out"][0] == pytest.approx(1.65e-9, abs=0.05e-12)
    wave = chain_wave()
    rise = jitter.crossings(wave["time"], wave["outv"], VDD / 2, +1, 0.0)[0]
    assert jitter.last_crossing(wave["time"], wave["outv"], VDD / 2, +1, rise)[0] == pytest.approx(rise)


def test_edge_chain_with_one_edge_reversed_fails():
    # LCKN falls where it should rise: the chain must not find its edges
    with pytest.raises((ValueError, run.BenchError)):
        run.edge_chain(chain_wave(lckn_start_high=False), 1.7e-9, VDD)
    # RB rises where it should fall
    wave = chain_wave()
    wave["rb"] = [VDD - v for v in wave["rb"]]
    with pytest.raises((ValueError, run.BenchError)):
        run.edge_chain(wave, 1.7e-9, VDD)


def test_edge_chain_out_of_order_fails():
    # Q2 falls after LCKN rises: last_crossing finds the Q2 fall before 0.5 ns, far from OUT
    wave = chain_wave()
    t = np.asarray(wave["time"])
    wave["q2p"] = list(ramps(t, 1.2, 1.8, [(0.5e-9, 0.3e-9), (1.55e-9, 0.3e-9), (2.5e-9, 0.3e-9)], False))
    wave["q2n"] = list(ramps(t, 1.2, 1.8, [(0.5e-9, 0.3e-9), (1.55e-9, 0.3e-9), (2.5e-9, 0.3e-9)], True))
    with pytest.raises((ValueError, run.BenchError)):
        run.edge_chain(wave, 1.7e-9, VDD)


def test_ten_ninety_of_a_ramp_both_directions():
    t = np.arange(0.0, 4.5e-9, STEP)
    rise = list(ramps(t, 0.0, 1.0, [(0.5e-9, 0.2e-9), (1.5e-9, 0.4e-9), (2.5e-9, 0.2e-9), (3.5e-9, 0.2e-9)], True))
    fall = [1.0 - v for v in rise]
    t = list(t)
    # the rise at 1.5 ns over 400 ps: 320 ps from 10% to 90%; a factor of 2 in the ramp shows
    assert jitter.edge_10_90(t, rise, 1.5e-9, 0.5, +1) == pytest.approx(320e-12, abs=0.05e-12)
    assert jitter.edge_10_90(t, fall, 1.5e-9, 0.5, -1) == pytest.approx(320e-12, abs=0.05e-12)
    # the fall at 2.5 ns over 200 ps: 160 ps
    assert jitter.edge_10_90(t, rise, 2.5e-9, 0.5, -1) == pytest.approx(160e-12, abs=0.05e-12)
    # the wrong direction at that time fails; so does an edge with no neighbour before or after it
    with pytest.raises(ValueError):
        jitter.edge_10_90(t, rise, 1.5e-9, 0.5, -1)
    with pytest.raises(ValueError):
        jitter.edge_10_90(t, rise, 0.5e-9, 0.5, -1)
    with pytest.raises(ValueError):
        jitter.edge_10_90(t, rise, 3.5e-9, 0.5, +1)


# THE GAIN FROM A SPECTRUM
def test_gain_from_a_two_pole_spectrum(tmp_path):
    freq, density, gain = jitter.read_spectrum(write_table(tmp_path / "two_pole.dat", two_pole()))
    # 80 at 1 MHz, 80 / sqrt(101 x 1.04) = 7.805 at 1 GHz, 80 / sqrt(1601 x 1.64) = 1.561 at 4 GHz
    assert jitter.gain_at(freq, gain, 1e6) == pytest.approx(80 / math.sqrt(1.0001), rel=1e-6)
    assert jitter.gain_at(freq, gain, 1e9) == pytest.approx(7.805, rel=1e-3)
    assert jitter.gain_at(freq, gain, 3.98e9) == pytest.approx(80 / math.sqrt((1 + 39.81 ** 2) * (1 + 0.7962 ** 2)), rel=1e-3)
    # referred to the input point by point, the two poles cancel: 10 nV/sqrt(Hz) white
    v_in = jitter.input_noise(freq, density, gain, 2e9)
    assert v_in == pytest.approx(10e-9 * math.sqrt(2e9 - 1e6), rel=1e-6)


def test_limiting_stage_sigma_on_the_two_pole_stage(tmp_path):
    freq, density, gain = jitter.read_spectrum(write_table(tmp_path / "two_pole.dat", two_pole()))
    # input edge 175 ps 10-90%: f_bw 2 GHz; 447 uV over 4 V/ns: 111.8 fs
    assert jitter.sigma_limiting(freq, density, gain, 175e-12, 4e9) * 1e15 == pytest.approx(111.76, rel=1e-3)
    # with the calibration ratio 1.5: 167.6 fs
    assert jitter.sigma_limiting(freq, density, gain, 175e-12, 4e9, 1.5) * 1e15 == pytest.approx(167.6, rel=1e-3)


# THE STAGES ON ONE EDGE, THE WORST OF TWO EDGES
def noise_set(tmp_path, a0_lshift=80.0):
    flat = {"frequency": [10 ** (5 + k / 20) for k in range(121)]}
    flat["onoise_spectrum"] = [1e-9] * 121       # 1 nV/sqrt(Hz) over 1 MHz to 100 GHz: 316.2 uV
    noise = {"inbuf": jitter.read_spectrum(write_table(tmp_path / "flat.dat", flat)),
             "div45": jitter.read_spectrum(write_table(tmp_path / "flat.dat", flat))}
    for stage, a0 in (("lshift", a0_lshift), ("retime", 4.0), ("outdrv", 10.0)):
        noise[stage] = jitter.read_spectrum(write_table(tmp_path / f"{stage}.dat", two_pole(a0=a0)))
    return noise


def test_stage_sigmas_known_answers(tmp_path):
    edge = run.edge_chain(chain_wave(), 1.7e-9, VDD)
    sig = run.stage_sigmas(noise_set(tmp_path), edge, 1.0)
    v_flat = 1e-9 * math.sqrt(1e11 - 1e6)
    assert sig["inbuf"][0] == pytest.approx(v_flat / 8e9, rel=1e-3)
    assert sig["div45"][0] == pytest.approx(v_flat / 4e9, rel=1e-3)
    # the level shifter: Q2's 240 ps, f_bw 1.458 GHz, 10 nV/sqrt(Hz) referred, over Q2's 4 V/ns
    assert sig["lshift"][3] == pytest.approx(0.35 / 240e-12, rel=1e-4)
    assert sig["lshift"][0] == pytest.approx(10e-9 * math.sqrt(0.35 / 240e-12 - 1e6) / 4e9, rel=1e-3)
    # the retime flip-flop takes LCKN's (80 ps, 18 V/ns), the driver RB's (120 ps, 12 V/ns)
    assert sig["retime"][0] == pytest.approx(10e-9 * math.sqrt(0.35 / 80e-12 - 1e6) / 18e9, rel=1e-3)
    assert sig["outdrv"][0] == pytest.approx(10e-9 * math.sqrt(0.35 / 120e-12 - 1e6) / 12e9, rel=1e-3)
    # the ratio scales the limiting stages only
    cal = run.stage_sigmas(noise_set(tmp_path), edge, 2.0)
    for stage in ("lshift", "retime", "outdrv"):
        assert cal[stage][0] == pytest.approx(2 * sig[stage][0])
    for stage in ("inbuf", "div45"):
        assert cal[stage][0] == pytest.approx(sig[stage][0])


def test_worst_of_two_edges_in_both_orders():
    one = {"div45": (200e-15, 1, 1, None), "lshift": (90e-15, 2, 2, 1e9)}
    two = {"div45": (210e-15, 3, 3, None), "lshift": (80e-15, 4, 4, 2e9)}
    for edges in ([one, two], [two, one]):
        worst = run.worst_edges(edges)
        assert worst["div45"] == (210e-15, 3, 3, None)
        assert worst["lshift"] == (90e-15, 2, 2, 1e9)
    with pytest.raises(run.BenchError):
        run.worst_edges([])


# GARBLED INPUTS FAIL
@pytest.mark.parametrize("name", ["noise_chain_garbled.dat", "noise_chain_short_row.dat"])
def test_garbled_chain_fails(name):
    with pytest.raises(ValueError):
        jitter.read_waveform(CASES / name, run.CHAIN_COLUMNS)


def test_chain_without_its_columns_fails():
    # a well-formed table that lacks LCKN
    with pytest.raises(ValueError):
        jitter.read_waveform(CASES / "noise_chain_no_lckn.dat", run.CHAIN_COLUMNS)


def test_spectrum_without_its_gain_fails(tmp_path):
    path = write_table(tmp_path / "no_gain.dat", {"frequency": two_pole()["frequency"],
                                                  "onoise_spectrum": two_pole()["onoise_spectrum"]})
    freq, density, gain = jitter.read_spectrum(path)
    with pytest.raises(ValueError):
        jitter.input_noise(freq, density, gain, 2e9)


# THE CALIBRATION RECORD
def test_calibration_record_is_read():
    record = run.read_calibration(CASES / "noise_calibration_good.toml")
    assert record["ratio"] == pytest.approx(1.25)
    assert record["made_by"] == "make noise-calibrate"
    assert run.calibration_ratio(record) == pytest.approx(1.5)


@pytest.mark.parametrize("name", ["noise_calibration_no_header.toml", "noise_calibration_garbled.toml",
                                  "noise_calibration_no_ratio.toml", "noise_calibration_outside.toml",
                                  "noise_calibration_missing.toml"])
def test_bad_calibration_record_fails(name):
    with pytest.raises(run.BenchError):
        run.read_calibration(CASES / name)


def test_committed_calibration_record_is_read():
    record = run.read_calibration(run.CALIBRATION)
    assert record["ratio_95"][0] <= record["ratio"] <= record["ratio_95"][1]
    assert record["out_rises"] >= 30


# THE CALIBRATION'S ARITHMETIC
def test_source_density_and_its_integral():
    sigma_s, t_s = 10e-3, 10e-12
    # 2 sigma^2 T at low frequency: 2e-15 V^2/Hz
    assert calibrate.source_density([0.0], sigma_s, t_s)[0] == pytest.approx(2e-15)
    # up to 1 GHz it is white within 0.4%
    assert calibrate.source_noise(sigma_s, t_s, 1e9) == pytest.approx(math.sqrt(2e-15 * (1e9 - 1e6)), rel=2e-3)
    # over all frequencies, the linear interpolation keeps 2/3 of the samples' variance
    assert calibrate.source_noise(sigma_s, t_s, 50 / t_s, points=200001) ** 2 == pytest.approx(
        2 / 3 * sigma_s ** 2, rel=2e-3)
    # twice the samples' rms is twice the noise
    assert calibrate.source_noise(2 * sigma_s, t_s, 1e9) == pytest.approx(2 * calibrate.source_noise(sigma_s, t_s, 1e9))


def test_pwl_source_variance_matches_its_density(tmp_path):
    values = calibrate.write_source(tmp_path / "src.spice", 20000, 10e-12, 7)
    again = calibrate.write_source(tmp_path / "src2.spice", 20000, 10e-12, 7)
    assert np.array_equal(values, again)
    assert float(np.std(values)) == pytest.approx(1.0, abs=0.02)
    text = (tmp_path / "src.spice").read_text().splitlines()
    assert text[1] == "vnsrc nsrc 0 pwl(" and text[-1] == "+ )" and len(text) == 20003


def test_chi_square_quantiles_and_interval():
    # tables: chi2(0.975, 47) = 67.82, chi2(0.025, 47) = 29.96
    assert calibrate.chi2_quantile(0.975, 47) == pytest.approx(67.82, rel=2e-3)
    assert calibrate.chi2_quantile(0.025, 47) == pytest.approx(29.96, rel=3e-3)
    shifts = [(-1) ** k * 1e-12 for k in range(48)]
    s, lo, hi = calibrate.spread(shifts)
    assert s == pytest.approx(1e-12 * math.sqrt(48 / 47))
    assert lo == pytest.approx(s * math.sqrt(47 / 67.82), rel=2e-3)
    assert hi == pytest.approx(s * math.sqrt(47 / 29.96), rel=3e-3)
    # the mean does not count: a constant offset adds nothing
    assert calibrate.spread([x + 5e-12 for x in shifts])[0] == pytest.approx(s)
    with pytest.raises(ValueError):
        calibrate.spread(shifts[:5])


def test_pairing_of_edges():
    clean = [1e-9 * k for k in range(1, 21)]
    noisy = [t + (-1) ** k * 1e-13 for k, t in enumerate(clean)]
    shifts = calibrate.paired_shifts(clean, noisy, 1e-10)
    assert shifts[0] == pytest.approx(1e-13) and shifts[1] == pytest.approx(-1e-13)
    with pytest.raises(ValueError):
        calibrate.paired_shifts(clean, noisy[1:], 1e-10)          # an edge missing
    with pytest.raises(ValueError):
        calibrate.paired_shifts(clean[1:], noisy[:-1], 1e-10)     # off by one edge
