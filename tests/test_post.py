import pytest

from measure import ngspice, post


def test_figures_printed_one_a_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("bench", lambda folder: {"settle_us": 1.23456, "folder_len": len(str(folder))}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "settle_us = 1.235"
    assert lines[1] == f"folder_len = {len(str(tmp_path))}"


@pytest.mark.parametrize("error", [ValueError("the waveform lacks time"), ngspice.SimulationError("no run"),
                                   KeyError("settle_us")])
def test_a_record_that_cannot_be_read_fails(tmp_path, monkeypatch, capsys, error):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def figures(folder):
        raise error

    assert post.main("bench", figures) == 1
    done = capsys.readouterr()
    assert done.out == ""
    assert done.err.startswith("bench: ")


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main("bench", lambda folder: {"settle_us": 1.0}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_log(tmp_path):
    with pytest.raises(ValueError):
        post.run_log(tmp_path)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    assert post.run_log(tmp_path).startswith("Doing analysis")
