"""Figures of a modulator output record: SNDR, SFDR, plain mean and sinc2-weighted mean."""
import numpy as np

DC_BINS = 2          # Hann main lobe of DC
SIDE_BINS = 1        # Hann main lobe either side of the tone


def _checked(codes, least):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < least:
        raise ValueError(f"need a record of at least {least} codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds a value that is not a number")
    return codes


def spectrum(codes):
    """Power per bin of a Hann-windowed record, one-sided."""
    codes = _checked(codes, 16)
    window = np.hanning(codes.size + 1)[:-1]
    return np.abs(np.fft.rfft(codes * window)) ** 2


def _tone(codes, signal_bin, band_bins, last_bin):
    """Spectrum and the tone's power over its main lobe, once the tone and the bins up to last_bin fit."""
    power = spectrum(codes)
    if not DC_BINS + SIDE_BINS <= signal_bin <= band_bins - SIDE_BINS - 1:
        raise ValueError(f"tone bin {signal_bin} does not sit inside band 0..{band_bins}")
    if last_bin >= power.size:
        raise ValueError(f"band of {band_bins} bins exceeds the record")
    return power, power[signal_bin - SIDE_BINS:signal_bin + SIDE_BINS + 1].sum()


def sndr_db(codes, signal_bin, band_bins):
    """SNDR in dB over bins 0..band_bins, Hann window, DC and the tone's main lobe set apart."""
    power, signal = _tone(codes, signal_bin, band_bins, band_bins)
    noise = power[DC_BINS:band_bins + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise ValueError("record has no signal or no noise in band")
    return 10 * np.log10(signal / noise)


def sfdr_db(codes, signal_bin, band_bins):
    """Tone over the largest other in-band component, each summed over its Hann main lobe.

    A spur's lobe must clear DC's and the tone's, so candidate centres start one bin past DC's
    lobe and stay two bins or more from the tone.
    """
    power, signal = _tone(codes, signal_bin, band_bins, band_bins + SIDE_BINS)
    centres = [k for k in range(DC_BINS + SIDE_BINS, band_bins + 1) if abs(k - signal_bin) > 2 * SIDE_BINS]
    spur = max(power[k - SIDE_BINS:k + SIDE_BINS + 1].sum() for k in centres)
    if spur <= 0 or signal <= 0:
        raise ValueError("record has no signal or no spur in band")
    return 10 * np.log10(signal / spur)


def plain_mean(codes):
    return float(np.mean(_checked(codes, 1)))


def sinc2_mean(codes):
    """Mean with triangular (sinc2) weights, which suppresses shaped noise at the record's ends."""
    codes = _checked(codes, 3)
    n = codes.size
    weights = np.minimum(np.arange(1, n + 1), np.arange(n, 0, -1)).astype(float)
    return float(np.dot(weights, codes) / weights.sum())
