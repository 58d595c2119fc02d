import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lubiq_bench  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "supply"


def test_every_vdd_source_of_the_testbench_follows_the_supply():
    lines = lubiq_bench.alter_supply(1.62, 19, wide=True)
    assert lines == ["alter vcode0 dc=1.62", "alter vcode1 dc=1.62", "alter vcode2 dc=0.0", "alter vcode3 dc=0.0",
                     "alter vcode4 dc=1.62", "alter vdd dc=1.62", "alter ven dc=1.62", "alter vhold dc=0",
                     "alter vwide dc=1.62"]


def test_narrow_range_drops_wide():
    lines = lubiq_bench.alter_supply(1.98, 12, wide=False)
    assert "alter vwide dc=0" in lines
    assert "alter vcode3 dc=1.98" in lines and "alter vcode0 dc=0.0" in lines


def test_source_on_vdd_left_unaltered_fails():
    with pytest.raises(SystemExit, match="vrange"):
        lubiq_bench.alter_supply(1.62, 19, wide=True, testbench=CASES / "static_extra.inc")


def test_testbench_without_supply_source_fails():
    carrying = r"on vdd, \['vcode0', 'vcode1', 'vcode2', 'vcode3', 'vcode4', 'ven', 'vhold', 'vwide'\],"
    with pytest.raises(SystemExit, match=carrying):
        lubiq_bench.alter_supply(1.62, 19, wide=True, testbench=CASES / "static_no_vdd.inc")


def test_missing_testbench_fails():
    with pytest.raises(OSError):
        lubiq_bench.alter_supply(1.62, 19, wide=True, testbench=CASES / "no_such.inc")


def header(tmp_path, *lines):
    path = tmp_path / "header.spice"
    path.write_text("* typical\n" + "".join(line + "\n" for line in lines) + ".param corner_factor=1\n")
    return lubiq_bench.Corner(tmp_path, str(path), "", 1.8, 500e3)


def test_a_mismatch_sample_is_told_by_its_header(tmp_path):
    assert lubiq_bench.mismatch_sample(header(tmp_path, ".param MC_MM_SWITCH=1")) is True
    assert lubiq_bench.mismatch_sample(header(tmp_path, ".param MC_MM_SWITCH=0")) is False


def test_a_header_without_one_mismatch_switch_fails(tmp_path):
    for lines in ((), (".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=1"), (".param MC_MM_SWITCH=yes",)):
        with pytest.raises(SystemExit):
            lubiq_bench.mismatch_sample(header(tmp_path, *lines))
