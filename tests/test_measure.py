import math

import numpy as np
import pytest
from scipy.integrate import quad

import make_cases as known
from conftest import CASES
from risbi import measure, raw

DROP = math.sqrt(10 ** 0.3 - 1)


def edges2():
    """-3 dB edges of the second-order case: Q (f/f0 - f0/f) = +-DROP."""
    f0, q = known.BANDPASS2["f0"], known.BANDPASS2["q"]
    half = DROP / (2 * q)
    return f0 * (math.sqrt(1 + half ** 2) - half), f0 * (math.sqrt(1 + half ** 2) + half)


def edges6():
    """-3 dB edges of the sixth-order case: (f^2 - f0^2) / (f bw) = +-DROP^(1/3)."""
    f0, bw = known.BANDPASS6["f0"], known.BANDPASS6["bw"]
    half = DROP ** (1 / 3) * bw / 2
    return math.sqrt(half ** 2 + f0 ** 2) - half, math.sqrt(half ** 2 + f0 ** 2) + half


# bandpass

def assert_shape(result, low, high, f0, gain, tolerance_hz, tolerance_f0_hz, tolerance_db):
    assert result.f_low_hz == pytest.approx(low, abs=tolerance_hz)
    assert result.f_high_hz == pytest.approx(high, abs=tolerance_hz)
    assert result.f0_hz == pytest.approx(f0, abs=tolerance_f0_hz)
    assert result.bw_hz == pytest.approx(high - low, abs=tolerance_hz)
    assert result.gain_db == pytest.approx(gain, abs=tolerance_db)
    assert result.peak_gain_db == pytest.approx(gain, abs=tolerance_db)


def test_bandpass2():
    plot = raw.read(CASES / "bandpass2.raw")
    result = measure.bandpass(plot["frequency"], plot["v(out)"] / plot["v(in)"])
    gain = 20 * math.log10(abs(known.BANDPASS2["gain"]))
    assert_shape(result, *edges2(), known.BANDPASS2["f0"], gain, tolerance_hz=2, tolerance_f0_hz=1, tolerance_db=0.005)


def test_bandpass6():
    plot = raw.read(CASES / "bandpass6.raw")
    result = measure.bandpass(plot["frequency"], plot["v(outp)"] - plot["v(outn)"])
    gain = 20 * math.log10(known.BANDPASS6["gain"])
    assert_shape(result, *edges6(), known.BANDPASS6["f0"], gain, tolerance_hz=10, tolerance_f0_hz=10, tolerance_db=0.002)


def test_bandpass_takes_magnitude():
    freq = np.logspace(4, 6, 401)
    from_complex = measure.bandpass(freq, known.bandpass6(freq))
    from_magnitude = measure.bandpass(freq, np.abs(known.bandpass6(freq)))
    assert from_magnitude == from_complex


def tilted(freq):
    """The second-order case times a pole at f0, so the upper skirt is steeper."""
    return known.bandpass2(freq) / (1 + 1j * freq / known.BANDPASS2["f0"])


def test_bandpass_uneven_skirts_both_ways():
    freq = np.logspace(4, 6, 2001)
    steep_high = measure.bandpass(freq, tilted(freq))

    # Mirror on log frequency about f0, so the steep skirt is the lower one.
    f0 = known.BANDPASS2["f0"]
    mirrored = f0 ** 2 / freq[::-1]
    steep_low = measure.bandpass(mirrored, tilted(freq)[::-1])

    assert steep_high.f_low_hz < f0 < steep_high.f_high_hz
    assert steep_low.f_low_hz == pytest.approx(f0 ** 2 / steep_high.f_high_hz, rel=1e-5)
    assert steep_low.f_high_hz == pytest.approx(f0 ** 2 / steep_high.f_low_hz, rel=1e-5)
    assert steep_low.bw_hz != pytest.approx(steep_high.bw_hz, rel=1e-3)
    assert steep_low.peak_gain_db == pytest.approx(steep_high.peak_gain_db, abs=1e-9)


# A sloping top parts the peak from the gain at f0, as in the real filter, and the slope goes both ways.

@pytest.fixture(scope="module")
def sloped():
    return raw.read(CASES / "tilted6.raw")


@pytest.mark.parametrize("tilt", ["rising", "falling"])
def test_bandpass_tilted(sloped, tilt):
    expected = known.tilted6_shape(tilt)
    assert abs(expected.peak_db - expected.gain_db) > 0.2

    # The peak is the largest sample, which is up to 0.03 dB under the true one at 200 points a decade.
    result = measure.bandpass(sloped["frequency"], sloped[f"v({tilt})"])
    assert result.f_low_hz == pytest.approx(expected.f_low, abs=12)
    assert result.f_high_hz == pytest.approx(expected.f_high, abs=12)
    assert result.bw_hz == pytest.approx(expected.bw, abs=20)
    assert result.f0_hz == pytest.approx(expected.f0, abs=5)
    assert result.gain_db == pytest.approx(expected.gain_db, abs=0.002)
    assert result.peak_gain_db == pytest.approx(expected.peak_db, abs=0.03)


@pytest.mark.parametrize("span", [(96e3, 1e6), (1e4, 104e3)])
def test_bandpass_without_an_edge(span):
    freq = np.logspace(math.log10(span[0]), math.log10(span[1]), 400)
    with pytest.raises(ValueError, match="never falls"):
        measure.bandpass(freq, known.bandpass2(freq))


def test_bandpass_bad_input():
    freq = np.logspace(4, 6, 401)
    with pytest.raises(ValueError):
        measure.bandpass(freq[::-1], known.bandpass2(freq))
    with pytest.raises(ValueError):
        measure.bandpass(freq, known.bandpass2(freq)[:-1])
    response = known.bandpass2(freq)
    response[7] = np.nan
    with pytest.raises(ValueError):
        measure.bandpass(freq, response)


# Tones

@pytest.fixture(scope="module")
def transient():
    return raw.read(CASES / "tone.raw")


# loop_margins

def triple_pole(freq, gain, pole_hz):
    return gain / (1 + 1j * freq / pole_hz) ** 3


def test_loop_margins_triple_pole():
    # |T| = 1 where 1 + x^2 = gain^(2/3), and -180 deg at x = tan 60 deg, where |T| = gain / 8
    gain, pole = 4.0, 1e6
    freq = np.logspace(2, 8, 1201)
    result = measure.loop_margins(freq, triple_pole(freq, gain, pole))
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    assert result.unity_hz == pytest.approx(unity, rel=2e-3)
    assert result.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(unity / pole)), abs=0.1)
    assert result.phase_cross_hz == pytest.approx(pole * math.sqrt(3), rel=2e-3)
    assert result.gm_db == pytest.approx(20 * math.log10(8 / gain), abs=0.02)


def test_loop_margins_single_pole_has_no_phase_crossing():
    freq = np.logspace(0, 8, 321)
    result = measure.loop_margins(freq, 1e4 / (1 + 1j * freq / 100))
    assert result.unity_hz == pytest.approx(1e6, rel=1e-2)
    assert result.pm_deg == pytest.approx(90, abs=0.1)
    assert math.isnan(result.gm_db) and math.isnan(result.phase_cross_hz)


def test_loop_margins_halved_gain():
    # a loop of half the gain crosses later in phase, so a factor of 2 shows in both margins
    freq = np.logspace(2, 8, 1201)
    full = measure.loop_margins(freq, triple_pole(freq, 8.0, 1e6))
    half = measure.loop_margins(freq, triple_pole(freq, 4.0, 1e6))
    assert half.pm_deg - full.pm_deg > 20
    assert half.gm_db - full.gm_db == pytest.approx(20 * math.log10(2), abs=0.02)


def test_loop_margins_bad_input():
    freq = np.logspace(2, 8, 241)
    loop = triple_pole(freq, 4.0, 1e6)
    with pytest.raises(ValueError, match="sign"):
        measure.loop_margins(freq, -loop)
    with pytest.raises(ValueError, match="under 1"):
        measure.loop_margins(freq, loop / 10)
    with pytest.raises(ValueError, match="stays above"):
        measure.loop_margins(freq, loop * 1e9)
    with pytest.raises(ValueError):
        measure.loop_margins(freq[::-1], loop)
    with pytest.raises(ValueError):
        measure.loop_margins(freq, np.where(freq > 1e5, np.nan, loop))
    with pytest.raises(ValueError):
        measure.loop_margins(freq[:-1], loop)


def test_tone(transient):
    result = measure.tone(transient["time"], transient["v(tone)"], known.TONE["freq"], 50e-6, 355.5e-6)
    assert result.periods == 30
    assert result.stop == pytest.approx(350e-6, rel=1e-12)
    assert result.amplitude == pytest.approx(known.TONE["amplitude"], rel=1e-5)
    assert result.phase_deg == pytest.approx(math.degrees(known.TONE["phase"]), abs=0.01)
    assert result.dc == pytest.approx(known.TONE["dc"], abs=1e-6)


@pytest.mark.parametrize("phase", [-2.5, -0.5, 0.0, 1.2, 3.0])
def test_tone_phase(phase):
    t = np.sort(np.random.default_rng(3).uniform(0, 100e-6, 4000))
    result = measure.tone(t, -0.2 + 0.3 * np.sin(2 * np.pi * 50e3 * t + phase), 50e3, 10e-6, 90e-6)
    assert result.phase_deg == pytest.approx(math.degrees(phase), abs=0.01)
    assert result.amplitude == pytest.approx(0.3, rel=1e-5)
    assert result.dc == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("angle, wrapped", [(0.0, 0.0), (4.3, 4.3), (-4.3, -4.3), (179.0, 179.0), (181.0, -179.0),
                                            (-181.0, 179.0), (356.0, -4.0), (-356.0, 4.0), (720.5, 0.5)])
def test_wrap_deg(angle, wrapped):
    assert measure.wrap_deg(angle) == pytest.approx(wrapped, abs=1e-12)


def test_tone_phase_step():
    # a step either way across +-180 deg reads as the short way round
    t = np.linspace(0, 100e-6, 4001)
    for first, second, step in ((178.0, -178.0, 4.0), (-178.0, 178.0, -4.0), (3.3, -1.0, -4.3)):
        phases = [measure.tone(t, np.sin(2 * np.pi * 50e3 * t + math.radians(angle)), 50e3, 10e-6, 90e-6).phase_deg
                  for angle in (first, second)]
        assert measure.wrap_deg(phases[1] - phases[0]) == pytest.approx(step, abs=1e-6)


def test_tone_window_checks(transient):
    t, v, freq = transient["time"], transient["v(tone)"], known.TONE["freq"]
    with pytest.raises(ValueError, match="outside"):
        measure.tone(t, v, freq, 300e-6, 500e-6)
    with pytest.raises(ValueError, match="outside"):
        measure.tone(t, v, freq, -10e-6, 50e-6)
    with pytest.raises(ValueError, match="less than one period"):
        measure.tone(t, v, freq, 100e-6, 109e-6)
    with pytest.raises(ValueError, match="empty"):
        measure.tone(t, v, freq, 200e-6, 100e-6)


def test_thd(transient):
    t, v, freq = transient["time"], transient["v(tone)"], known.TONE["freq"]
    expected = 10 * math.log10((known.TONE["h2"] ** 2 + known.TONE["h3"] ** 2) / known.TONE["amplitude"] ** 2)
    assert measure.thd_dbc(t, v, freq, 50e-6, 350e-6) == pytest.approx(expected, abs=0.01)

    second = 20 * math.log10(known.TONE["h2"] / known.TONE["amplitude"])
    assert measure.thd_dbc(t, v, freq, 50e-6, 350e-6, harmonics=2) == pytest.approx(second, abs=0.01)


def test_thd_ninth_harmonic():
    t = np.sort(np.random.default_rng(5).uniform(0, 200e-6, 20000))
    angle = 2 * np.pi * 100e3 * t
    v = 0.1 * np.sin(angle) + 1e-3 * np.sin(9 * angle + 0.3)
    assert measure.thd_dbc(t, v, 100e3, 20e-6, 180e-6) == pytest.approx(-40, abs=0.02)
    assert measure.thd_dbc(t, v, 100e3, 20e-6, 180e-6, harmonics=8) < -80


def test_envelope(transient):
    centres, amplitude = measure.envelope(transient["time"], transient["v(settle)"], known.SETTLE["freq"], 20e-6, 120e-6)
    assert centres.size == 10
    np.testing.assert_allclose(centres, 20e-6 + (np.arange(10) + 0.5) * 10e-6, rtol=1e-12)

    # The least-squares amplitude over each period, from the analytic waveform
    omega = 2 * np.pi * known.SETTLE["freq"]
    expected = []
    for centre in centres:
        start, stop = centre - 5e-6, centre + 5e-6
        sine = quad(lambda t: known.settle(np.array([t]))[0] * math.sin(omega * t), start, stop, limit=200)[0]
        cosine = quad(lambda t: known.settle(np.array([t]))[0] * math.cos(omega * t), start, stop, limit=200)[0]
        expected.append(math.hypot(sine, cosine) * 2 / (stop - start))
    np.testing.assert_allclose(amplitude, expected, rtol=1e-4)
    assert np.all(np.diff(amplitude) > 0)


def test_settling_time_rising(transient):
    t, v, freq = transient["time"], transient["v(settle)"], known.SETTLE["freq"]
    expected = known.SETTLE["tau"] * math.log(100)
    assert measure.settling_time(t, v, freq, 20e-6) == pytest.approx(expected, abs=1e-6)
    assert measure.settling_time(t, v, freq, 40e-6) == pytest.approx(expected - 20e-6, abs=1e-6)
    assert measure.settling_time(t, v, freq, 20e-6, tolerance=0.05) == pytest.approx(known.SETTLE["tau"] * math.log(20), abs=1e-6)


def test_settling_time_falling():
    t = np.concatenate(([0], np.sort(np.random.default_rng(11).uniform(0, 600e-6, 30000)), [600e-6]))
    tau = 40e-6
    v = 0.2 * (1 + 0.5 * np.exp(-t / tau)) * np.sin(2 * np.pi * 100e3 * t)
    assert measure.settling_time(t, v, 100e3, 0) == pytest.approx(tau * math.log(50), abs=1e-6)


def test_settling_time_never_settles():
    t = np.linspace(0, 400e-6, 20001)
    v = 0.2 * (1 - np.exp(-t / 300e-6)) * np.sin(2 * np.pi * 100e3 * t)
    with pytest.raises(ValueError, match="not within"):
        measure.settling_time(t, v, 100e3, 0)


def test_settling_time_short_record(transient):
    with pytest.raises(ValueError, match="periods"):
        measure.settling_time(transient["time"], transient["v(settle)"], known.SETTLE["freq"], 300e-6, final_periods=10)


# Wake-up envelopes, in a record that repeats its breakpoints as ngspice does

@pytest.fixture(scope="module")
def wakeup():
    return raw.read(CASES / "wake.raw")


def test_record_repeats_breakpoints(wakeup):
    t = wakeup["time"]
    np.testing.assert_array_equal(t[1:][np.diff(t) == 0], known.BREAKPOINTS)


@pytest.mark.parametrize("name", ["rings_under", "rings_under_slow", "rings_over"])
def test_settling_time_rings(wakeup, name):
    expected = known.last_exit(name)
    assert expected - known.first_entry(name) > 50e-6
    assert np.sign(known.envelope(expected - 1e-6, name) - 1) == (1 if name == "rings_over" else -1)

    # The envelope of each period is its mean, which sits up to 0.5 us off the envelope at its centre.
    t, v = wakeup["time"], wakeup[f"v({name})"]
    assert measure.settling_time(t, v, 100e3, known.ENABLE) == pytest.approx(expected, abs=1e-6)
    assert measure.settling_time(t, v, 100e3, known.ENABLE + 10e-6) == pytest.approx(expected - 10e-6, abs=1e-6)
    assert measure.settling_time(t, v, 100e3, known.ENABLE, tolerance=0.05) == pytest.approx(known.last_exit(name, 0.05), abs=1e-6)


def test_settling_time_enters_once(wakeup):
    expected = known.last_exit("once")
    assert expected == pytest.approx(known.first_entry("once"), abs=1e-12)
    measured = measure.settling_time(wakeup["time"], wakeup["v(once)"], 100e3, known.ENABLE)
    assert measured == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["once", "rings_under", "rings_over"])
def test_tone_across_a_breakpoint(wakeup, name):
    result = measure.tone(wakeup["time"], wakeup[f"v({name})"], 100e3, 250e-6, 350e-6)
    assert result.periods == 10

    # What is left of the ringing is a slow envelope, so the fit gives its mean over the window.
    level = np.mean(known.envelope(np.linspace(250e-6, 350e-6, 100001) - known.ENABLE, name))
    assert result.amplitude == pytest.approx(known.SETTLE["amplitude"] * level, rel=1e-5)
    assert result.phase_deg == pytest.approx(0, abs=0.01)
    assert result.dc == pytest.approx(0, abs=1e-4 * known.SETTLE["amplitude"])


def test_average_of_a_repeated_step(wakeup):
    expected = -(known.STEP_SUPPLY["off"] * known.ENABLE + known.STEP_SUPPLY["on"] * (known.WAKE_RECORD - known.ENABLE))
    assert measure.average(wakeup["time"], wakeup["i(vdd)"], 0, known.WAKE_RECORD) == pytest.approx(expected / known.WAKE_RECORD, rel=1e-9)
    assert measure.average(wakeup["time"], wakeup["i(vdd)"], 0, known.ENABLE) == pytest.approx(-known.STEP_SUPPLY["off"], rel=1e-9)
    assert measure.average(wakeup["time"], wakeup["i(vdd)"], known.ENABLE, 40e-6) == pytest.approx(-known.STEP_SUPPLY["on"], rel=1e-9)


# Plain numbers

def test_gain_db():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(0.15, 0.3) == pytest.approx(-6.0206, abs=1e-4)
    for bad in [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0)]:
        with pytest.raises(ValueError):
            measure.gain_db(*bad)


def test_average(transient):
    t, current = transient["time"], transient["i(vdd)"]
    start, stop = 50e-6, 330e-6
    expected = -(known.SUPPLY["base"] + known.SUPPLY["ramp"] * (start + stop) / 2 / known.RECORD)
    assert measure.average(t, current, start, stop) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        measure.average(t, current, stop, start)
    with pytest.raises(ValueError):
        measure.average(t, current, 350e-6, 500e-6)


def test_average_of_a_step():
    t = np.array([0, 1, 1, 2, 4.0])
    y = np.array([0, 0, 1, 1, 1.0])
    assert measure.average(t, y, 0, 4) == pytest.approx(0.75)
    assert measure.average(t, y, 0.5, 1.5) == pytest.approx(0.5)


# Tune code

def test_best_code_either_side():
    assert measure.best_code({3: 99.0e3, 4: 101.5e3}) == 3
    assert measure.best_code({3: 98.0e3, 4: 100.5e3}) == 4
    assert measure.best_code({4: 100.5e3, 3: 98.0e3}) == 4
    assert measure.best_code({3: 99.0e3, 4: 101.0e3}) == 3
    assert measure.best_code({4: 101.0e3, 3: 99.0e3}) == 3
    assert measure.best_code({0: 60e3, 9: 90e3, 20: 140e3}, target=90e3) == 9
    assert measure.best_code({5: None, 6: 103e3, 8: 97.5e3}) == 8


def test_best_code_bad_input():
    with pytest.raises(ValueError):
        measure.best_code({})
    with pytest.raises(ValueError):
        measure.best_code({1: None})
    with pytest.raises(ValueError):
        measure.best_code({1: math.nan, 2: 100e3})


def f0_of(code):
    return 70e3 * 1.0135 ** code


@pytest.mark.parametrize("target", [50e3, 70e3, 80e3, 100e3, 100.9e3, 101.5e3, 140e3, f0_of(63), 200e3])
def test_search_code(target):
    calls = []

    def evaluate(code):
        calls.append(code)
        return f0_of(code)

    code, f0, seen = measure.search_code(evaluate, target)
    assert code == measure.best_code({code: f0_of(code) for code in range(64)}, target)
    assert f0 == f0_of(code)
    assert len(calls) == len(set(calls)) <= 8
    assert seen == {code: f0_of(code) for code in calls}


def test_search_code_sweep():
    for target in np.linspace(60e3, 180e3, 241):
        code, _, seen = measure.search_code(f0_of, target)
        assert code == measure.best_code({code: f0_of(code) for code in range(64)}, target)
        assert len(seen) <= 8
        neighbours = [each for each in (code - 1, code + 1) if 0 <= each <= 63]
        assert any(each in seen for each in neighbours)


def test_search_code_not_rising():
    with pytest.raises(ValueError, match="does not rise"):
        measure.search_code(lambda code: 150e3 - 1e3 * code)


@pytest.mark.parametrize("start", [0, 20, 27, 28, 35, 63])
@pytest.mark.parametrize("target", [50e3, 100e3, 101.5e3, 200e3])
def test_walk_code(start, target):
    code, seen = measure.walk_code(f0_of, start, target)
    assert code == measure.best_code({code: f0_of(code) for code in range(64)}, target)
    assert seen == {each: f0_of(each) for each in seen}
    assert len(seen) == abs(code - start) + 1 or len(seen) == abs(code - start) + 2


def test_walk_code_outside():
    with pytest.raises(ValueError):
        measure.walk_code(f0_of, 64)


# Noise

def test_integrate_noise():
    plot = raw.read(CASES / "noise.raw", "noise spectral")
    freq, density = plot["frequency"], plot["onoise_spectrum"]
    assert measure.integrate_noise(freq, density, 95e3, 105e3) == pytest.approx(known.noise_total(95e3, 105e3), rel=1e-9)
    assert measure.integrate_noise(freq, plot["inoise_spectrum"], 95e3, 105e3) == pytest.approx(known.noise_total(95e3, 105e3) / 2, rel=1e-9)

    total = raw.read(CASES / "noise.raw")["onoise_total"][0]
    assert measure.integrate_noise(freq, density, freq[0], freq[-1]) == pytest.approx(total, rel=1e-9)


def test_integrate_noise_band_checks():
    freq = np.logspace(3, 6, 151)
    density = np.full_like(freq, 1e-8)
    assert measure.integrate_noise(freq, density, 10e3, 20e3) == pytest.approx(1e-8 * 100, rel=1e-12)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, density, 105e3, 95e3)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, density, 500, 2e3)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, density, 500e3, 2e6)


def dac_law_f0(scale, bend):
    """f0 against code going nearly as 50 + code, as the DAC and the MOS resistors make it."""
    def f0(code):
        vd = 0.2068 + 0.0041375 * code
        return 100e3 / scale * vd / 0.335 * (1 + bend * (vd - 0.335))
    return f0


def dac_law_predict(code, f0, target):
    return (50 + code) * target / f0 - 50


@pytest.mark.parametrize("held", [(), (0, 31, 63)])
def test_search_code_predicted_matches_bisection(held):
    """The predicted search chooses the bisection's code over corners from 0.76 to 1.33 of f0, with fewer runs."""
    predicted_runs, bisection_runs = [], []
    for scale in np.linspace(0.76, 1.33, 20):
        for bend in (-0.15, 0.0, 0.3):
            curve = dac_law_f0(scale, bend)
            for target in np.linspace(95e3, 105e3, 6):
                code, _, seen = measure.search_code(curve, target, predict=dac_law_predict, known=held)
                reference, _, bisected = measure.search_code(curve, target)
                assert code == reference == measure.best_code({c: curve(c) for c in range(64)}, target)
                predicted_runs.append(len(set(seen) - set(held)))
                bisection_runs.append(len(set(bisected) - set(held)))
    assert max(predicted_runs) <= 5
    assert np.mean(predicted_runs) < np.mean(bisection_runs) - 2


@pytest.mark.parametrize("target", [50e3, 70e3, 100e3, 140e3, f0_of(63), 200e3])
def test_search_code_predicted_far_targets(target):
    """A poor law and targets at or past the range ends still end on the nearest code, within ten runs."""
    code, _, seen = measure.search_code(f0_of, target, predict=dac_law_predict)
    assert code == measure.best_code({code: f0_of(code) for code in range(64)}, target)
    assert len(seen) <= 10


def test_search_code_predicted_not_rising():
    with pytest.raises(ValueError, match="does not rise"):
        measure.search_code(lambda code: 150e3 - 1e3 * code, predict=dac_law_predict)
