# ==============================================================================
# recovery.py  Blind time of e_out after a live pin change
# ==============================================================================

from typing import NamedTuple, Optional

import numpy as np

from meltot import MeasurementError

TOLERANCE = 0.02
CONFIRM   = 3


class Slot(NamedTuple):
    """What e_out did for one charge, or for the gap before the first one."""

    start: float
    kind: str
    end: Optional[float]
    width: Optional[float]


def _overlapping(pulse_list, start, stop):
    return [pulse for pulse in pulse_list
            if (pulse.rise is None or pulse.rise < stop) and (pulse.fall is None or pulse.fall > start)]


def judge_slot(pulse_list, start, stop, settled, tolerance=TOLERANCE):
    """Judge the e_out pulses of one charge fired at start, up to stop.

    Right is exactly one pulse that rises and falls inside the window, with a
    width within tolerance of the settled ToT.
    """
    found = _overlapping(pulse_list, start, stop)
    if not found:
        return Slot(start, "missing", start + settled, None)

    ends = [pulse.fall for pulse in found]
    end = None if None in ends else max(ends)
    if any(pulse.rise is None or pulse.rise < start or pulse.fall is None or pulse.fall >= stop for pulse in found):
        return Slot(start, "stuck high", end, None)
    if len(found) > 1:
        return Slot(start, "extra", end, None)

    width = found[0].fall - found[0].rise
    if width > settled * (1 + tolerance):
        return Slot(start, "long", end, width)
    if width < settled * (1 - tolerance):
        return Slot(start, "short", end, width)
    return Slot(start, "right", end, width)


def judge_change(pulse_list, starts, stop, change, settled, tolerance=TOLERANCE):
    """Slots after a pin change at change; the first one is the gap before the
    first charge, which is right only when e_out stays low in it."""
    if not settled > 0:
        raise MeasurementError(f"settled ToT {settled:g} s is not positive")
    starts = np.sort(np.asarray(starts, dtype=float))
    after = starts[starts > change]
    if after.size == 0:
        raise MeasurementError(f"no charge fired after the change at {change:g} s")
    if not after[-1] < stop:
        raise MeasurementError(f"the last charge at {after[-1]:g} s is not before the end {stop:g} s")

    gap = _overlapping(pulse_list, change, after[0])
    if gap:
        ends = [pulse.fall for pulse in gap]
        slots = [Slot(change, "spurious", None if None in ends else max(ends), None)]
    else:
        slots = [Slot(change, "right", None, None)]

    stops = np.append(after[1:], stop)
    slots += [judge_slot(pulse_list, start, end, settled, tolerance) for start, end in zip(after, stops)]
    return slots


def blind_time(slots, change, confirm=CONFIRM):
    """Time from the change to the end of the last wrong slot.

    The run must end with confirm right charges, or the channel is not known
    to have recovered and no figure is given.
    """
    wrong = [index for index, slot in enumerate(slots) if slot.kind != "right"]
    if not wrong:
        return 0.0
    last = wrong[-1]
    if len(slots) - 1 - last < confirm:
        raise MeasurementError(
            f"e_out is still wrong ({slots[last].kind}) at {slots[last].start:g} s, "
            f"fewer than {confirm} right charges before the end of the run")
    if slots[last].end is None:
        raise MeasurementError(f"the wrong pulse at {slots[last].start:g} s never ends")
    return slots[last].end - change
