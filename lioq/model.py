"""Error model of Lioq's output: VOUT(code, T, VIN) = (VREF + Vos(T, VIN)) / beta(code, T)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from lioq import trim

CODES = tuple(range(trim.CODE_MIN, trim.CODE_MAX + 1))
BAND_HZ = (10.0, 100e3)


class ModelError(ValueError):
    """Block results that the model cannot use."""


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{what} is not finite: {value!r}")
    return number


def grid(values, what):
    """Sorted distinct values of one axis of a table, at least one."""
    axis = np.array(sorted({finite(value, what) for value in values}))
    if axis.size == 0:
        raise ModelError(f"no {what} in the block results")
    return axis


def linear(axis, values, point, what):
    """Linear interpolation along one axis of the block runs; a point outside them is an error."""
    if not axis[0] - 1e-9 <= point <= axis[-1] + 1e-9:
        raise ModelError(f"{what} {point:g} lies outside the block runs ({axis[0]:g} to {axis[-1]:g})")
    if axis.size == 1:
        return float(values[0])
    return float(np.interp(point, axis, values))


# Divider

@dataclass(frozen=True)
class Divider:
    """Feedback ratio beta = V(VFB) / V(VSNS) at every code (rows in CODES order) and temperature."""
    temps: np.ndarray
    beta: np.ndarray

    @classmethod
    def from_runs(cls, ratios):
        """From {(code, temp): beta}, which must hold every code at every temperature."""
        temps = grid((temp for _, temp in ratios), "divider temperature")
        beta = np.empty((len(CODES), temps.size))
        for row, code in enumerate(CODES):
            for column, temp in enumerate(temps):
                if (code, temp) not in ratios:
                    raise ModelError(f"divider ratio missing at code {code}, {temp:g} C")
                value = finite(ratios[(code, temp)], f"divider ratio at code {code}, {temp:g} C")
                if not 0 < value < 1:
                    raise ModelError(f"divider ratio {value:g} at code {code}, {temp:g} C is not between 0 and 1")
                beta[row, column] = value
        return cls(temps, beta)

    def ratio(self, code, temp):
        if code not in CODES:
            raise ModelError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
        return linear(self.temps, self.beta[CODES.index(code)], temp, "temperature")

    def scaled(self, relative):
        """The same divider with each code's ratio times (1 + relative[code])."""
        return Divider(self.temps, self.beta * (1 + np.asarray(relative, float))[:, None])


# Error amplifier offset

@dataclass(frozen=True)
class Offset:
    """Input offset Vos(T, VIN) of the error amplifier in volts, with its real load at 1 mA."""
    temps: np.ndarray
    vins: np.ndarray
    volts: np.ndarray

    @classmethod
    def from_runs(cls, offsets):
        """From {(temp, vin): volts}, which must hold every supply at every temperature."""
        temps = grid((temp for temp, _ in offsets), "offset temperature")
        vins = grid((vin for _, vin in offsets), "offset supply")
        volts = np.empty((temps.size, vins.size))
        for row, temp in enumerate(temps):
            for column, vin in enumerate(vins):
                if (temp, vin) not in offsets:
                    raise ModelError(f"offset missing at {temp:g} C, {vin:g} V")
                volts[row, column] = finite(offsets[(temp, vin)], f"offset at {temp:g} C, {vin:g} V")
        return cls(temps, vins, volts)

    def at(self, temp, vin):
        by_temp = [linear(self.vins, row, vin, "supply") for row in self.volts]
        return linear(self.temps, by_temp, temp, "temperature")

    def shifted(self, volts):
        return Offset(self.temps, self.vins, self.volts + np.asarray(volts, float))


# Regulator

@dataclass(frozen=True)
class Regulator:
    vref: float
    offset: Offset
    divider: Divider

    def vout(self, code, temp, vin):
        return (self.vref + self.offset.at(temp, vin)) / self.divider.ratio(code, temp)


def error_pct(vout, target=trim.TARGET_V):
    return 100 * (vout / target - 1)


def worst_error_pct(values, target=trim.TARGET_V):
    """Largest |error| against the target, in percent."""
    values = list(values)
    if not values:
        raise ModelError("no output voltages to judge")
    return max(abs(error_pct(value, target)) for value in values)


def production_trim(regulator, temp, vin, second_code):
    """The production trim on the model's own readings at codes 0 and second_code."""
    return trim.trim(0, regulator.vout(0, temp, vin), second_code, regulator.vout(second_code, temp, vin))


def worst_difference(model, transistors):
    """Largest |model - transistors| over the points both hold, in volts; every point must be in both."""
    if not transistors:
        raise ModelError("no transistor points to compare")
    missing = sorted(set(transistors) ^ set(model))
    if missing:
        raise ModelError(f"points not in both the model and the transistor runs: {missing}")
    return max(abs(model[point] - finite(transistors[point], f"transistor VOUT at {point}")) for point in transistors)


# Trim step

def step_deviations_v(divider, vref, temp):
    """VOUT(c) - VOUT(c - 1) - 0.5 % of 1.2 V for c = -7..7, with VOUT = VREF / beta."""
    vout = np.array([vref / divider.ratio(code, temp) for code in CODES])
    return np.diff(vout) - trim.NOMINAL_STEP_V


def worst_step_deviation_v(divider, vref):
    """Largest |step - 6 mV| of any code at any of the divider's temperatures."""
    return max(float(np.max(np.abs(step_deviations_v(divider, vref, temp)))) for temp in divider.temps)


def trim_range_pct(divider, temp):
    """Ends of the trim range, VOUT(-8) and VOUT(+7) against VOUT(0), in percent."""
    centre = 1 / divider.ratio(0, temp)
    return (100 * (1 / divider.ratio(CODES[0], temp) / centre - 1),
            100 * (1 / divider.ratio(CODES[-1], temp) / centre - 1))


# Mismatch

TRIM_SAMPLES_MIN = 20
FULL_SAMPLES_MIN = 2


def grid_index(axis, value, what):
    matches = np.flatnonzero(np.abs(axis - value) < 1e-9)
    if matches.size != 1:
        listed = ", ".join(f"{point:g}" for point in axis)
        raise ModelError(f"the trim point's {what} {value:g} is not one of the offset runs' ({listed})")
    return int(matches[0])


@dataclass(frozen=True)
class Mismatch:
    """Random deviations from nominal of the amplifier's offset and of the divider, from fixed-seed block samples.

    A draw's offset deviation is

        d(T, VIN) = r k(T, VIN) + e(T, VIN)

    r is the deviation at the trim point, Gaussian with sigma_r^2 = mean(r_j^2) over the
    trim-point samples r_j. The full samples, run at every temperature and supply, give
    the shape: with D_i(T, VIN) their deviations and d_i = D_i at the trim point,
    k = sum(d_i D_i) / sum(d_i^2), the least-squares slope through nominal, so k = 1 at
    the trim point. e is Gaussian with the covariance of the residuals E_i = D_i - k d_i,
    taken over n - 1 of the n full samples because k used one degree of freedom, and it
    is zero at the trim point.

    trim_point: r_j in volts. slope: k, temps x supplies. residual: E_i in volts, full samples x
    temps x supplies, on the offset's own grid. divider: samples x codes, relative change
    of beta, taken at one temperature and applied at all of them, because every piece of
    the string is the same rhigh.
    """
    trim_point: np.ndarray
    slope: np.ndarray
    residual: np.ndarray
    divider: np.ndarray

    @classmethod
    def from_samples(cls, nominal_offset, full_samples, trim_samples, trim_at, nominal_divider, divider_samples, temp):
        """full_samples: Offset runs on the nominal's grid. trim_samples: Vos in volts at trim_at (temp, vin)."""
        if len(full_samples) < FULL_SAMPLES_MIN:
            raise ModelError(f"the offset's shape over temperature and supply needs at least {FULL_SAMPLES_MIN} "
                             f"full amplifier samples, not {len(full_samples)}")
        if len(trim_samples) < TRIM_SAMPLES_MIN:
            raise ModelError(f"the random offset needs at least {TRIM_SAMPLES_MIN} amplifier samples at the trim "
                             f"point, not {len(trim_samples)}")
        if not divider_samples:
            raise ModelError("mismatch needs at least one sample of the divider")
        for sample in full_samples:
            if sample.temps.shape != nominal_offset.temps.shape or np.any(sample.temps != nominal_offset.temps) \
                    or sample.vins.shape != nominal_offset.vins.shape or np.any(sample.vins != nominal_offset.vins):
                raise ModelError("an offset sample was run at other temperatures or supplies than the nominal runs")
        row = grid_index(nominal_offset.temps, trim_at[0], "temperature")
        column = grid_index(nominal_offset.vins, trim_at[1], "supply")

        # shape from the full samples
        full = np.array([sample.volts - nominal_offset.volts for sample in full_samples])
        at_trim = full[:, row, column]
        if not np.any(at_trim):
            raise ModelError("every full amplifier sample reads the nominal offset at the trim point, "
                             "so the slope over temperature and supply is undefined")
        slope = np.tensordot(at_trim, full, axes=1) / float(at_trim @ at_trim)
        # exactly 1 and 0 at the trim point, whatever the rounding of the sums
        slope[row, column] = 1.0
        residual = full - at_trim[:, None, None] * slope
        residual[:, row, column] = 0.0

        nominal = nominal_offset.volts[row, column]
        trim_point = np.array([finite(value, f"trim-point offset sample {index}")
                               for index, value in enumerate(trim_samples)])
        ratio = np.array([nominal_divider.ratio(code, temp) for code in CODES])
        divider = np.array([[sample.ratio(code, temp) for code in CODES] for sample in divider_samples]) / ratio - 1
        return cls(trim_point - nominal, slope, residual, divider)

    @property
    def trim_sigma(self):
        """sigma_r in volts, about nominal."""
        return float(np.sqrt(np.mean(self.trim_point ** 2)))

    def draws(self, count, seed):
        """Gaussian draws about nominal, as (offset, divider) arrays."""
        rng = np.random.default_rng(seed)
        r = self.trim_sigma * rng.standard_normal(count)
        weights = rng.standard_normal((count, self.residual.shape[0])) / math.sqrt(self.residual.shape[0] - 1)
        offset = r[:, None, None] * self.slope + np.tensordot(weights, self.residual, axes=1)
        weights = rng.standard_normal((count, self.divider.shape[0])) / math.sqrt(self.divider.shape[0])
        return offset, weights @ self.divider


@dataclass(frozen=True)
class Spread:
    trimmed_error_pct: float
    untrimmed_error_pct: float
    untrimmed_sigma_pct: float
    codes: np.ndarray


def spread(regulator, mismatch, conditions, trim_at, second_code, count, seed):
    """Over the draws, each trimmed by the production trim at trim_at (temp, vin): the worst trimmed and untrimmed
    error over the conditions, and the sigma of the signed untrimmed error at trim_at."""
    offsets, dividers = mismatch.draws(count, seed)
    trimmed, untrimmed, at_trim, codes = [], [], [], []
    for offset, divider in zip(offsets, dividers):
        draw = Regulator(regulator.vref, regulator.offset.shifted(offset), regulator.divider.scaled(divider))
        code = production_trim(draw, *trim_at, second_code).code
        codes.append(code)
        trimmed.append(worst_error_pct(draw.vout(code, temp, vin) for temp, vin in conditions))
        untrimmed.append(worst_error_pct(draw.vout(0, temp, vin) for temp, vin in conditions))
        at_trim.append(error_pct(draw.vout(0, *trim_at)))
    return Spread(max(trimmed), max(untrimmed), float(np.std(at_trim)), np.array(codes))


# Noise

@dataclass(frozen=True)
class NoiseSource:
    """A noise density in V/rtHz at the amplifier's input (the divider's at its tap)."""
    name: str
    frequency: np.ndarray
    density: np.ndarray


def band_rms(frequency, density, band=BAND_HZ):
    """sqrt of the integral of density^2 over the band, from a sweep that covers it."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("a noise sweep needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ModelError("a noise sweep holds a value that is not a finite density")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies are not rising")
    low, high = band
    if not (math.isclose(frequency[0], low, rel_tol=1e-6) and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise ModelError(f"the noise sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return math.sqrt(integrate.trapezoid(density ** 2, frequency))


@dataclass(frozen=True)
class OutputNoise:
    total_v: float
    contributions_v: dict

    def largest(self, count=3):
        """(name, share of the output noise power in percent), largest first."""
        ranked = sorted(self.contributions_v.items(), key=lambda item: item[1], reverse=True)
        return [(name, 100 * (volts / self.total_v) ** 2) for name, volts in ranked[:count]]


def output_noise(sources, beta):
    """VOUT noise over the band: each source times the noise gain 1 / beta, added in power."""
    if not sources:
        raise ModelError("no noise sources")
    contributions = {source.name: band_rms(source.frequency, source.density) / beta for source in sources}
    if len(contributions) != len(sources):
        raise ModelError("two noise sources share a name")
    return OutputNoise(math.sqrt(sum(volts ** 2 for volts in contributions.values())), contributions)
