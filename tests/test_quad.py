import math
import pathlib

import pytest

from measure import quad

CASES = pathlib.Path(__file__).parent / "cases" / "quad"


def fixture():
    return quad.read_netlist(CASES / "top.spice")


def test_fingers_found_by_terminals_in_both_orders():
    _, lines = quad.subckt(fixture(), "gm_a")
    fingers = quad.quad_fingers(lines)
    assert [finger.name for finger in fingers] == ["x1", "x2", "x3", "x4"]
    assert [finger.reversed for finger in fingers] == [False, True, False, True]
    assert [finger.gate for finger in fingers] == ["v1p", "v1n", "v2p", "v2n"]


def test_model_comes_from_the_line():
    _, lines = quad.subckt(fixture(), "gm_a")
    models = [finger.model for finger in quad.quad_fingers(lines)]
    assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                      "sky130_fd_pr__nfet_01v8"]


def test_cells_of_the_core_and_their_fingers():
    text = fixture()
    instances = quad.cell_instances(text, text, core="core")
    assert instances == [("xg1", "gm_a"), ("xg2", "gm_a")]
    cells = quad.cells_fingers(text, instances)
    assert {instance: len(fingers) for instance, fingers in cells.items()} == {"xg1": 4, "xg2": 4}


def test_probe_names_the_inner_device():
    finger = quad.Finger("x12", "sky130_fd_pr__nfet_01v8_lvt", "outn", "v1p", "va", False)
    assert quad.probe("xcore.xg1", finger, "vth") == "@m.xcore.xg1.x12.msky130_fd_pr__nfet_01v8_lvt[vth]"
    with pytest.raises(ValueError):
        quad.probe("xcore.xg1", finger, "gm")


def test_uneven_cells_fail():
    text = fixture()
    with pytest.raises(quad.NetlistError, match="different numbers"):
        quad.cells_fingers(text, quad.cell_instances(text, text, core="core_uneven"))


@pytest.mark.parametrize("core", ["core_none", "core_empty", "no_such_core"])
def test_no_quad_device_fails(core):
    text = fixture()
    with pytest.raises(quad.NetlistError):
        quad.cells_fingers(text, quad.cell_instances(text, text, core=core))


@pytest.mark.parametrize("name", ["broken_include.spice", "no_such_netlist.spice"])
def test_missing_netlists_fail(name):
    with pytest.raises(quad.NetlistError):
        quad.read_netlist(CASES / name)


def test_unread_model_fails():
    _, lines = quad.subckt(quad.read_netlist(CASES / "bad_model.spice"), "gm_bad")
    with pytest.raises(quad.NetlistError):
        quad.quad_fingers(lines)


def test_margins_of_a_forward_finger():
    overdrive, drain = quad.finger_margins({"vgs": 0.8, "vds": 0.5, "vth": 0.6, "vdsat": 0.1}, False)
    assert overdrive == pytest.approx(0.2)
    assert drain == pytest.approx(0.4)


def test_margins_of_a_reversed_finger():
    # The line names the output end the source: vgs 0.1 and vds -0.7 there are 0.8 and 0.7 from the real source.
    overdrive, drain = quad.finger_margins({"vgs": 0.1, "vds": -0.7, "vth": 0.6, "vdsat": 0.1}, True)
    assert overdrive == pytest.approx(0.2)
    assert drain == pytest.approx(0.6)


@pytest.mark.parametrize("values", [{"vgs": 0.8, "vds": 0.5, "vth": 0.6},
                                    {"vgs": 0.8, "vds": math.nan, "vth": 0.6, "vdsat": 0.1}])
def test_missing_or_bad_values_fail(values):
    with pytest.raises(quad.NetlistError):
        quad.finger_margins(values, False)


def test_least_in_both_orders():
    pairs = [(0.012, "xg1.x4"), (0.003, "xg2.x21"), (0.040, "xg3.x7")]
    assert quad.least(pairs) == quad.Margin(0.003, "xg2.x21")
    assert quad.least(pairs[::-1]) == quad.Margin(0.003, "xg2.x21")
    assert quad.least([(-0.002, "a"), (0.001, "b")]).where == "a"
    assert quad.least([(0.001, "b"), (-0.002, "a")]).where == "a"


@pytest.mark.parametrize("pairs", [[], [(math.nan, "a"), (0.1, "b")]])
def test_least_of_nothing_or_nan_fails(pairs):
    with pytest.raises(ValueError):
        quad.least(pairs)


def test_prints_by_operating_point():
    blocks = quad.read_prints((CASES / "op.log").read_text(), "quad_op")
    assert list(blocks) == ["code19_vin+0mV", "code31_vin+50mV"]
    first = blocks["code19_vin+0mV"]
    assert first["@m.xcore.xg1.x1.msky130_fd_pr__nfet_01v8[vds]"] == pytest.approx(0.5)
    # The garbled vth is not read, so the operating point lacks it and its margins fail.
    second = {key.split("[")[1].rstrip("]"): value for key, value in blocks["code31_vin+50mV"].items()}
    assert "vth" not in second
    with pytest.raises(quad.NetlistError):
        quad.finger_margins(second, False)


def test_repeated_operating_point_fails():
    with pytest.raises(quad.NetlistError):
        quad.read_prints("quad_op a\n@m.x[vth] = 1\nquad_op a\n", "quad_op")
