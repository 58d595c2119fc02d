import pathlib

import pytest

from measure import ngspice

CASES = pathlib.Path(__file__).parent / "cases"


def test_table_by_name():
    table = ngspice.read_table(CASES / "wrdata_ac.txt")
    assert list(table) == ["frequency", "gain"]
    assert table["gain"][2] == pytest.approx(-0.016)
    assert table["frequency"][1] == pytest.approx(2e4)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(CASES / name)


def test_measures_from_log():
    log = "Doing analysis\nidd                 =  -1.23400e-04 from=  6.0e-06 to=  1.0e-05\nanalog_uw = 4.5e+02\n"
    assert ngspice.measures(log) == {"idd": pytest.approx(-1.234e-4), "analog_uw": pytest.approx(450.0)}


def test_failed_run_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken deck\nr1 a 0 1k\nxbad a 0 no_such_cell\n.op\n.end\n", tmp_path, "broken", minutes=1)


def test_alter_of_a_missing_source_raises(tmp_path):
    # ngspice exits 0 here and reports the missing device on stderr only
    deck = ("* supply source named otherwise\nvsupply a 0 dc 1.8\nr1 a 0 1k\n.control\nalter vdd dc=1.62\nop\n"
            "print v(a)\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "no_vdd", minutes=1)
