import numpy as np
import pytest

from measure import MeasureError
from measure.bit_train import (EDGE, decide, decision_times, envelope_corners, noise_samples, periodogram, resample,
                               seeded_bits, spectrum_check)

STEP = 50e-9
SAMPLES = 80000
TABLE_FREQ = np.logspace(1, 8, 141)


def white_and_flicker(white=4e-12, flicker=1e-7, tau=0.6e-6, freq=TABLE_FREQ):
    """Density in V/sqrt(Hz) of white and 1/f noise behind one pole, as the model's .noise."""
    return np.sqrt((white + flicker / freq) / (1 + (2 * np.pi * freq * tau) ** 2))


def test_bits_are_seeded_and_balanced():
    bits = seeded_bits(1000, 1)
    assert np.array_equal(bits, seeded_bits(1000, 1))
    assert not np.array_equal(bits, seeded_bits(1000, 2))
    assert 450 < bits.sum() < 550
    with pytest.raises(MeasureError):
        seeded_bits(0, 1)


def test_envelope_edges_sit_at_the_bit_boundaries():
    times, levels = envelope_corners([1, 1, 0, 1], 4e-6, 4e-6, 5e-3)
    assert list(times) == pytest.approx([0, 4e-6, 4e-6 + EDGE, 12e-6, 12e-6 + EDGE, 16e-6, 16e-6 + EDGE, 20e-6])
    assert list(levels) == pytest.approx([0, 0, 5e-3, 5e-3, 0, 0, 5e-3, 5e-3])
    assert np.all(np.diff(times) > 0)
    assert list(decision_times(4, 4e-6, 4e-6)) == pytest.approx([8e-6, 12e-6, 16e-6, 20e-6])


def test_noise_of_a_flat_table_integrates_to_its_known_rms():
    # 1e-12 V^2/Hz from 1 kHz to 1 MHz is 31.6 uV rms
    flat = np.full(TABLE_FREQ.size, 1e-6)
    noise = noise_samples(TABLE_FREQ, flat, SAMPLES, STEP, 3)
    check = spectrum_check(noise, STEP, TABLE_FREQ, flat)
    assert check.source_rms == pytest.approx(np.sqrt(1e-12 * 999e3), rel=2e-3)
    assert abs(check.worst_db) < 0.01
    # the whole record up to Nyquist: 1e-12 V^2/Hz over 10 MHz
    assert np.std(noise) == pytest.approx(np.sqrt(1e-12 * 1e7), rel=1e-2)


def test_shaped_noise_matches_its_table_and_a_doubled_table_reads_3_db():
    density = white_and_flicker()
    noise = noise_samples(TABLE_FREQ, density, SAMPLES, STEP, 4)
    assert abs(spectrum_check(noise, STEP, TABLE_FREQ, density).worst_db) < 0.01
    doubled = spectrum_check(noise, STEP, TABLE_FREQ, np.sqrt(2) * density)
    assert doubled.worst_db == pytest.approx(-3.01, abs=0.01)
    assert doubled.table_rms == pytest.approx(np.sqrt(2) * doubled.source_rms, rel=1e-6)


def test_noise_is_seeded():
    density = white_and_flicker()
    first = noise_samples(TABLE_FREQ, density, 1000, STEP, 5)
    assert np.array_equal(first, noise_samples(TABLE_FREQ, density, 1000, STEP, 5))
    assert not np.array_equal(first, noise_samples(TABLE_FREQ, density, 1000, STEP, 6))


def test_noise_refuses_a_short_table_or_an_odd_record():
    density = white_and_flicker()
    with pytest.raises(MeasureError, match="spans"):
        noise_samples(TABLE_FREQ[40:], density[40:], SAMPLES, STEP, 1)
    with pytest.raises(MeasureError, match="even"):
        noise_samples(TABLE_FREQ, density, 1001, STEP, 1)
    with pytest.raises(MeasureError, match="zero or negative"):
        noise_samples(TABLE_FREQ, np.zeros(TABLE_FREQ.size), SAMPLES, STEP, 1)
    with pytest.raises(MeasureError, match="too short"):
        spectrum_check(np.zeros(1000), STEP, TABLE_FREQ, density)


def test_periodogram_of_a_known_sine():
    # a 1 mV sine on bin 40 holds 0.5 uV^2 in one bin of 1 / (4000 x 50 ns)
    t = STEP * np.arange(4000)
    freq, power = periodogram(1e-3 * np.sin(2 * np.pi * 40 / (4000 * STEP) * t), STEP)
    assert power[39] * (freq[1] - freq[0]) == pytest.approx(0.5e-6, rel=1e-9)


def test_resample_reads_pwl_corners_back():
    t = np.array([0, 1e-7, 1.5e-7, 2e-7])
    y = np.array([0.0, 1.0, 0.0, 2.0])
    assert list(resample(t, y, 0.0, 1e-7, 3)) == pytest.approx([0, 1, 2])
    with pytest.raises(MeasureError, match="outside"):
        resample(t, y, 0.0, 1e-7, 4)


def square(bits, lead, bit_time, low, high, points_per_bit=40):
    t = np.linspace(0, lead + len(bits) * bit_time, (len(bits) + 1) * points_per_bit + 1)
    index = np.clip(((t - lead) // bit_time).astype(int), -1, len(bits) - 1)
    level = np.where(index < 0, low, np.where(np.array(bits)[index] == 1, high, low))
    return t, level.astype(float)


def test_decisions_of_a_clean_train_and_of_known_errors():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, level = square(bits, 1e-6, 1e-6, 0.0, 0.1)
    times = decision_times(len(bits), 1e-6, 1e-6) - 1e-7
    clean = decide(t, level, times, bits, 0.0, 0.1)
    assert clean.threshold == pytest.approx(0.05)
    assert clean.missed == 0 and list(clean.decided) == bits
    assert clean.closest == pytest.approx(0.05)
    # noise of 0.06 V on two bits pushes them past the threshold, 0.04 V on another does not
    hit = level.copy()
    for bit, push in ((1, 0.06), (3, -0.06), (4, 0.04)):
        hit[np.abs(t - times[bit]) < 2e-8] += push
    pushed = decide(t, hit, times, bits, 0.0, 0.1)
    assert pushed.missed == 2
    assert pushed.closest == pytest.approx(-0.01)


def test_decisions_follow_a_falling_envelope():
    bits = [1, 0, 0, 1]
    t, level = square(bits, 1e-6, 1e-6, 0.4, 0.3)
    times = decision_times(len(bits), 1e-6, 1e-6) - 1e-7
    falling = decide(t, level, times, bits, 0.4, 0.3)
    assert falling.missed == 0
    assert falling.closest == pytest.approx(0.05)
    # levels given the wrong way round read every bit wrong
    assert decide(t, level, times, bits, 0.3, 0.4).missed == 4


def test_decisions_refuse_bad_input():
    bits = [1, 0]
    t, level = square(bits, 1e-6, 1e-6, 0.0, 0.1)
    times = decision_times(2, 1e-6, 1e-6) - 1e-7
    with pytest.raises(MeasureError, match="reading times for"):
        decide(t, level, times[:1], bits, 0.0, 0.1)
    with pytest.raises(MeasureError, match="equal"):
        decide(t, level, times, bits, 0.1, 0.1)
    with pytest.raises(MeasureError, match="outside"):
        decide(t, level, times + 1e-6, bits, 0.0, 0.1)
    with pytest.raises(MeasureError, match="0 or 1"):
        decide(t, level, times, [2, 0], 0.0, 0.1)
