"""Loop gain from Tian's two injections, and the margins read from it."""

import math

import numpy as np


class LoopGainError(ValueError):
    pass


def read_columns(path, count):
    """The frequency and `count` value columns of an ngspice wrdata file (each value follows its own scale)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LoopGainError(f"can't read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise LoopGainError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if len(values) != 2 * count or not all(map(math.isfinite, values)):
            raise LoopGainError(f"{path}:{number}: expected {2 * count} finite columns, found {len(values)}")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise LoopGainError(f"{path}:{number}: the columns' frequencies differ")
        rows.append(values)
    if len(rows) < 2:
        raise LoopGainError(f"{path}: no sweep in the file")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies are not rising")
    return frequency, table[:, 1::2]


def tian(v_driver, v_load, i_probe):
    """Return ratio from a series voltage injection (v_load - v_driver = 1) and a current of 1 into the load side.

    v_driver, v_load: node voltages of the voltage run; i_probe: the current that the current run sends through
    the 0 V probe from the load side to the driver side. Middlebrook's combination removes the loading of both sides.
    """
    t_voltage = -v_driver / v_load
    t_current = i_probe / (1 - i_probe)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margins(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, DC gain in dB) of a loop gain that is positive at DC.

    Where the magnitude crosses 1 more than once, the worst phase margin of all crossings is given.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise LoopGainError("frequency and gain differ in length or hold no sweep")
    if gain[0].real <= 0:
        raise LoopGainError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not positive: the loop is not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopGainError("the loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1) | (magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    if not len(crossings):
        raise LoopGainError("the loop gain never falls below 1 in the sweep")
    worst, first = None, None
    for index in crossings:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        at = 10 ** (np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index])))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        first = at if first is None else first
        worst = margin if worst is None else min(worst, margin)
    return float(worst), float(first), float(20 * np.log10(magnitude[0]))


def amplifier_gain_db(v_driver, v_fb):
    """The error amplifier's gain at the lowest frequency of the voltage run, from FB to its output."""
    if abs(v_fb[0]) == 0:
        raise LoopGainError("no signal at FB in the voltage run")
    return float(20 * np.log10(abs(v_driver[0] / v_fb[0])))
