import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import supply_cutoff  # noqa: E402
import thd_level  # noqa: E402


def test_level_from_the_environment():
    assert thd_level.level_vpp({"SIGNOFF_VPP": "0.4"}) == 0.4
    assert thd_level.level_vpp({"SIGNOFF_VPP": "1.0"}) / thd_level.SIDES_PER_VPP == 0.25


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VPP": "lots"}, {"SIGNOFF_VPP": "0"}, {"SIGNOFF_VPP": "-0.4"},
                                         {"SIGNOFF_VPP": "5"}, {"SIGNOFF_VPP": "nan"}])
def test_missing_or_garbled_level_stops_the_bench(environment):
    with pytest.raises(SystemExit):
        thd_level.level_vpp(environment)


def test_code_from_the_environment():
    assert supply_cutoff.fixed_code({"SIGNOFF_TRIM_CODE": "15.0"}) == 15
    assert supply_cutoff.fixed_code({"SIGNOFF_TRIM_CODE": "0"}) == 0
    assert supply_cutoff.fixed_code({"SIGNOFF_TRIM_CODE": "31"}) == 31


@pytest.mark.parametrize("text", [None, "x", "15.5", "32", "-1", "nan"])
def test_missing_or_garbled_code_stops_the_bench(text):
    environment = {} if text is None else {"SIGNOFF_TRIM_CODE": text}
    with pytest.raises(SystemExit):
        supply_cutoff.fixed_code(environment)
