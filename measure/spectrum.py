"""In-band SNDR of a bitstream."""

import numpy as np
from scipy import signal

from measure.waveform import WaveformError

# Blackman-Harris leaks a tone into three bins each side
TONE_BINS = 3

# Bins next to DC that hold the offset, which is removed
DC_BINS = 3


def sndr(stream, rate, band, tone_bin):
    """SNDR in dB of a stream over 0 to band, a coherent tone in bin tone_bin, the offset removed.

    Returns (sndr_db, frequencies, power), power in dB of each bin against the energy of a unit sine."""
    stream = np.asarray(stream, dtype=float)
    length = len(stream)
    if length < 1024 or length & (length - 1):
        raise WaveformError(f"{length} samples; the spectrum needs a power of two of at least 1024")
    if not np.all(np.isfinite(stream)):
        raise WaveformError("the stream holds nan or inf")
    window = signal.windows.blackmanharris(length)
    spectrum = np.abs(np.fft.rfft((stream - np.mean(stream)) * window)) ** 2
    frequencies = np.fft.rfftfreq(length, 1.0 / rate)
    edge = int(np.floor(band * length / rate))
    if not DC_BINS + TONE_BINS < tone_bin < edge - TONE_BINS:
        raise WaveformError(f"tone bin {tone_bin} lies outside the band's bins {DC_BINS + TONE_BINS + 1} to {edge - TONE_BINS - 1}")
    tone = spectrum[tone_bin - TONE_BINS:tone_bin + TONE_BINS + 1].sum()
    inband = spectrum[DC_BINS + 1:edge + 1].sum() - tone
    if inband <= 0 or tone <= 0:
        raise WaveformError("no tone or no noise in the band")
    # Energy of a unit sine in the one-sided spectrum, by Parseval
    full_scale = length * np.sum(window ** 2) / 4
    power = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    return 10 * np.log10(tone / inband), frequencies, power
