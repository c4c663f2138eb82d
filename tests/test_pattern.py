# ------------------------------------------------------------
# test_pattern.py  serial codes and the committed stimulus
# ------------------------------------------------------------
from pathlib import Path

import pytest

from dip_led_current_sense import pattern


def sampled_bits(clock, data):
    """TM as the controller sees it on each rising TCK edge."""
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == 1 and before == 0]
    bits = []
    for rise in rises:
        level = 0
        for time, value in data:
            if time <= rise:
                level = value
        bits.append(level)
    return bits


def test_code_is_sent_msb_first_after_two_idle_cycles():
    clock, data, end = pattern.serial_code(0.0, pattern.TEST | pattern.FORCE_VAL)
    assert sampled_bits(clock, data) == [0, 0] + [int(bit) for bit in f"{0xA503:016b}"]
    assert end == pytest.approx(18 * pattern.TCK_PERIOD + pattern.EDGE)


def test_reserved_command_bits_are_refused():
    with pytest.raises(ValueError):
        pattern.code_word(0x08)


def test_committed_stimulus_matches_its_generator():
    committed = Path(__file__).parents[1] / "benches" / "testmode_stimulus.spice"
    assert committed.read_text() == pattern.testmode_stimulus()
