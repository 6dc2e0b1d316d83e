import math

import numpy as np
import pytest

from hogbit import spectrum
from hogbit.measure import MeasureError


def quantised(amplitude):
    return np.clip(np.floor(511.5 + spectrum.sine_record(amplitude) + 0.5), 0, 1023)


def test_ideal_ten_bit_sine():
    # 6.02 x 10 + 1.76 dB for a full-scale sine and one-LSB steps
    assert spectrum.sndr_db(quantised(511.5)) == pytest.approx(61.96, abs=0.15)


def test_half_scale_sine_loses_six_db():
    assert spectrum.sndr_db(quantised(255.75)) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_known_harmonic_sets_the_ratio():
    samples = np.arange(spectrum.RECORD_LENGTH)
    record = 500 * np.sin(2 * np.pi * 1021 * samples / 2048) + 5 * np.cos(2 * np.pi * 3 * samples / 2048)
    assert spectrum.sndr_db(record) == pytest.approx(40.0, abs=1e-9)


def test_known_noise_sets_the_ratio():
    noise = np.random.default_rng(7).normal(0, 1.0, spectrum.RECORD_LENGTH)
    record = spectrum.sine_record(512) + noise
    expected = 10 * math.log10(512 ** 2 / 2 / np.mean(noise ** 2))
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=0.05)
    assert spectrum.sndr_db(record) == pytest.approx(51.17, abs=0.3)


def test_dc_is_left_out():
    record = quantised(511.5)
    assert spectrum.sndr_db(record + 300) == pytest.approx(spectrum.sndr_db(record), abs=1e-9)


def test_nyquist_bin_counts_once():
    samples = np.arange(spectrum.RECORD_LENGTH)
    record = spectrum.sine_record(1.0) + 0.01 * np.cos(np.pi * samples)
    # The Nyquist tone's power is 0.01 squared, not half of it
    assert spectrum.sndr_db(record) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-9)


def test_wrong_signal_bin_reads_low():
    assert spectrum.sndr_db(quantised(511.5), signal_bin=1019) < 0


def test_swapped_arguments_fail():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(1021, quantised(511.5))


def test_missing_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(None)
    with pytest.raises(MeasureError):
        spectrum.sndr_db([])


def test_wrong_length_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(quantised(511.5)[:-1])
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.concatenate([quantised(511.5)] * 2))


def test_garbled_code_fails():
    record = quantised(511.5)
    record[100] = np.nan
    with pytest.raises(MeasureError):
        spectrum.sndr_db(record)


def test_silent_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.zeros(spectrum.RECORD_LENGTH))


def test_sine_record_is_coherent():
    record = spectrum.sine_record(1.5)
    assert record.max() == pytest.approx(1.5, rel=1e-5)
    assert record.min() == pytest.approx(-1.5, rel=1e-5)
    with pytest.raises(MeasureError):
        spectrum.sine_record(1.0, cycles=1024)
