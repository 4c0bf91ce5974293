import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from winc import measure, ngspice
from winc.measure import MeasurementError

SYNTHETIC_CORE = Path(__file__).parent / "cases/synthetic_core.sp"


def chebyshev(ripple_db, edge=1e6, points=200):
    """Third-order Chebyshev at half gain. Its gain is ripple_db below DC at edge."""
    numerator, denominator = signal.cheby1(3, ripple_db, 2 * math.pi * edge, analog=True)
    freq = np.logspace(2, 7, 5 * points + 1)
    _, response = signal.freqs(numerator, denominator, 2 * math.pi * freq)
    return freq, 0.5 * response


def minus_one_db_frequency(ripple_db):
    """Highest frequency 1 dB below DC, from the closed form |H|^2 = 1 / (1 + eps^2 T3(x)^2)."""
    eps2 = 10 ** (ripple_db / 10) - 1
    t3 = math.sqrt((10 ** 0.1 - 1) / eps2)
    return 1e6 * float(np.max(np.roots([4, 0, -3, -t3]).real))


# FREQUENCY RESPONSE

def test_edge_dc_gain_and_ripple_of_chebyshev():
    freq, response = chebyshev(1.0)
    gain = measure.gain_db(response)
    edge = measure.passband_edge(freq, gain)
    assert edge == pytest.approx(1e6, rel=1e-3)
    assert measure.dc_gain(freq, gain) == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert measure.ripple(freq, gain, edge) == pytest.approx(1.0, abs=0.01)


def test_edge_takes_the_highest_crossing():
    # With 1.2 dB of ripple the gain also crosses the -1 dB level twice inside the passband.
    freq, response = chebyshev(1.2)
    gain = measure.gain_db(response)
    crossings = np.count_nonzero(np.diff(np.sign(gain - (gain[0] - 1))))
    assert crossings == 3
    edge = measure.passband_edge(freq, gain)
    assert edge == pytest.approx(minus_one_db_frequency(1.2), rel=1e-3)
    assert measure.ripple(freq, gain, edge) == pytest.approx(1.2, abs=0.01)


def test_ripple_of_a_flat_passband_is_the_drop():
    freq, response = chebyshev(0.5)
    gain = measure.gain_db(response)
    assert measure.ripple(freq, gain, measure.passband_edge(freq, gain)) == pytest.approx(1.0, abs=1e-9)


def test_edge_of_a_response_that_never_falls_fails():
    freq = np.logspace(2, 7, 100)
    with pytest.raises(MeasurementError):
        measure.passband_edge(freq, np.full(freq.size, -6.0))


def test_garbled_sweep_fails():
    freq, response = chebyshev(1.0)
    gain = measure.gain_db(response)
    with pytest.raises(MeasurementError):
        measure.passband_edge(freq[::-1], gain[::-1])
    with pytest.raises(MeasurementError):
        measure.passband_edge(freq, gain[:-1])
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.passband_edge(freq, broken)
    with pytest.raises(MeasurementError):
        measure.gain_db(np.zeros(4))
    with pytest.raises(MeasurementError):
        measure.dc_gain([], [])


# SUPPLY REJECTION

def test_worst_rejection_at_either_end_of_the_band():
    freq = np.logspace(2, 7, 501)
    through = np.full(freq.size, 0.5 + 0j)
    rising = 0.5 * freq / 1e7 * 1j  # worst at 1 MHz: 20 dB
    falling = 0.5 * 1e2 / freq + 0j  # worst at 1 kHz: 20 dB less 0 dB at 100 Hz outside the band
    assert measure.supply_rejection(freq, through, rising) == pytest.approx(20.0, abs=1e-6)
    assert measure.supply_rejection(freq, through, falling) == pytest.approx(20.0, abs=1e-6)
    assert measure.supply_rejection(freq, through, 0.5 * rising) == pytest.approx(26.0206, abs=1e-3)
    assert measure.supply_rejection(freq, through, 0.5 * falling) == pytest.approx(26.0206, abs=1e-3)


def test_rejection_is_input_referred():
    freq = np.logspace(2, 7, 501)
    assert measure.supply_rejection(freq, np.full(freq.size, 0.25), np.full(freq.size, 0.0025)) == pytest.approx(40.0)


def test_rejection_without_supply_path_fails():
    freq = np.logspace(2, 7, 501)
    with pytest.raises(MeasurementError):
        measure.supply_rejection(freq, np.full(freq.size, 0.5), np.zeros(freq.size))
    with pytest.raises(MeasurementError):
        measure.supply_rejection(freq[freq > 2e3], np.full(np.count_nonzero(freq > 2e3), 0.5),
                                 np.full(np.count_nonzero(freq > 2e3), 1e-3))


# NOISE

def test_white_noise_over_the_band():
    freq = np.logspace(2, 7, 251)
    total = measure.integrated_noise(freq, np.full(freq.size, 100e-9))
    assert total == pytest.approx(100e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_noise_falling_as_one_over_f():
    freq = np.logspace(2, 7, 1001)
    density = 1e-6 / np.sqrt(freq)  # power 1e-12 / f, so the band holds 1e-12 ln(1000)
    total = measure.integrated_noise(freq, density)
    assert total == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-3)


def test_bad_noise_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(freq, np.full(freq.size, -1e-9))
    with pytest.raises(MeasurementError):
        measure.integrated_noise(freq[1:], np.full(freq.size - 1, 1e-9))
    with pytest.raises(MeasurementError, match="negative or undefined"):
        measure.check_noise_sources({"frequency": freq, "onoise_xs1": np.full(freq.size, np.nan)})
    measure.check_noise_sources({"frequency": freq, "onoise_xs1": np.full(freq.size, 1e-9)})


# SETTLING AND DISTORTION

def test_first_order_settling():
    tau, delay = 0.5e-6, 1e-6
    time = np.concatenate([np.linspace(0, delay, 50), delay + np.geomspace(1e-10, 15e-6, 2000)])
    for sign in (1, -1):
        step = 1.65 + sign * 0.05 * np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0)
        assert measure.settling_time(time, step, delay) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_unsettled_or_missing_step_fails():
    time = np.linspace(0, 5e-6, 500)
    with pytest.raises(MeasurementError, match="not settled"):
        measure.settling_time(time, 1.65 + 0.05 * (1 - np.exp(-time / 2e-6)), 0.1e-6)
    with pytest.raises(MeasurementError, match="does not step"):
        measure.settling_time(time, np.full(time.size, 1.65), 1e-6)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, np.full(time.size, 1.65), 6e-6)


def test_tone_amplitudes_over_a_dc_level():
    # an uneven record, as a transient writes it, with two tones about 1.65 V
    steps = np.random.default_rng(3).uniform(4e-9, 10e-9, 9000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 1.65 + 0.024 * np.sin(2 * math.pi * 1e5 * time + 0.3) + 0.5e-3 * np.cos(2 * math.pi * 4e6 * time)
    assert measure.tone_amplitude(time, wave, 1e5, 13e-6, 33e-6) == pytest.approx(0.024, rel=1e-4)
    # linear interpolation between points up to 10 ns apart takes about 0.3 % off a 4 MHz tone
    assert measure.tone_amplitude(time, wave, 4e6, 13e-6, 33e-6) == pytest.approx(0.5e-3, rel=5e-3)
    assert measure.tone_amplitude(time, wave, 2e5, 13e-6, 33e-6) < 1e-7
    level = measure.tone_amplitude(time, wave - 1.65, 1e5, 13e-6, 33e-6)
    assert measure.tone_amplitude(time, wave, 1e5, 13e-6, 33e-6) == pytest.approx(level, rel=1e-9)


def test_tone_window_checks():
    time = np.linspace(0, 40e-6, 4001)
    wave = np.sin(2 * math.pi * 1e5 * time)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone_amplitude(time, wave, 1e5, 13e-6, 28e-6)
    with pytest.raises(MeasurementError, match="cover"):
        measure.tone_amplitude(time, wave, 1e5, 30e-6, 50e-6)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time[:2], wave[:2], 1e5, 0, 10e-6)


def test_known_harmonics():
    frequency = 200e3
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0, 30e-6], rng.uniform(0, 30e-6, 20000)]))
    phase = 2 * math.pi * frequency * time
    wave = 1.65 + 0.1 * np.sin(phase) + 1e-3 * np.sin(2 * phase + 0.3) + 0.5e-3 * np.cos(3 * phase)
    expected = 10 * math.log10((1e-3 ** 2 + 0.5e-3 ** 2) / 0.1 ** 2)
    assert measure.harmonic_distortion(time, wave, frequency, 10e-6, 4) == pytest.approx(expected, abs=0.05)


def test_distortion_window_checks():
    time = np.linspace(0, 20e-6, 4001)
    wave = np.sin(2 * math.pi * 200e3 * time)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion(time, wave, 200e3, 10e-6, 4)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion(time, wave, 200e3, 0.0, 2.5)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion(time, np.zeros(time.size), 200e3, 0.0, 2)


# END TO END ON THE BEHAVIOURAL CORE

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_characterise_synthetic_core(tmp_path):
    setup = ngspice.own_setup(tmp_path, core=SYNTHETIC_CORE)
    figures = measure.characterise(setup, tmp_path / "measure", 1.2 + 2 * math.pi * 2e-12 / 2.024 / 6e-6 * 1e6)
    assert figures.dc_gain == pytest.approx(-6.0206, abs=0.01)
    assert figures.edge == pytest.approx(1.0e6, rel=0.005)
    assert figures.edge_min_load > figures.edge > figures.edge_max_load
    assert figures.edge_min_load / figures.edge_max_load == pytest.approx(1.011, abs=0.003)
    assert figures.ripple == pytest.approx(1.0, abs=0.03)
    assert figures.settle == pytest.approx(2.4e-6, rel=0.05)
    assert figures.thd < -80
    assert 30 < figures.psrr < 80
    assert 0 < figures.noise < 20e-6
