# ----------------------------------------------------------------------------
# measure.py   SNDR, ENOB, INL and DNL of converter records
# ----------------------------------------------------------------------------

import math

import numpy as np

LEAKAGE_LIMIT_DBC = -40.0


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

def coherent_cycles(points, sample_rate, frequency):
    """Odd cycle count nearest frequency, prime to the record length"""
    target = frequency * points / sample_rate
    candidates = range(1, points // 2, 2)
    usable = [cycles for cycles in candidates if math.gcd(cycles, points) == 1]
    if not usable:
        raise RecordError(f"no odd cycle count fits a record of {points}")
    return min(usable, key=lambda cycles: abs(cycles - target))


def tone(points, cycles, amplitude):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum(codes):
    """One-sided power per bin of a record, DC removed"""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise RecordError("record must be a finite one-dimensional array of codes")
    record = record - record.mean()
    return np.abs(np.fft.rfft(record)) ** 2


def sndr_db(codes, cycles):
    """SNDR of a coherent, unwindowed record whose tone has the given cycles"""
    power = spectrum(codes)
    points = len(codes)
    if not 0 < cycles < points // 2:
        raise RecordError(f"tone of {cycles} cycles does not fit a record of {points}")

    # A coherent tone sits in its own bin. A peak elsewhere, or leakage into
    # the next bins, means the record or the cycle count is wrong.
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise RecordError(f"the largest bin is not the tone's bin {cycles}")
    neighbours = max(power[cycles - 1], power[cycles + 1])
    if 10 * np.log10(neighbours / power[cycles] + 1e-30) > LEAKAGE_LIMIT_DBC:
        raise RecordError("the tone leaks into its neighbouring bins: not coherent")

    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("the record holds no noise or distortion at all")
    return 10 * np.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# ----------------------------------------------------------------------------
# Linearity from a ramp
# ----------------------------------------------------------------------------

def code_density(codes, full_codes=1024):
    """INL and DNL in LSB from the code histogram of a slow ramp

    End codes are left out, and the inner codes set the mean width, so the
    result is end-point INL.
    """
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise RecordError("ramp record is empty")
    if np.any(record < 0) or np.any(record >= full_codes):
        raise RecordError("ramp record holds codes outside the converter's range")
    edge = max(1, record.size // 100)
    if record[-edge:].mean() <= record[:edge].mean():
        raise RecordError("ramp record falls: the ramp or the sign is reversed")

    hits = np.bincount(record, minlength=full_codes).astype(float)
    inner = hits[1:full_codes - 1]
    if inner.mean() < 4:
        raise RecordError("ramp too coarse: fewer than four points a code")
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return {
        "codes": np.arange(1, full_codes - 1),
        "dnl": dnl,
        "inl": inl,
        "missing_codes": int(np.sum(inner == 0)),
    }
