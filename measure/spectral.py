"""Tones fitted at known frequencies, and the first-order complex band-pass fitted to their gains."""

import math

import numpy as np

from .records import RecordError


def fold(frequency, rate):
    """A frequency folded into (-rate/2, rate/2]."""
    folded = (frequency + rate / 2) % rate - rate / 2
    return rate / 2 if math.isclose(folded, -rate / 2, abs_tol=1e-6 * rate) else folded


def fit_tones(time, samples, frequencies, rate, apart=1e3, envelopes=None):
    """Complex amplitudes c_k of samples = sum c_k e_k(t) exp(j 2 pi f_k t), by least squares.

    envelopes holds one real array e_k per tone, a value for each sample (None: always 1), for a tone
    whose sign the bench reverses or a transient that decays. The frequencies are folded by the sample
    rate first; two tones with the same envelope that fold within 'apart' of each other can't be told
    apart, so that is an error.
    """
    time = np.asarray(time, float)
    signs = [np.ones(len(time)) if sign is None else np.asarray(sign, float) for sign in (envelopes or [None] * len(frequencies))]
    if len(signs) != len(frequencies) or any(sign.shape != time.shape for sign in signs):
        raise RecordError("each tone needs one envelope value for every sample")
    folded = np.array([fold(f, rate) for f in frequencies])
    for i in range(len(folded)):
        for j in range(i):
            gap = abs(folded[i] - folded[j])
            if min(gap, rate - gap) < apart and np.array_equal(signs[i], signs[j]):
                raise RecordError(f"tones at {frequencies[j]:g} and {frequencies[i]:g} Hz fall on one output frequency")
    if len(time) < 2 * len(folded):
        raise RecordError(f"{len(time)} samples are too few to fit {len(folded)} tones")
    basis = np.exp(2j * np.pi * np.outer(time - time[0], folded)) * np.column_stack(signs)
    if np.linalg.cond(basis) > 1e6:
        raise RecordError("the record is too short to separate the tones")
    solution, *_ = np.linalg.lstsq(basis, np.asarray(samples, complex), rcond=None)
    # Refer every phase to t = 0
    return solution * np.exp(-2j * np.pi * folded * time[0])


class BandPass:
    """|H(f)|^-2 = a + b cos(w) + c sin(w), w = 2 pi f / rate: the exact shape of a first-order
    complex pole r exp(j theta) sampled at 'rate', fitted to gains at three or more frequencies."""

    def __init__(self, frequencies, gains, rate):
        frequencies, gains = np.asarray(frequencies, float), np.asarray(gains, float)
        if len(frequencies) < 3 or np.any(gains <= 0):
            raise RecordError("the band-pass fit needs three or more positive gains")
        self.rate = rate
        omega = 2 * np.pi * frequencies / rate
        design = np.column_stack([np.ones_like(omega), np.cos(omega), np.sin(omega)])
        (self.a, self.b, self.c), *_ = np.linalg.lstsq(design, gains ** -2.0, rcond=None)
        self.radius = math.hypot(self.b, self.c)
        if self.a - self.radius <= 0:
            raise RecordError("the fitted response has no finite peak")

    def gain(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, float) / self.rate
        return (self.a + self.b * np.cos(omega) + self.c * np.sin(omega)) ** -0.5

    @property
    def centre(self):
        return (math.atan2(self.c, self.b) + math.pi) % (2 * math.pi) * self.rate / (2 * math.pi)

    @property
    def peak(self):
        return (self.a - self.radius) ** -0.5

    @property
    def bandwidth(self):
        """Full width between the -3 dB points."""
        cosine = (2 * self.radius - self.a) / self.radius
        if not -1 <= cosine <= 1:
            raise RecordError("the fitted response has no -3 dB points")
        return 2 * math.acos(cosine) * self.rate / (2 * math.pi)


def db(ratio):
    return 20 * math.log10(ratio)


class WindowedPole:
    """The band-pass of the charge-rotation filter: a first-order complex pole times the response of
    its integration window (weight alpha in PA, 1 in PB). The window tilts the pass-band by about
    0.5 dB across 300 kHz, which a bare pole fit reads as a 4 kHz lower centre."""

    def __init__(self, frequencies, gains, rate, window, rounds=8):
        frequencies, gains = np.asarray(frequencies, float), np.asarray(gains, float)
        self.rate, self.window, alpha = rate, window, 0.85
        for _ in range(rounds):
            shape = BandPass(frequencies, gains / self._window(frequencies, alpha), rate)
            ratio = shape.radius / shape.a
            alpha = (1 - math.sqrt(1 - ratio * ratio)) / ratio
        self.shape, self.alpha = shape, alpha
        # Peak and -3 dB points over one whole period of the sampled response
        grid = np.linspace(-rate / 2, rate / 2, 80001)[:-1]
        response = self.gain(grid)
        top = int(np.argmax(response))
        rolled = np.roll(response, len(grid) // 2 - top)
        inside = np.nonzero(rolled >= response[top] / math.sqrt(2))[0]
        if not len(inside) or inside[0] == 0 or inside[-1] == len(grid) - 1 or len(inside) != inside[-1] - inside[0] + 1:
            raise RecordError("the fitted response has no single peak with -3 dB points")
        step = grid[1] - grid[0]
        self.centre, self.peak, self.bandwidth = grid[top], response[top], (inside[-1] - inside[0]) * step

    def _window(self, frequencies, alpha):
        return np.array([self.window(alpha, frequency) for frequency in frequencies])

    def gain(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, float))
        return self.shape.gain(frequency) * self._window(frequency, self.alpha)
