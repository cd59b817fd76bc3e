"""Pump trim by the sequencer's rule"""

import math

# Sequencer constants (qpll_sequencer parameters)
WINDOW_CYCLES = 40
SAR_WINDOW_CYCLES = 20
SLOPE_NOMINAL = 32
REFERENCE_HZ = 312.5e6
DIVIDE = 32

# A reach count holds eighths of an fb period over WINDOW_CYCLES clk_ref4 cycles
EIGHTHS_PER_HZ = 8 * WINDOW_CYCLES * 4 / (REFERENCE_HZ * DIVIDE)
TARGET = WINDOW_CYCLES * 32

PRESET_MID, PRESET_LOW, PRESET_HIGH = 0, 1, 2


class TrimError(Exception):
    pass


def window_count(frequency_hz):
    """Whole eighths that a reach count reads on a steady oscillator."""
    if not isinstance(frequency_hz, (int, float)) or not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise TrimError(f"frequency {frequency_hz!r} is not a positive number")
    return math.floor(frequency_hz * EIGHTHS_PER_HZ)


def mid_count(frequency_hz):
    """Mid count as the sequencer holds it: a 20-cycle count scaled to the 40-cycle window."""
    window_count(frequency_hz)  # rejects a garbled frequency
    scale = WINDOW_CYCLES // SAR_WINDOW_CYCLES
    return scale * math.floor(frequency_hz * EIGHTHS_PER_HZ / scale)


def reach_turn_frequency():
    """Lowest mid frequency whose mid count sends the reach check to the low window end."""
    return (TARGET + WINDOW_CYCLES // SAR_WINDOW_CYCLES) / EIGHTHS_PER_HZ


def reach_preset(count_mid):
    """Preset that the reach count uses: the window end toward the target."""
    return PRESET_HIGH if _count(count_mid, "mid") <= TARGET else PRESET_LOW


def trim_code(count_mid, count_end):
    """Trim code nearest SLOPE_NOMINAL over the slope, in the RTL's integer arithmetic."""
    slope = abs(_count(count_end, "end") - _count(count_mid, "mid"))
    nominal_8 = 8 * SLOPE_NOMINAL
    if nominal_8 >= slope * 13:
        return 3
    if nominal_8 >= slope * 10:
        return 2
    if nominal_8 >= slope * 7:
        return 1
    return 0


def trim_from_frequencies(f_mid_hz, f_low_hz, f_high_hz):
    """Trim from the oscillator at the three preset levels, and the counts that chose it.

    Returns (trim, count_mid, count_end, preset of the end count).
    """
    count_mid = mid_count(f_mid_hz)
    preset = reach_preset(count_mid)
    count_end = window_count(f_high_hz if preset == PRESET_HIGH else f_low_hz)
    return trim_code(count_mid, count_end), count_mid, count_end, preset


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 4096:
        raise TrimError(f"{name} count {value!r} is not a 12-bit whole count")
    return value
