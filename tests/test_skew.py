import pytest

from measure import skew

LOG = """
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
skew_intended_mv = {intended}
skew_lvt_mv = {lvt}
skew_svt_mv = {svt}
"""


def test_a_skew_that_moved_both_flavours_as_asked():
    intended, lvt, svt = skew.read(LOG.format(intended=25, lvt=24.6, svt=-26.3))
    assert (intended, lvt, svt) == (25, 24.6, -26.3)
    assert skew.error_mv(intended, lvt, svt) == pytest.approx(-1.3)


def test_the_larger_error_in_both_orders():
    assert skew.error_mv(-25, -24.0, 26.5) == pytest.approx(1.5)
    assert skew.error_mv(-25, -26.5, 24.0) == pytest.approx(-1.5)


def test_a_skew_that_moved_one_flavour_the_wrong_way_or_half_fails():
    with pytest.raises(ValueError):
        skew.error_mv(25, 25.0, 25.0)
    with pytest.raises(ValueError):
        skew.error_mv(25, 12.5, -25.0)
    with pytest.raises(ValueError):
        skew.error_mv(0, 0.0, 2.0)


def test_a_missing_or_garbled_record_fails():
    with pytest.raises(ValueError):
        skew.read("skew_intended_mv = 25\nskew_lvt_mv = 25\n")
    with pytest.raises(ValueError):
        skew.read(LOG.format(intended=25, lvt="nan(x)", svt=-25))
    with pytest.raises(ValueError):
        skew.read(LOG.format(intended=25, lvt=25, svt=-25) * 2)
