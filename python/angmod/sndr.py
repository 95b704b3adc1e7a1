#-------------------------------------------------------------------------------
# sndr.py    SNDR of a bitstream in the signal band
#-------------------------------------------------------------------------------
"""SNDR of a +1/-1 bitstream from a Hann-windowed FFT.

The one-sided power of bin k is 2·|X[k]|² / (N·Σw²), so a sine of amplitude A
puts A²/2 into its main lobe and white noise of variance σ² puts 2σ²/N into
each bin. The signal is the tone's bin and SIGNAL_BINS bins each side of it.
Noise and distortion are the sum of every other bin from DC_BINS up to the
band edge; bins 0 .. DC_BINS - 1 hold the window's image of DC and count as
neither.

The tone must lie on a bin. Half a bin off, the window leaks about -42 dBc
outside the signal bins, so a tone more than BIN_TOLERANCE off its bin is
refused rather than measured low. A caller that gives the tone's bin has
made it coherent, and at small amplitudes the noise beside the tone would
upset the check, so it runs only on a tone that was found.
"""

import math
from dataclasses import dataclass

import numpy as np

SAMPLE_RATE_HZ = 1.024e6
BAND_HZ        = 2.0e3
POINTS         = 65536
DC_BINS        = 3
SIGNAL_BINS    = 3
BIN_TOLERANCE  = 0.01


class RecordError(ValueError):
    """Raised when a record or a sweep cannot give an SNDR."""


@dataclass(frozen=True)
class Spectrum:
    """One-sided power per bin of a windowed record, in units of FS²."""

    power: np.ndarray
    sample_rate_hz: float

    @property
    def points(self):
        return 2 * (self.power.size - 1)

    @property
    def bin_hz(self):
        return self.sample_rate_hz / self.points


@dataclass(frozen=True)
class Measurement:
    sndr_db: float
    signal_power: float
    noise_power: float
    tone_bin: int
    band_bins: int


def spectrum(samples, sample_rate_hz=SAMPLE_RATE_HZ, points=POINTS):
    """Hann-windowed one-sided power spectrum of the last `points` samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < points:
        raise RecordError(f"{samples.size} samples, {points} needed")
    if not np.all(np.isfinite(samples)):
        raise RecordError("record holds a value that is not a number")
    samples = samples[-points:]
    window = np.hanning(points + 1)[:points]
    transform = np.fft.rfft(samples * window)
    power = np.abs(transform) ** 2 * 2.0 / (points * np.sum(window ** 2))
    power[0] /= 2.0
    return Spectrum(power=power, sample_rate_hz=sample_rate_hz)


def band_edge_bin(spectrum_, band_hz=BAND_HZ):
    edge = int(math.floor(band_hz / spectrum_.bin_hz + 1e-9))
    if edge <= DC_BINS + 2 * SIGNAL_BINS or edge >= spectrum_.power.size:
        raise RecordError(f"band of {band_hz} Hz gives {edge} bins, too few or too many")
    return edge


def bin_offset(power, tone_bin):
    """Offset of a tone from its bin, exact for a pure tone under a Hann window."""
    below, centre, above = np.sqrt(power[tone_bin - 1: tone_bin + 2])
    return 2.0 * (above - below) / (below + 2.0 * centre + above)


def measure(spectrum_, band_hz=BAND_HZ, tone_bin=None):
    """SNDR in the band, with the tone found as the largest in-band bin or given."""
    edge = band_edge_bin(spectrum_, band_hz)
    band = spectrum_.power[: edge + 1]
    found = tone_bin is None
    if found:
        tone_bin = DC_BINS + int(np.argmax(band[DC_BINS:]))
    tone_bin = int(tone_bin)
    if not DC_BINS + SIGNAL_BINS <= tone_bin <= edge - SIGNAL_BINS:
        raise RecordError(f"tone at bin {tone_bin} is not inside the band of {edge} bins")

    offset = bin_offset(spectrum_.power, tone_bin) if found else 0.0
    if abs(offset) > BIN_TOLERANCE:
        raise RecordError(f"tone is {offset:+.3f} of a bin off bin {tone_bin}; "
                          "choose a coherent frequency")

    signal = slice(tone_bin - SIGNAL_BINS, tone_bin + SIGNAL_BINS + 1)
    counted = np.ones(edge + 1, dtype=bool)
    counted[:DC_BINS] = False
    counted[signal] = False
    signal_power = float(np.sum(band[signal]))
    noise_power = float(np.sum(band[counted]))
    if noise_power <= 0.0 or signal_power <= 0.0:
        raise RecordError("no signal or no noise in the band")
    return Measurement(
        sndr_db=10.0 * math.log10(signal_power / noise_power),
        signal_power=signal_power,
        noise_power=noise_power,
        tone_bin=tone_bin,
        band_bins=int(np.count_nonzero(counted)),
    )


def sndr_db(samples, band_hz=BAND_HZ, tone_bin=None, sample_rate_hz=SAMPLE_RATE_HZ, points=POINTS):
    return measure(spectrum(samples, sample_rate_hz, points), band_hz, tone_bin).sndr_db


#---------------------------------------------------------------- records

def read_bits(path, points=POINTS, columns=("bit",)):
    """Columns of a testbench record as +1/-1 bits and floats.

    The first line names the columns; each row holds one clock. The bit column
    must hold only 0 and 1, and at least `points` rows must be present.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RecordError(f"{path}: empty")
    header = lines[0]
    if header[: len(columns)] != list(columns) or len(header) != len(columns):
        raise RecordError(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")
    rows = lines[1:]
    if len(rows) < points:
        raise RecordError(f"{path}: {len(rows)} rows, {points} needed")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(columns):
        raise RecordError(f"{path}: rows do not match the {len(columns)} named columns")
    bits = table[:, 0]
    if not np.all((bits == 0.0) | (bits == 1.0)):
        first = int(np.argmax((bits != 0.0) & (bits != 1.0)))
        raise RecordError(f"{path}: row {first + 1} holds bit {bits[first]:g}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not a number")
    return (2.0 * bits - 1.0,) + tuple(table[:, index] for index in range(1, len(columns)))


#---------------------------------------------------------------- sweeps

def peak(amplitudes, sndrs):
    """Peak SNDR of a sweep and the amplitude where it occurs."""
    amplitudes = list(amplitudes)
    sndrs = [float(value) for value in sndrs]
    if not sndrs or len(sndrs) != len(amplitudes):
        raise RecordError("sweep has no points, or amplitudes and SNDRs differ in number")
    if not all(math.isfinite(value) for value in sndrs):
        raise RecordError("sweep holds an SNDR that is not a number")
    best = max(range(len(sndrs)), key=sndrs.__getitem__)
    return sndrs[best], amplitudes[best]


def amplitude_name(dbfs):
    """Identifier for an amplitude in dBFS: -6.0 gives m6p0, 0.5 gives 0p5."""
    text = f"{abs(dbfs):.1f}".replace(".", "p")
    return ("m" if dbfs < 0 else "") + text
