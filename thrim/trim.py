"""One-point production trim of VOUT, and the TRIM and Gray select words."""

import math
import numbers
from dataclasses import dataclass

TARGET_V = 1.200
STEP = 0.0039
CODE_MIN = -16
CODE_MAX = 15

# A reading outside this window is not a regulated VOUT of this part at all
PLAUSIBLE_V = (0.6, 1.8)

# Reading error allowed on top of half a step, and the spread allowed between repeated reads
METER_TOLERANCE_V = 1.0e-3
REPEAT_TOLERANCE_V = 0.5e-3


class TrimError(ValueError):
    """A reading or a trim result that production must refuse."""


@dataclass(frozen=True)
class Reading:
    code: int
    volts: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    untrimmed_v: float
    trimmed_v: float
    predicted_v: float

    @property
    def error_pct(self):
        return 100.0 * abs(self.trimmed_v - TARGET_V) / TARGET_V


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"trim code {code!r} is not an integer")
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return code


def reading(item):
    """Validate one (code, volts) pair and return it as a Reading."""
    if isinstance(item, Reading):
        code, volts = item.code, item.volts
    elif isinstance(item, (tuple, list)) and len(item) == 2:
        code, volts = item
    else:
        raise TrimError(f"reading {item!r} is not a (code, volts) pair")

    code = _check_code(code)
    if isinstance(volts, bool) or not isinstance(volts, numbers.Real):
        raise TrimError(f"reading at code {code}: {volts!r} is not a number")
    volts = float(volts)
    if not math.isfinite(volts):
        raise TrimError(f"reading at code {code}: {volts} is not finite")
    low, high = PLAUSIBLE_V
    if not low <= volts <= high:
        raise TrimError(f"reading at code {code}: {volts:g} V is outside {low:g} to {high:g} V")
    return Reading(code, volts)


def predict(untrimmed_v, code):
    return untrimmed_v * (1.0 + STEP * code)


def choose_code(item):
    """Trim code for a part whose VOUT at the middle code is the given reading."""
    first = reading(item)
    if first.code != 0:
        raise TrimError(f"the untrimmed reading must be at code 0, not {first.code}")

    exact = (TARGET_V / first.volts - 1.0) / STEP
    code = math.floor(exact + 0.5)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(
            f"{first.volts:.4f} V needs code {exact:+.2f}, outside {CODE_MIN}..{CODE_MAX}")
    return code


def _merge(readings):
    by_code = {}
    for item in readings:
        one = reading(item)
        by_code.setdefault(one.code, []).append(one.volts)

    merged = {}
    for code, values in sorted(by_code.items()):
        values.sort()
        if values[-1] - values[0] > REPEAT_TOLERANCE_V:
            raise TrimError(
                f"readings at code {code} disagree: {values[0]:.4f} V and {values[-1]:.4f} V")
        merged[code] = sum(values) / len(values)
    return merged


def refine(untrimmed_v, code, trimmed_v):
    """The code whose VOUT lies nearest the target, from the step that the check reading shows.

    Ladder mismatch makes the real step differ from STEP by a few percent, so a part near a
    half-step boundary can land just outside the bound at the first code; one more step fixes it.
    """
    first = reading((0, untrimmed_v))
    second = reading((code, trimmed_v))
    if second.code == 0:
        return 0
    step_v = (second.volts - first.volts) / second.code
    if step_v <= 0:
        raise TrimError(f"code {second.code:+d} moved VOUT by {1e3 * (second.volts - first.volts):+.2f} mV, "
                        "the wrong way")
    better = second.code + math.floor((TARGET_V - second.volts) / step_v + 0.5)
    if not CODE_MIN <= better <= CODE_MAX:
        raise TrimError(f"the measured step asks for code {better:+d}, outside {CODE_MIN}..{CODE_MAX}")
    return better


def check(readings, tolerance_v=METER_TOLERANCE_V):
    """Accept or refuse a trim from its readings, given in any order.

    The readings must hold the untrimmed one (code 0), one at the code that choose_code
    picks for it (unless that is 0 itself), and one at the code that refine picks from
    those two where that differs.
    """
    if isinstance(readings, (str, bytes, Reading)):
        raise TrimError("readings must be a collection of (code, volts) pairs")
    merged = _merge(readings)
    if 0 not in merged:
        raise TrimError("no reading at code 0")
    untrimmed = merged[0]
    code = choose_code((0, untrimmed))
    if code not in merged:
        others = sorted(c for c in merged if c != 0)
        if others:
            raise TrimError(f"reading at code {others[0]:+d}, but the untrimmed reading asks for {code:+d}")
        raise TrimError(f"no reading at the chosen code {code:+d}")

    # First move, against the nominal step
    trimmed = merged[code]
    predicted = predict(untrimmed, code)
    moved = trimmed - untrimmed
    if code != 0 and moved * code <= 0:
        raise TrimError(
            f"code {code:+d} moved VOUT by {1e3 * moved:+.2f} mV, the wrong way")
    window = 0.5 * STEP * untrimmed + tolerance_v
    if abs(trimmed - predicted) > window:
        raise TrimError(
            f"code {code:+d} moved VOUT by {1e3 * moved:+.2f} mV, "
            f"predicted {1e3 * (predicted - untrimmed):+.2f} mV")

    # Second move, against the measured step
    final = refine(untrimmed, code, trimmed)
    expected = {0, code, final}
    extra = sorted(c for c in merged if c not in expected)
    if extra:
        raise TrimError(f"reading at code {extra[0]:+d}, but the readings ask for {code:+d}"
                        + ("" if final == code else f" and then {final:+d}"))
    if final != code:
        if final not in merged:
            raise TrimError(f"no reading at the refined code {final:+d}")
        step_v = moved / code
        predicted = trimmed + step_v * (final - code)
        if abs(merged[final] - predicted) > 0.5 * abs(step_v) + tolerance_v:
            raise TrimError(
                f"code {final:+d} read {merged[final]:.4f} V, predicted {predicted:.4f} V from the measured step")
        code, trimmed = final, merged[final]

    bound = 0.5 * STEP * TARGET_V + tolerance_v
    if abs(trimmed - TARGET_V) > bound:
        raise TrimError(
            f"trimmed VOUT {trimmed:.4f} V is more than {1e3 * bound:.2f} mV from {TARGET_V:.3f} V")
    return TrimResult(code, untrimmed, trimmed, predicted)


def worst_error(points):
    """Largest VOUT error from the target in percent, and the label of its point.

    points holds (label, volts) pairs; every one must be a finite number."""
    worst = None
    for label, volts in points:
        if isinstance(volts, bool) or not isinstance(volts, numbers.Real) or not math.isfinite(volts):
            raise TrimError(f"VOUT at {label} is {volts!r}, not a number")
        error = 100.0 * abs(volts - TARGET_V) / TARGET_V
        if worst is None or error > worst[0]:
            worst = (error, label)
    if worst is None:
        raise TrimError("no VOUT to judge")
    return worst


def trim_bits(code):
    """TRIM4..TRIM0 for step t, in two's complement."""
    pattern = _check_code(code) & 0x1F
    return tuple((pattern >> bit) & 1 for bit in range(4, -1, -1))


def gray_select(code):
    """Select lines g4..g0: the Gray code of t's two's complement pattern."""
    pattern = _check_code(code) & 0x1F
    gray = pattern ^ (pattern >> 1)
    return tuple((gray >> bit) & 1 for bit in range(4, -1, -1))
