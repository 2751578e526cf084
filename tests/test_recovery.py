# ==============================================================================
# test_recovery.py  Blind time after a live pin change
# ==============================================================================

import pytest

from meltot import MeasurementError
from meltot.edges import Pulse
from meltot.recovery import blind_time, judge_change, judge_slot

SETTLED = 130e-9
DELAY   = 20e-9
CHANGE  = 16e-6
STARTS  = [(2 + 4 * index) * 1e-6 for index in range(12)]
STOP    = 50e-6


def right(start, scale=1.0):
    return Pulse(start + DELAY, start + DELAY + scale * SETTLED)


def train(changes=None):
    """One right pulse for every charge, with some replaced by charge index."""
    changes = changes or {}
    found = []
    for index, start in enumerate(STARTS):
        found += changes.get(index, [right(start)])
    return found


# ------------------------------------------------------------------------------
# One charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, kind", [(1.0, "right"), (1.015, "right"), (0.985, "right"),
                                         (1.03, "long"), (2.0, "long"), (0.97, "short"), (0.5, "short")])
def test_slot_width(scale, kind):
    slot = judge_slot([right(18e-6, scale)], 18e-6, 22e-6, SETTLED)
    assert slot.kind == kind
    assert slot.width == pytest.approx(scale * SETTLED)


def test_slot_missing_ends_a_settled_tot_after_the_charge():
    slot = judge_slot([], 18e-6, 22e-6, SETTLED)
    assert slot.kind == "missing"
    assert slot.end == pytest.approx(18e-6 + SETTLED)


def test_slot_extra_pulse():
    found = [right(18e-6), Pulse(19e-6, 19.1e-6)]
    assert judge_slot(found, 18e-6, 22e-6, SETTLED).kind == "extra"


@pytest.mark.parametrize("pulse, end", [(Pulse(16.5e-6, 30e-6), 30e-6), (Pulse(16.5e-6, None), None),
                                        (Pulse(18.1e-6, 23e-6), 23e-6), (Pulse(None, 19e-6), 19e-6)])
def test_slot_stuck_high(pulse, end):
    slot = judge_slot([pulse], 18e-6, 22e-6, SETTLED)
    assert slot.kind == "stuck high"
    assert slot.end == end


# ------------------------------------------------------------------------------
# Whole change
# ------------------------------------------------------------------------------

def test_clean_change_is_not_blind():
    slots = judge_change(train(), STARTS, STOP, CHANGE, SETTLED)
    assert [slot.kind for slot in slots] == ["right"] * 9
    assert blind_time(slots, CHANGE) == 0.0


def test_stuck_high_from_the_change():
    stuck = Pulse(16.2e-6, 27.5e-6)
    found = [pulse for pulse in train() if not 16e-6 < pulse.rise < 27e-6] + [stuck]
    slots = judge_change(sorted(found), STARTS, STOP, CHANGE, SETTLED)
    assert [slot.kind for slot in slots[:5]] == ["spurious"] + ["stuck high"] * 3 + ["right"]
    assert blind_time(slots, CHANGE) == pytest.approx(11.5e-6)


def test_last_wrong_pulse_sets_the_time():
    found = train({4: [], 5: [right(STARTS[5], 2.0)], 7: [right(STARTS[7], 0.9)]})
    slots = judge_change(found, STARTS, STOP, CHANGE, SETTLED)
    kinds = [slot.kind for slot in slots]
    assert kinds[:5] == ["right", "missing", "long", "right", "short"]
    assert blind_time(slots, CHANGE) == pytest.approx(STARTS[7] + DELAY + 0.9 * SETTLED - CHANGE)


def test_order_of_wrong_pulses_does_not_matter():
    early = judge_change(train({4: [right(STARTS[4], 3.0)], 6: []}), STARTS, STOP, CHANGE, SETTLED)
    late = judge_change(train({4: [], 6: [right(STARTS[6], 3.0)]}), STARTS, STOP, CHANGE, SETTLED)
    assert blind_time(early, CHANGE) == pytest.approx(STARTS[6] + SETTLED - CHANGE)
    assert blind_time(late, CHANGE) == pytest.approx(STARTS[6] + DELAY + 3 * SETTLED - CHANGE)


def test_pulses_before_the_change_are_not_judged():
    found = train({2: [right(STARTS[2], 2.0)], 3: []})
    assert blind_time(judge_change(found, STARTS, STOP, CHANGE, SETTLED), CHANGE) == 0.0


# ------------------------------------------------------------------------------
# Runs that cannot give a figure
# ------------------------------------------------------------------------------

def test_no_recovery_before_the_end_fails():
    found = train({len(STARTS) - 2: []})
    with pytest.raises(MeasurementError, match="still wrong"):
        blind_time(judge_change(found, STARTS, STOP, CHANGE, SETTLED), CHANGE)


def test_stuck_for_good_fails():
    found = [pulse for pulse in train() if pulse.rise < 16e-6] + [Pulse(16.2e-6, None)]
    with pytest.raises(MeasurementError):
        blind_time(judge_change(found, STARTS, STOP, CHANGE, SETTLED), CHANGE)


def test_no_charge_after_the_change_fails():
    with pytest.raises(MeasurementError, match="after the change"):
        judge_change(train(), STARTS, STOP, 60e-6, SETTLED)


@pytest.mark.parametrize("settled", [0.0, -SETTLED, float("nan")])
def test_bad_settled_tot_fails(settled):
    with pytest.raises(MeasurementError, match="settled"):
        judge_change(train(), STARTS, STOP, CHANGE, settled)
