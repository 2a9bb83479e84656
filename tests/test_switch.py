# ==============================================================================
# test_switch.py : on-resistance of the sampling switch at the input extremes
# ==============================================================================

import pytest

from satvo import blocks, switch
from satvo.spice import SimulationError


def printed(ohms):
    return "\n".join(f"drop{index}_0 = 1.0e-4\ndrop{index}_1 = {1.0e-4 + value * blocks.RON_CURRENT:.6e}"
                     for index, value in enumerate(ohms))


def test_larger_end_is_taken_in_either_order():
    for low, high in ((62.4, 104.5), (104.5, 62.4)):
        values = switch.figures(blocks.read_switch(printed([low, high]), switch.LEVELS))
        assert values["ron_low_ohm"] == pytest.approx(low)
        assert values["ron_high_ohm"] == pytest.approx(high)
        assert values["ron_ohm"] == pytest.approx(104.5)


def test_a_table_at_other_levels_fails():
    with pytest.raises(SimulationError, match="not at"):
        switch.figures(((0.2, 60.0), (0.9, 80.0)))


def test_a_missing_or_open_level_fails():
    with pytest.raises(SimulationError, match="no value"):
        blocks.read_switch(printed([62.4]), switch.LEVELS)
    with pytest.raises(SimulationError, match="closed switch"):
        blocks.read_switch(printed([62.4, -3.0]), switch.LEVELS)


def test_deck_holds_the_switch_at_both_levels():
    deck = blocks.switch_deck(("header.spice", "cells.spice", 1.8, 1.2, 0.9), switch.LEVELS)
    assert "alterparam level = 0.2" in deck and "alterparam level = 1.6" in deck
    assert "alterparam level = 0.9" not in deck
    assert deck.count("tran 10p 130n 0 100p") == 2
