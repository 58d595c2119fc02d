import pytest

from measure import config


def write(path, text):
    path.write_text(text)
    return path


def test_includes_come_before_their_includer(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "base.toml", '[[corner]]\nname = "slow"\ntemp = -40\n')
    write(tmp_path / "middle.toml", 'include = "base.toml"\n[[corner]]\nname = "fast"\ntemp = 85\n')
    top = write(tmp_path / "top.toml", 'include = ["middle.toml"]\n[[spec]]\nname = "thd"\n')
    found = config.documents(top)
    assert [[c["name"] for c in data.get("corner", [])] for data in found] == [["slow"], ["fast"], []]
    assert found[-1]["spec"][0]["name"] == "thd"


def test_a_file_included_twice_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "base.toml", "")
    top = write(tmp_path / "top.toml", 'include = ["base.toml", "base.toml"]\n')
    with pytest.raises(config.ConfigError, match="included twice"):
        config.documents(top)


def test_a_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.documents(tmp_path / "none.toml")
    garbled = write(tmp_path / "bad.toml", "[[corner]\nname =\n")
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.documents(garbled)
    top = write(tmp_path / "top.toml", 'include = "none.toml"\n')
    with pytest.raises(config.ConfigError, match="none.toml"):
        config.documents(top)
