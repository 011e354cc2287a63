import numpy as np
import pytest

from funask import noise_tones


def test_tones_give_the_density():
    frequency, _, amplitude = noise_tones.tones()
    power = len(frequency) * amplitude**2 / 2
    bandwidth = noise_tones.TONES * noise_tones.SPACING_HZ
    assert np.sqrt(power / bandwidth) == pytest.approx(10e-9, rel=1e-9)


def test_one_tone_in_each_bin():
    frequency, phase, _ = noise_tones.tones()
    bins = np.floor(frequency / noise_tones.SPACING_HZ)
    assert np.array_equal(bins, np.arange(noise_tones.TONES))
    assert phase.min() >= 0 and phase.max() < 2 * np.pi


def test_sum_has_the_rms_of_the_band():
    frequency, phase, amplitude = noise_tones.tones()
    time = np.arange(0, 32e-6, 1e-9)
    noise = sum(np.sum(amplitude * np.sin(2 * np.pi * frequency[i:i + 50, None] * time
                                          + phase[i:i + 50, None]), axis=0)
                for i in range(0, len(frequency), 50))
    rms = 10e-9 * np.sqrt(noise_tones.TONES * noise_tones.SPACING_HZ)
    assert np.std(noise) == pytest.approx(rms, rel=0.05)
    assert abs(np.mean(noise)) < 0.05 * rms


def test_committed_file_is_current():
    assert noise_tones.OUTPUT.read_text() == noise_tones.deck_text()
