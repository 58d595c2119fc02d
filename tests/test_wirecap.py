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


PLATE = ("sky130_fd_pr__cap_mim_m3_1", 30.0, 30.0)


def test_devices_keep_their_model_nets_and_size(small):
    mim, = small.mims("a")
    assert mim.name == "X2" and mim.nets == ["a", "vss"] and mim.size() == PLATE
    assert small.mims("b") == []
    assert [device.model for device in small.devices if not device.mim] == ["sky130_fd_pr__nfet_01v8"] * 2


def test_a_lone_mim_gives_its_top_plate_only():
    # 2 fF to the bottom plate and 0.5 fF to the substrate; the bottom plate's 7 fF is not the top's
    size, farads = wirecap.read_plate(CASES / "plate_30x30.spice")
    assert size == PLATE
    assert farads == pytest.approx(2.5e-15, rel=1e-9)


@pytest.mark.parametrize("case", ["plate_two_devices", "plate_no_size", "small", "garbled"])
def test_a_plate_must_be_one_mim_with_its_size(case):
    with pytest.raises(wirecap.NetlistError):
        wirecap.read_plate(CASES / f"{case}.spice")


def test_plates_come_off_the_top_plate_net(small):
    plates = wirecap.plates_of(small, [CASES / "plate_30x30.spice"])
    assert small.less_plates("a", plates) == pytest.approx(13.0e-15, rel=1e-9)
    assert small.less_plates("b", plates) == pytest.approx(13.5e-15, rel=1e-9)
    # (13.0 - 13.5) / 13.25
    assert small.mismatch_less_plates("a", "b", plates) == pytest.approx(-3.773585, rel=1e-6)
    assert small.mismatch_less_plates("b", "a", plates) == pytest.approx(3.773585, rel=1e-6)


def test_a_mim_without_its_plate_or_a_plate_without_its_mim_fails(small):
    with pytest.raises(wirecap.NetlistError):
        small.less_plates("a", {})
    with pytest.raises(wirecap.NetlistError):
        wirecap.plates_of(small, [CASES / "plate_20x20.spice"])
    with pytest.raises(wirecap.NetlistError):
        wirecap.plates_of(small, [CASES / "plate_30x30.spice", CASES / "plate_30x30.spice"])


def test_report_adds_the_pair_less_plates(capsys):
    argv = [str(CASES / "small.spice"), "--pair", "a:b", "--pair", "b:c", "--plate", str(CASES / "plate_30x30.spice")]
    assert wirecap.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "pair a b 15.50 13.50 fF mismatch +13.79 %" in lines
    assert "pair a b less MIM plates 13.00 13.50 fF mismatch -3.77 %" in lines
    assert not any(line.startswith("pair b c less") for line in lines)


def test_rst_names_its_command_and_run(tmp_path):
    table = tmp_path / "caps.rst"
    argv = [str(CASES / "small.spice"), "--pair", "a:b", "--couple", "a:c", "--plate", str(CASES / "plate_30x30.spice"),
            "--report", str(CASES / "report.json"), "--command", "make caps", "--rst", str(table)]
    assert wirecap.main(argv) == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith(".. Written by make caps from ")
    assert "signoff run small wrote with verdict PASS" in lines[0]
    assert any(line.startswith(":Run: ``make caps``, which runs ``python3 -m measure.wirecap ") for line in lines)
    assert any(line.startswith(":Source: ") and line.endswith("``build/layout/small.gds`` sha256 0123456789ab")
               for line in lines)
    assert ":MIM plate: 2.50 fF for each 30 x 30 um sky130_fd_pr__cap_mim_m3_1" in lines
    pair = lines.index("   * - a / b")
    assert lines[pair + 1:pair + 6] == ["     - 15.50", "     - 13.50", "     - +13.79", "     - 13.00 / 13.50",
                                        "     - -3.77"]
    coupling = lines.index("   * - a / c")
    assert lines[coupling + 1] == "     - 3.000"
    total = lines.index("   * - vss")
    assert lines[total + 1] == "     - 24.00"


@pytest.mark.parametrize("report", ["report_no_verdict.json", "report_no_layout.json", "missing.json", "small.spice"])
def test_rst_fails_on_a_run_it_cannot_name(tmp_path, capsys, report):
    table = tmp_path / "caps.rst"
    argv = [str(CASES / "small.spice"), "--report", str(CASES / report), "--rst", str(table)]
    assert wirecap.main(argv) == 1
    assert capsys.readouterr().err.startswith("wirecap: ")
    assert not table.exists()


def test_rst_needs_a_run():
    with pytest.raises(SystemExit):
        wirecap.main([str(CASES / "small.spice"), "--rst", "caps.rst"])
