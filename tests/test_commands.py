# ----------------------------------------------------------------------------
# tests/test_commands.py
# Commands that run no simulator need no tools
# ----------------------------------------------------------------------------

import dacorner.cli


def test_corners_runs_without_the_tools(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")

    assert dacorner.cli.main(["corners"]) == 0
    assert "slow_1p08V_150C" in capsys.readouterr().out


def test_lib_without_the_tools_stops_with_their_names(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")

    assert dacorner.cli.main(["lib", "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_8", "--out", "unused"]) == 1
    error = capsys.readouterr().err
    assert "missing tools" in error and "ngspice 45" in error
