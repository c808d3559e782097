"""QA rule tests"""

import math

from ocf.qa import table_faults


def test_rising_and_flat_rows_pass():
    assert table_faults("cell_rise", [[1.0, 2.0, 2.0, 3.0]], is_slew=False) == []


def test_fall_just_past_the_limit_fails():
    faults = table_faults("cell_rise", [[1.0, 2.0, 1.999, 3.0]], is_slew=False)
    assert len(faults) == 1 and "column 2" in faults[0]


def test_not_finite_fails():
    assert table_faults("cell_fall", [[1.0, math.nan]], is_slew=False)
    assert table_faults("cell_fall", [[math.inf, 2.0]], is_slew=False)


def test_slew_must_be_positive():
    assert table_faults("rise_transition", [[0.0, 1.0]], is_slew=True)
    assert table_faults("rise_transition", [[1e-9, 1.0]], is_slew=True) == []
    assert table_faults("cell_rise", [[-1.0, 1.0]], is_slew=False) == []
