#-------------------------------------------------------------------------------
# test_converter.py    Figures and decks of the converter bench
#-------------------------------------------------------------------------------

import pytest

from angmod import transistor_run
from angmod.transistor_run import RunError, modulator_deck, printed_figure


def test_one_figure_is_read():
    assert printed_figure("ones = 48\npower_uw = 16.0405\n", "power_uw") == pytest.approx(16.0405)


def test_a_prefixed_name_is_not_taken():
    assert printed_figure("decimator_power_uw = 3.85\npower_uw = 12.5\n", "power_uw") == 12.5


@pytest.mark.parametrize("text", ["", "power = 16\n", "power_uw = 1\npower_uw = 2\n",
                                  "power_uw = sixteen\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(RunError):
        printed_figure(text, "power_uw")


def write_environment(tmp_path, monkeypatch, subcircuits):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in subcircuits))
    pdk = tmp_path / "pdk"
    cells = pdk / transistor_run.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": str(pdk)}


def test_the_drawn_top_replaces_both_schematic_includes(tmp_path, monkeypatch):
    environ = write_environment(tmp_path, monkeypatch, ["angmod_modulator", "angmod_integrator"])
    deck = modulator_deck(environ, 0.5, 64)
    assert "cells/angmod_modulator.spice" not in deck
    assert "cells/angmod_integrator.spice" not in deck


def test_drawn_leaves_keep_the_top_schematic(tmp_path, monkeypatch):
    environ = write_environment(tmp_path, monkeypatch, ["angmod_integrator", "angmod_comparator"])
    deck = modulator_deck(environ, -0.5, 64)
    assert "cells/angmod_modulator.spice" in deck
    assert "cells/angmod_integrator.spice" not in deck
    assert ".param xin = -0.5" in deck


def test_missing_netlist_fails(tmp_path, monkeypatch):
    environ = write_environment(tmp_path, monkeypatch, ["angmod_modulator"])
    environ["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(RunError):
        modulator_deck(environ, 0.5, 64)


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_DIR": "run"},
                                     {"SIGNOFF_DIR": "run", "SIGNOFF_XIN": "half"}])
def test_missing_or_garbled_bench_inputs_fail(environ):
    with pytest.raises(RunError):
        transistor_run.bench_inputs(environ)


def test_bench_inputs_are_read():
    folder, xin = transistor_run.bench_inputs({"SIGNOFF_DIR": "run", "SIGNOFF_XIN": "-0.5"})
    assert str(folder) == "run" and xin == -0.5
