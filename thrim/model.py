"""Error and noise model of the regulator, filled from block runs at one corner."""

import math
import numbers
from dataclasses import dataclass, field

from thrim import trim

CODES = tuple(range(trim.CODE_MIN, trim.CODE_MAX + 1))

# Feedback fraction of the loop run, and the trim condition (VIN, load, temperature)
LOOP_RATIO = 0.5
TRIM_VIN = 3.3
TRIM_LOAD = 1e-3
TRIM_TEMP = 27.0

# The ranges over which the error after trim is judged
VINS = (1.8, 3.3, 3.6)
LOADS = (1e-4, 1e-3, 1e-2)
TEMPS = (-40.0, 27.0, 105.0)

# Plausible bounds of block results; anything outside is a broken run, not a design
RATIO_RANGE = (0.40, 0.60)
VREF_RANGE = (0.50, 0.70)
INPUT_ERROR_LIMIT_V = 0.1
SLOPE_LIMIT = 0.1


class ModelError(ValueError):
    """Block results that are missing, garbled or implausible."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}, not finite")
    return value


def _rising(values, what):
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise ModelError(f"{what} do not rise: {low:g} then {high:g}")


GRID = tuple((temp, vin, load) for temp in TEMPS for vin in VINS for load in LOADS)


def _grid(values, what):
    """A {(temperature, VIN, load): volts} table over exactly GRID."""
    if not isinstance(values, dict):
        raise ModelError(f"no {what} table")
    grid = {}
    for key, value in values.items():
        if not isinstance(key, tuple) or len(key) != 3:
            raise ModelError(f"{what} key {key!r} is not (temperature, VIN, load)")
        temp, vin, load = (_number(item, f"an {what} condition") for item in key)
        value = _number(value, f"the {what} at {vin:g} V, {1e3 * load:g} mA, {temp:g} C")
        if abs(value) > INPUT_ERROR_LIMIT_V:
            raise ModelError(f"the {what} at {vin:g} V, {1e3 * load:g} mA, {temp:g} C is {1e3 * value:.1f} mV")
        grid[(temp, vin, load)] = value
    if set(grid) != set(GRID):
        missing = sorted(set(GRID) - set(grid))
        extra = sorted(set(grid) - set(GRID))
        raise ModelError(f"the {what} table misses {missing[:3]} and has extra {extra[:3]}")
    return grid


@dataclass(frozen=True)
class Spectrum:
    """A quantity against frequency, at rising frequencies."""
    frequency: tuple
    value: tuple

    def __post_init__(self):
        frequency = tuple(_number(f, "a frequency") for f in self.frequency)
        value = tuple(_number(v, "a spectrum value") for v in self.value)
        if len(frequency) < 2 or len(frequency) != len(value):
            raise ModelError(f"a spectrum needs two or more points and as many values as frequencies "
                             f"({len(frequency)} and {len(value)})")
        if frequency[0] <= 0:
            raise ModelError(f"a spectrum starts at {frequency[0]:g} Hz")
        _rising(frequency, "spectrum frequencies")
        if any(v < 0 for v in value):
            raise ModelError("a spectrum holds a negative value")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "value", value)

    def at(self, frequency):
        """Log-log interpolation; the ends hold beyond the range."""
        frequency = _number(frequency, "frequency")
        if frequency <= self.frequency[0]:
            return self.value[0]
        if frequency >= self.frequency[-1]:
            return self.value[-1]
        for index in range(1, len(self.frequency)):
            if frequency <= self.frequency[index]:
                f0, f1 = self.frequency[index - 1], self.frequency[index]
                v0, v1 = self.value[index - 1], self.value[index]
                share = math.log(frequency / f0) / math.log(f1 / f0)
                if v0 <= 0 or v1 <= 0:
                    return v0 + share * (v1 - v0)
                return v0 * (v1 / v0) ** share
        raise AssertionError("unreachable")

    def integral(self, low, high):
        """Integral over frequency from low to high, trapezoids on a log grid."""
        if not self.frequency[0] <= low < high <= self.frequency[-1] * (1 + 1e-9):
            raise ModelError(f"{low:g} to {high:g} Hz lies outside the spectrum's "
                             f"{self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        points = [low] + [f for f in self.frequency if low < f < high] + [high]
        total = 0.0
        for f0, f1 in zip(points, points[1:]):
            total += 0.5 * (self.at(f0) + self.at(f1)) * (f1 - f0)
        return total


def spectrum_from_wrdata(text, columns=1):
    """The first value column of ngspice wrdata output as a Spectrum.

    wrdata writes each vector after its own copy of the scale, so a line holds 2 * columns
    numbers whose even columns must all be the same frequency."""
    frequency, value = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"line {number}: not a number in {line.strip()[:60]!r}") from None
        if len(words) != 2 * columns:
            raise ModelError(f"line {number}: expected {2 * columns} columns, found {len(words)}")
        if any(words[2 * index] != words[0] for index in range(columns)):
            raise ModelError(f"line {number}: the columns' frequencies differ")
        frequency.append(words[0])
        value.append(words[1])
    return Spectrum(tuple(frequency), tuple(value))


@dataclass(frozen=True)
class Part:
    """One part's own deviations from the nominal model (mismatch): its reference, a shift of the
    input error, either one value or a grid like Parameters.input_error, and a factor on the
    ladder's fraction at each code."""
    vref: float
    offset: object = 0.0
    ratio_scale: tuple = field(default=(1.0,) * len(CODES))

    def __post_init__(self):
        vref = _number(self.vref, "VREF")
        if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
            raise ModelError(f"VREF {vref:g} V is outside {VREF_RANGE[0]:g} to {VREF_RANGE[1]:g} V")
        if isinstance(self.offset, dict):
            object.__setattr__(self, "offset", _grid(self.offset, "offset shift"))
        else:
            shift = _number(self.offset, "the offset shift")
            object.__setattr__(self, "offset", {key: shift for key in GRID})
        if len(self.ratio_scale) != len(CODES):
            raise ModelError(f"{len(self.ratio_scale)} ratio factors for {len(CODES)} codes")
        for code, scale in zip(CODES, self.ratio_scale):
            if not 0.9 < _number(scale, f"the ratio factor at t {code:+d}") < 1.1:
                raise ModelError(f"the ratio factor at t {code:+d} is {scale:g}")


@dataclass(frozen=True)
class Parameters:
    """Block results at one corner.

    ratio: {temperature: {code: fb / VOUT}} from the ladder run.
    input_error: {(temperature, VIN, load): fb - VREF in V} from the loop run at LOOP_RATIO,
        over the full grid of TEMPS, VINS and LOADS.
    error_slope: d(fb - VREF)/dVOUT at the trim condition, from the loop run at other ratios.
    psrr: {load: Spectrum of |vout/vin|} from the loop run's .ac.
    noise: Spectrum of V^2/Hz at VOUT from the loop run's .noise.
    ladder_noise: Spectrum of V^2/Hz at the ladder's tap at t = 0, VOUT held.
    """
    corner: str
    vref: float
    ratio: dict
    input_error: dict
    error_slope: float
    psrr: dict
    noise: Spectrum
    ladder_noise: Spectrum

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner {self.corner!r} is not a name")
        Part(self.vref)

        # Ladder fraction at every code and temperature
        if not isinstance(self.ratio, dict) or not self.ratio:
            raise ModelError("no ladder ratios")
        ratio = {}
        for temp, by_code in self.ratio.items():
            temp = _number(temp, "a ladder temperature")
            if not isinstance(by_code, dict) or set(by_code) != set(CODES):
                missing = sorted(set(CODES) - set(by_code or {}))
                raise ModelError(f"ladder ratios at {temp:g} C lack codes {missing}")
            row = {}
            for code in CODES:
                value = _number(by_code[code], f"the ladder ratio at t {code:+d}, {temp:g} C")
                if not RATIO_RANGE[0] < value < RATIO_RANGE[1]:
                    raise ModelError(f"the ladder ratio at t {code:+d}, {temp:g} C is {value:g}")
                row[code] = value
            ratio[temp] = row
        if set(ratio) != set(TEMPS):
            raise ModelError(f"ladder ratios at {sorted(ratio)} C, not at {list(TEMPS)} C")
        object.__setattr__(self, "ratio", ratio)

        # Input error over the whole grid
        object.__setattr__(self, "input_error", _grid(self.input_error, "input error"))

        slope = _number(self.error_slope, "the input error's slope")
        if abs(slope) > SLOPE_LIMIT:
            raise ModelError(f"the input error moves {slope:g} V per V of VOUT")
        object.__setattr__(self, "error_slope", slope)

        if not isinstance(self.psrr, dict) or not self.psrr:
            raise ModelError("no PSRR spectra")
        psrr = {}
        for load, spectrum in self.psrr.items():
            if not isinstance(spectrum, Spectrum):
                raise ModelError(f"the PSRR at {load!r} A is not a spectrum")
            psrr[_number(load, "a PSRR load")] = spectrum
        object.__setattr__(self, "psrr", dict(sorted(psrr.items())))
        for name in ("noise", "ladder_noise"):
            if not isinstance(getattr(self, name), Spectrum):
                raise ModelError(f"{name} is not a spectrum")

    @property
    def offset(self):
        """Input error at the trim condition, the amplifier's offset as the loop sees it."""
        return self.input_error[(TRIM_TEMP, TRIM_VIN, TRIM_LOAD)]

    @property
    def loop_gain(self):
        """DC gain from the amplifier's input to VOUT, -1 / error_slope."""
        return math.inf if self.error_slope == 0 else -1.0 / self.error_slope


def _between(points, x):
    """Index i and share s such that x lies s of the way from points[i] to points[i + 1]."""
    if not points[0] <= x <= points[-1]:
        raise ModelError(f"{x:g} lies outside {points[0]:g} to {points[-1]:g}")
    for index in range(len(points) - 1):
        if x <= points[index + 1]:
            return index, (x - points[index]) / (points[index + 1] - points[index])
    raise AssertionError("unreachable")


def _interpolate(points, values, x):
    index, share = _between(points, x)
    if share == 0:
        return values[index]
    return values[index] + share * (values[index + 1] - values[index])


def ladder_ratio(params, code, temp=TRIM_TEMP):
    """Tap fraction at a code, piecewise linear in temperature."""
    if code not in CODES:
        raise ModelError(f"code {code!r} is not a trim code")
    temp = _number(temp, "temperature")
    return _interpolate(TEMPS, [params.ratio[t][code] for t in TEMPS], temp)


def _on_grid(grid, vin, load, temp):
    """Piecewise linear in VIN, in the logarithm of the load and in temperature."""
    vin, load, temp = _number(vin, "VIN"), _number(load, "load"), _number(temp, "temperature")
    if load <= 0:
        raise ModelError(f"load {load:g} A")
    logs = [math.log(item) for item in LOADS]

    def at_temp(t):
        rows = [_interpolate(logs, [grid[(t, v, i)] for i in LOADS], math.log(load)) for v in VINS]
        return _interpolate(VINS, rows, vin)

    return _interpolate(TEMPS, [at_temp(t) for t in TEMPS], temp)


def input_error(params, vin=TRIM_VIN, load=TRIM_LOAD, temp=TRIM_TEMP):
    """Amplifier input error (fb - VREF) at VOUT near 1.2 V: offset, line, load and temperature."""
    return _on_grid(params.input_error, vin, load, temp)


def vout(params, code, vin=TRIM_VIN, load=TRIM_LOAD, temp=TRIM_TEMP, part=None):
    """VOUT of a part at a code and condition.

    The amplifier holds the tap at VREF plus its input error, r VOUT = VREF + e. With the design's
    r = 0.5 / (1 + 0.0039 t) and no error this is VOUT = 2 VREF (1 + 0.0039 t). The loop run
    measured e at VOUT_loop = (VREF + e) / LOOP_RATIO; at the code's own VOUT, finite loop gain
    adds slope (VOUT - VOUT_loop), where slope = -1/A."""
    part = part or Part(params.vref)
    ratio = ladder_ratio(params, code, temp) * part.ratio_scale[CODES.index(code)]
    error = input_error(params, vin, load, temp)
    loop_vout = (params.vref + error) / LOOP_RATIO
    shift = _on_grid(part.offset, vin, load, temp)
    slope = params.error_slope
    return (part.vref + error + shift - slope * loop_vout) / (ratio - slope)


def design_vout(vref, code):
    return 2.0 * vref * (1.0 + trim.STEP * code)


def production_trim(params, part=None):
    """The production procedure of thrim/trim.py on the model's readings at the trim condition."""
    def reading(code):
        return (code, vout(params, code, part=part))

    first = reading(0)
    code = trim.choose_code(first)
    readings = [first, reading(code)]
    refined = trim.refine(first[1], code, readings[1][1])
    if refined != code:
        readings.append(reading(refined))
    return trim.check(readings)


def worst_error(params, code, part=None):
    """Worst error in percent over VIN, load and temperature at a code, and where it is."""
    points = []
    for temp in TEMPS:
        for vin in VINS:
            for load in LOADS:
                volts = vout(params, code, vin, load, temp, part)
                points.append((f"{vin:g} V, {1e3 * load:g} mA, {temp:g} C", volts))
    return trim.worst_error(points)


def psrr_db(params, frequency, load=TRIM_LOAD):
    """Supply rejection in dB at a frequency, piecewise linear in the logarithm of the load."""
    loads = list(params.psrr)
    load = _number(load, "load")
    gains = [params.psrr[item].at(frequency) for item in loads]
    if any(gain <= 0 for gain in gains):
        raise ModelError("a PSRR spectrum holds a zero gain")
    decibels = [-20.0 * math.log10(gain) for gain in gains]
    if len(loads) == 1:
        if load != loads[0]:
            raise ModelError(f"PSRR measured at {loads[0]:g} A only")
        return decibels[0]
    return _interpolate([math.log(item) for item in loads], decibels, math.log(load))


def noise_uvrms(params, low=10.0, high=100e3, code=0):
    """Output noise in uVrms over a band: the loop's own noise plus the ladder's, which reaches
    VOUT through 1 / r below the loop's crossover. The ladder's is its spectrum at t = 0."""
    ratio = ladder_ratio(params, code)
    power = params.noise.integral(low, high) + params.ladder_noise.integral(low, high) / ratio ** 2
    return 1e6 * math.sqrt(power)
