"""SNDR of a coherent sine record."""

import math

import numpy as np

from hogbit.measure import MeasureError

RECORD_LENGTH = 2048
SIGNAL_BIN = 1021


def sine_record(amplitude, length=RECORD_LENGTH, cycles=SIGNAL_BIN):
    """One coherent sine, cycles whole periods in length samples."""
    if math.gcd(length, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {length} samples repeat codes")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def power_spectrum(record):
    """One-sided power of each bin from DC to Nyquist. No window: the record must be coherent."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4 or record.size % 2:
        raise MeasureError(f"a record of {record.size} points")
    if not np.all(np.isfinite(record)):
        raise MeasureError("a code is not a number")
    power = np.abs(np.fft.rfft(record)) ** 2
    # Every bin but DC and Nyquist stands for a positive and a negative frequency
    power[1:-1] *= 2
    return power / record.size ** 2


def sndr_db(record, signal_bin=SIGNAL_BIN, length=RECORD_LENGTH):
    """Signal bin against every other bin but DC, in dB."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != length:
        raise MeasureError(f"the record holds {record.size} codes, not {length}")
    power = power_spectrum(record)
    if not 0 < signal_bin < power.size - 1:
        raise MeasureError(f"bin {signal_bin} is outside the spectrum")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("no signal or no noise in the record")
    return 10 * math.log10(signal / rest)
