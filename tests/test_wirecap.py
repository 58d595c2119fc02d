from pathlib import Path

import pytest

from measure import wirecap

CASES = Path(__file__).parent / "cases" / "wirecap"


@pytest.fixture
def small():
    return wirecap.read(CASES / "small.spice")


def test_values_with_scale_and_unit():
    assert wirecap.value("1.5f") == pytest.approx(1.5e-15, rel=1e-12)
    assert wirecap.value("3pF") == pytest.approx(3e-12, rel=1e-12)
    assert wirecap.value("2e-15") == pytest.approx(2e-15, rel=1e-12)
    assert wirecap.value("-4E-15") == pytest.approx(-4e-15, rel=1e-12)
    for text in ("abc", "1.2e-1x4", "5x", "", "1,5f"):
        with pytest.raises(wirecap.NetlistError):
            wirecap.value(text)


def test_totals_couplings_and_wiring(small):
    # a: 10 + 2 to vss, 0.5 to b, 3 to c; the vss-vss capacitor counts on no net
    assert small.nets == {"a", "b", "c", "vss"}
    assert small.total("a") == pytest.approx(15.5e-15, rel=1e-9)
    assert small.total("b") == pytest.approx(13.5e-15, rel=1e-9)
    assert small.total("c") == pytest.approx(4e-15, rel=1e-9)
    assert small.total("vss") == pytest.approx(24e-15, rel=1e-9)
    assert small.coupling("a", "vss") == pytest.approx(12e-15, rel=1e-9)
    assert small.coupling("c", "a") == pytest.approx(3e-15, rel=1e-9)
    assert small.coupling("b", "c") == pytest.approx(1e-15, rel=1e-9)
    assert small.wiring() == pytest.approx(32.5e-15, rel=1e-9)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_coupling_is_the_same_either_way(small, first, second):
    assert small.coupling(first, second) == pytest.approx(0.5e-15, rel=1e-9)


def test_mismatch_keeps_its_sign(small):
    # (15.5 - 13.5) / 14.5
    assert small.mismatch("a", "b") == pytest.approx(13.793103, rel=1e-6)
    assert small.mismatch("b", "a") == pytest.approx(-13.793103, rel=1e-6)


def test_unknown_or_repeated_nets_fail(small):
    with pytest.raises(wirecap.NetlistError):
        small.total("d")
    with pytest.raises(wirecap.NetlistError):
        small.coupling("a", "d")
    with pytest.raises(wirecap.NetlistError):
        small.coupling("a", "a")
    with pytest.raises(wirecap.NetlistError):
        small.mismatch("a", "outp")


@pytest.mark.parametrize("case", ["garbled", "bad_value", "unknown_line", "truncated", "no_caps"])
def test_garbled_netlists_fail(case):
    with pytest.raises(wirecap.NetlistError):
        wirecap.read(CASES / f"{case}.spice")


def test_text_outside_a_subcircuit_fails():
    with pytest.raises(wirecap.NetlistError):
        wirecap.parse("C0 a b 1f\n.subckt x a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(wirecap.NetlistError):
        wirecap.parse(".subckt x a b\nC1 a b 1f\n.ends\nC2 a b 1f\n")
    with pytest.raises(wirecap.NetlistError):
        wirecap.parse("")


def test_report_prints_the_known_answer(capsys):
    assert wirecap.main([str(CASES / "small.spice"), "--pair", "a:b", "--couple", "a:c"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cell small: 4 nets, wiring 32.50 fF in all"
    assert "total a 15.50 fF" in lines
    assert "total b 13.50 fF" in lines
    assert "coupling a c 3.000 fF" in lines
    assert lines[-1] == "pair a b 15.50 13.50 fF mismatch +13.79 %"


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_report_fails_on_a_missing_or_garbled_file(case, capsys):
    assert wirecap.main([str(CASES / f"{case}.spice")]) == 1
    assert capsys.readouterr().err.startswith("wirecap: ")


def test_report_fails_on_a_net_that_is_not_there(capsys):
    assert wirecap.main([str(CASES / "small.spice"), "--pair", "a:outp"]) == 1
    with pytest.raises(SystemExit):
        wirecap.main([str(CASES / "small.spice"), "--couple", "a"])
