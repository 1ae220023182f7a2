"""Behavioural model of the analysis channel"""
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from .rawfile import MeasurementError


# Pole pairs and zero

def lowpass(frequency, f0, q):
    """One lowpass biquad, 1 / ((s/w0)^2 + s/(w0 Q) + 1)."""
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return 1.0 / (s * s + s / q + 1.0)


def bandpass(frequency, f0, q, zero_ratio):
    """The lossy bandpass biquad, (s/w0 + wZ/w0) / ((s/w0)^2 + s/(w0 Q) + 1)."""
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return (s + zero_ratio) / (s * s + s / q + 1.0)


def ozgf(frequency, f0, q, zero_ratio):
    """Fourth-order OZGF: the bandpass biquad and three lowpass biquads on one pole pair."""
    return bandpass(frequency, f0, q, zero_ratio) * lowpass(frequency, f0, q) ** 3


def fit_numerator(frequency, response, f0, q, span=3.0):
    """Gain and zero ratio of a bandpass biquad G (s/w0 + z) / D(s) whose poles are known.

    The numerator H D is a straight line in s/w0, fitted by least squares from f0/span to
    f0 span.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (frequency >= f0 / span) & (frequency <= f0 * span)
    if np.count_nonzero(band) < 4:
        raise MeasurementError("too few points about f0 to fit the bandpass numerator")
    s = 1j * frequency[band] / f0
    numerator = response[band] * (s * s + s / q + 1.0)
    (slope, offset), *_ = np.linalg.lstsq(np.column_stack([s, np.ones_like(s)]), numerator, rcond=None)
    if abs(slope) == 0:
        raise MeasurementError("the bandpass numerator has no slope")
    return float(abs(slope)), float(np.real(offset / slope))


# Harmonic distortion

def power_law(levels, values):
    """Fit values = a * level^p through the points given, in logs; returns (a, p)."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < 2 or levels.size != values.size:
        raise MeasurementError("a power law needs two or more points of equal count")
    if np.any(levels <= 0) or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("a power law needs positive finite points")
    slope, offset = np.polyfit(np.log(levels), np.log(values), 1)
    return float(np.exp(offset)), float(slope)


def harmonic_ratio(levels, ratios, level, small_signal_slope):
    """Harmonic ratio at a level, straight between the simulated points on log axes.

    Above the largest level the last segment goes on. Below the smallest the ratio falls as
    level^(k - 1) for the k-th harmonic, as a weak nonlinearity does at small signals.
    """
    levels = np.asarray(levels, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if levels.size < 2 or levels.size != ratios.size or np.any(np.diff(levels) <= 0):
        raise MeasurementError("harmonic points need two or more rising levels")
    if np.any(ratios <= 0) or not np.all(np.isfinite(ratios)):
        raise MeasurementError("harmonic points need positive finite ratios")
    x, y = np.log(levels), np.log(ratios)
    where = np.log(level)
    if where < x[0]:
        return float(np.exp(y[0] + small_signal_slope * (where - x[0])))
    if where > x[-1]:
        slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
        return float(np.exp(y[-1] + slope * (where - x[-1])))
    return float(np.exp(np.interp(where, x, y)))


def rectified_mean(curve_input, curve_output, amplitude, phases=512):
    """Mean of a static curve driven by a sine of the given peak amplitude."""
    phase = (np.arange(phases) + 0.5) * 2 * np.pi / phases
    drive = amplitude * np.sin(phase)
    return float(np.mean(np.interp(drive, curve_input, curve_output)))


def gaussian_mean(curve_input, curve_output, sigma, points=4001):
    """Mean of a static curve driven by Gaussian noise of the given rms."""
    nodes = np.linspace(-8, 8, points)
    weights = np.exp(-nodes ** 2 / 2)
    values = np.interp(sigma * nodes, curve_input, curve_output)
    return float(np.sum(weights * values) / np.sum(weights))


@dataclass
class Channel:
    """Channel model whose parameters come from block simulations at one corner.

    The damping 1/Q and the pole frequency of one biquad are linear in r = IQ/I0
    between the two simulated points, r_max (Q-max) and r_min (Q-min).
    """

    # biquad poles at the two IQ points
    r_max: float
    r_min: float
    f0_max: float
    f0_min: float
    q_max: float
    q_min: float
    zero_max: float
    zero_min: float
    bandpass_gain_max: float
    bandpass_gain_min: float
    gain_max: float
    gain_min: float
    output_gain: float
    copy_ratio: float

    # envelope detector and Q law, from DC sweeps of the rectifier input
    rectifier_input: np.ndarray
    envelope_output: np.ndarray
    law_envelope: np.ndarray
    law_ratio: np.ndarray
    envelope_tau: float

    # input-referred noise density of the splitter and the first biquad at Q-max
    noise_frequency: np.ndarray
    noise_density: np.ndarray

    # one biquad at Q-min against the tone's peak amplitude: harmonic ratios, and the
    # fundamental over its small-signal value
    thd_input: np.ndarray
    second_harmonic: np.ndarray
    third_harmonic: np.ndarray
    fundamental_ratio: np.ndarray

    # the same for the last biquad into the output stage, read at IOUT
    last_second_harmonic: np.ndarray
    last_third_harmonic: np.ndarray
    last_fundamental_ratio: np.ndarray

    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("rectifier_input", "envelope_output", "law_envelope", "law_ratio",
                     "noise_frequency", "noise_density", "thd_input", "second_harmonic",
                     "third_harmonic", "fundamental_ratio", "last_second_harmonic",
                     "last_third_harmonic", "last_fundamental_ratio"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        if not self.r_min > self.r_max > 0:
            raise MeasurementError("the Q-min point must have the larger IQ/I0")
        if np.any(np.diff(self.rectifier_input) <= 0) or np.any(np.diff(self.law_envelope) <= 0):
            raise MeasurementError("the envelope and law curves must rise")

    # Pole law

    def pole(self, ratio):
        """Pole frequency and Q at r = IQ/I0."""
        weight = (ratio - self.r_max) / (self.r_min - self.r_max)
        damping = 1 / self.q_max + weight * (1 / self.q_min - 1 / self.q_max)
        f0 = self.f0_max + weight * (self.f0_min - self.f0_max)
        return f0, 1 / damping

    def between(self, ratio, at_max, at_min):
        """A parameter on the straight line in r between its two simulated points."""
        weight = (ratio - self.r_max) / (self.r_min - self.r_max)
        return at_max + weight * (at_min - at_max)

    def stage_gain(self, ratio):
        """Low-frequency current gain of one lowpass biquad at r = IQ/I0."""
        return self.between(ratio, self.gain_max, self.gain_min)

    def large_signal(self, level, last=False):
        """Fundamental of one biquad over its small-signal value at an input level.

        The ratio runs straight between the simulated levels on log axes, stays at the smallest
        level's value below them (at most 1), and follows the last segment above them.
        """
        ratios = np.minimum(self.last_fundamental_ratio if last else self.fundamental_ratio, 1.0)
        if np.any(ratios <= 0) or not np.all(np.isfinite(ratios)):
            raise MeasurementError("fundamental ratios must be positive and finite")
        x, y = np.log(self.thd_input), np.log(ratios)
        where = np.log(level)
        if where > x[-1]:
            slope = min((y[-1] - y[-2]) / (x[-1] - x[-2]), 0.0)
            return float(np.exp(y[-1] + slope * (where - x[-1])))
        return float(np.exp(np.interp(where, x, y)))

    def ratio_for_q(self, q):
        """IQ/I0 that gives the Q asked, on the same straight line in 1/Q."""
        weight = (1 / q - 1 / self.q_max) / (1 / self.q_min - 1 / self.q_max)
        return self.r_max + weight * (self.r_min - self.r_max)

    def parameters(self):
        """Every parameter as plain numbers and lists, to rebuild the model from."""
        values = {}
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            values[name] = value.tolist() if isinstance(value, np.ndarray) else value
        return values

    def response(self, frequency, ratio):
        """Transfer from the input pin to IOUT at r = IQ/I0."""
        f0, q = self.pole(ratio)
        result = self.output_gain
        for stage in self.stages(ratio):
            result = result * stage(frequency)
        return result

    def stages(self, ratio):
        """The four biquads' transfers at r = IQ/I0, with their gains."""
        f0, q = self.pole(ratio)
        gain = self.stage_gain(ratio)
        zero = self.between(ratio, self.zero_max, self.zero_min)
        bandpass_gain = self.between(ratio, self.bandpass_gain_max, self.bandpass_gain_min)
        return [lambda f: bandpass_gain * bandpass(f, f0, q, zero)] + [lambda f: gain * lowpass(f, f0, q)] * 3

    def tone_output(self, amplitude, frequency, ratio):
        """Output peak for an input tone, each biquad compressing at its own input level."""
        level = amplitude
        for index, stage in enumerate(self.stages(ratio)):
            level = level * abs(stage(frequency)) * self.large_signal(level, last=index == 3)
        return self.output_gain * level

    def peak(self, ratio, points=4001):
        """Peak gain (linear), its frequency and the -3 dB bandwidth at r = IQ/I0."""
        f0, _ = self.pole(ratio)
        frequency = np.geomspace(f0 / 20, f0 * 20, points)
        magnitude = np.abs(self.response(frequency, ratio))
        index = int(np.argmax(magnitude))
        above = frequency[magnitude >= magnitude[index] / np.sqrt(2)]
        return float(magnitude[index]), float(frequency[index]), float(above[-1] - above[0])

    # Q control

    def law(self, envelope):
        """IQ/I0 at an envelope current, interpolated between the law points."""
        return float(np.interp(envelope, self.law_envelope, self.law_ratio))

    def idle_ratio(self):
        """IQ/I0 with no envelope, the Q-max state."""
        return self.law(self.law_envelope[0])

    def tone_envelope(self, output_amplitude):
        """Envelope current for a tone of the given peak at IOUT."""
        return rectified_mean(self.rectifier_input, self.envelope_output,
                              self.copy_ratio * output_amplitude)

    def envelope_step(self, time, start, final):
        """Envelope after a step in the rectified input, a single pole."""
        return final + (start - final) * np.exp(-np.asarray(time, dtype=float) / self.envelope_tau)

    # Closed AGC loop

    def settle(self, amplitude, frequency):
        """IQ/I0 where the tone's own envelope holds the loop, and the output peak."""
        low, high = self.law_ratio.min(), self.law_ratio.max()

        def excess(ratio):
            output = self.tone_output(amplitude, frequency, ratio)
            return self.law(self.tone_envelope(output)) - ratio

        if excess(low) <= 0:
            ratio = low
        elif excess(high) >= 0:
            ratio = high
        else:
            ratio = optimize.brentq(excess, low, high, xtol=1e-9)
        return ratio, self.tone_output(amplitude, frequency, ratio)

    def compression(self, amplitudes, frequency):
        """Output peak against input peak at one frequency, with the loop settled."""
        return np.array([self.settle(amplitude, frequency)[1] for amplitude in amplitudes])

    # Noise

    def output_noise(self, ratio, low, high, points=20000):
        """RMS output noise from low to high, the input density shaped by the filter."""
        frequency = np.geomspace(low, high, points)
        if self.noise_frequency[0] > low * 1.0001 or self.noise_frequency[-1] < high * 0.9999:
            raise MeasurementError(
                f"noise density covers {self.noise_frequency[0]:.4g} to "
                f"{self.noise_frequency[-1]:.4g} Hz, not {low} to {high} Hz")
        density = np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency),
                                   np.log(self.noise_density)))
        shaped = (density * np.abs(self.response(frequency, ratio))) ** 2
        return float(np.sqrt(np.trapezoid(shaped, frequency)))

    def noise_floor(self, low, high):
        """Input-referred noise at Q-max: output noise over the peak gain."""
        ratio = self.idle_ratio()
        return self.output_noise(ratio, low, high) / self.peak(ratio)[0]

    def idle_q(self, low, high):
        """Q with the channel's own output noise rectified by the envelope detector."""
        def excess(ratio):
            sigma = self.copy_ratio * self.output_noise(ratio, low, high)
            envelope = gaussian_mean(self.rectifier_input, self.envelope_output, sigma)
            return self.law(envelope) - ratio

        low_ratio, high_ratio = self.law_ratio.min(), self.law_ratio.max()
        if excess(low_ratio) <= 0:
            ratio = low_ratio
        else:
            ratio = optimize.brentq(excess, low_ratio, high_ratio, xtol=1e-9)
        return self.pole(ratio)[1], ratio

    # Distortion

    def harmonics(self, level, last=False):
        """Second and third harmonic ratios of one biquad at an input level, or of the last one."""
        points = ((self.last_second_harmonic, self.last_third_harmonic) if last
                  else (self.second_harmonic, self.third_harmonic))
        return [harmonic_ratio(self.thd_input, ratios, level, order + 1)
                for order, ratios in enumerate(points)]

    def thd(self, amplitude, frequency):
        """THD in percent at IOUT at Q-min for a tone of the given input peak.

        Each biquad adds the harmonics of one simulated biquad at its own input level, the last
        one those of a biquad into the output stage, and the later biquads filter them. The
        contributions of one order add in amplitude, which is the worst phase.
        """
        stages = self.stages(self.r_min)
        level = amplitude
        totals = np.zeros(2)
        for index in range(4):
            for order, ratio in enumerate(self.harmonics(level, last=index == 3)):
                harmonic = (order + 2) * frequency
                carried = 1.0
                for later in stages[index + 1:]:
                    carried *= abs(later(harmonic)) / abs(later(frequency))
                totals[order] += ratio * carried
            level = level * abs(stages[index](frequency)) * self.large_signal(level, last=index == 3)
        return float(100 * np.sqrt(np.sum(totals ** 2)))

    def thd_limit_input(self, limit_percent, frequency, low, high):
        """Input peak at which the THD at Q-min reaches the limit, searched from low to high."""
        def excess(amplitude):
            return self.thd(amplitude, frequency) - limit_percent

        if excess(low) >= 0:
            raise MeasurementError(f"THD is above {limit_percent}% at the lowest input {low:.3g} A")
        if excess(high) < 0:
            raise MeasurementError(f"THD stays below {limit_percent}% up to {high:.3g} A")
        return optimize.brentq(excess, low, high, xtol=low * 1e-6)


def dynamic_range_db(thd_input_peak, noise_rms):
    """Input dynamic range: the tone's rms at the THD limit over the rms noise floor."""
    if thd_input_peak <= 0 or noise_rms <= 0:
        raise MeasurementError("dynamic range needs a positive input and noise floor")
    return float(20 * np.log10(thd_input_peak / np.sqrt(2) / noise_rms))
