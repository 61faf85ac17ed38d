import importlib.util
from pathlib import Path

import pytest

from leytherm.resistors import parse_trim_resistor

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resistor_bench", ROOT / "benches" / "resistor.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SYNTHETIC = (Path(__file__).parent / "cases" / "synthetic_trim_resistor.spice").read_text()

LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
restored_p125_64 = 7.058377041e+04
switch_restored_p125_64 = 2.769052389e+01
leak_restored_p125_64 = -9.0212e-05
Note: Simulation executed from .control section
"""


def test_read_figures():
    names = ["restored_p125_64", "switch_restored_p125_64", "leak_restored_p125_64"]
    figures = bench.read_figures(LOG, names)
    assert figures["restored_p125_64"] == pytest.approx(70583.77041)
    assert figures["switch_restored_p125_64"] == pytest.approx(27.69052389)
    assert figures["leak_restored_p125_64"] == pytest.approx(-9.0212e-05)


@pytest.mark.parametrize("log", [
    LOG.replace("switch_restored_p125_64 = 2.769052389e+01\n", ""),
    LOG.replace("2.769052389e+01", "nan"),
    LOG.replace("2.769052389e+01", "2.7690.5e+01"),
    LOG + "restored_p125_64 = 7.1e+04\n",
    "",
])
def test_read_figures_refuses(log):
    with pytest.raises(ValueError):
        bench.read_figures(log, ["restored_p125_64", "switch_restored_p125_64"])


HEADER_NOM = ".include /pdk/continuous/parameters_res_nom.spice\n.temp 27\n"
HEADER_HIGH = ".include /pdk/continuous/parameters_res_high.spice\n.temp -40\n"


def test_res_corner():
    assert bench.res_corner("typ", HEADER_NOM) == "nom"
    assert bench.res_corner("high", HEADER_HIGH) == "high"
    assert bench.res_corner(None, HEADER_HIGH) == "high"
    with pytest.raises(ValueError):
        bench.res_corner("high", HEADER_NOM)
    with pytest.raises(ValueError):
        bench.res_corner("typ", HEADER_HIGH)
    with pytest.raises(ValueError):
        bench.res_corner("typ", ".temp 27\n")


def test_rename_subckt():
    renamed = bench.rename_subckt(SYNTHETIC, "trim_resistor", "trim_resistor_p125")
    assert ".subckt trim_resistor_p125 RTOP RSENSE RBOT" in renamed
    assert ".ends trim_resistor_p125" in renamed
    with pytest.raises(ValueError):
        bench.rename_subckt(SYNTHETIC, "ptat_core", "x")


def test_deck_sets_trim_bits():
    trim = parse_trim_resistor(SYNTHETIC)
    deck = bench.build_deck(trim, "header.spice", "cells.spice", "trim_resistor", "restored", [125], 1.8)
    lines = deck.splitlines()
    assert lines[0] == "Leytherm trim resistor against the card formulas"
    assert "xdut top sense bot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor" in lines

    # Code 64 raises TRIM6 alone, code 0 none, code 127 all seven
    blocks = [lines[index - 7:index] for index, line in enumerate(lines) if line == "op"]
    assert len(blocks) == 3
    assert blocks[0] == [f"alter vtrim{bit} dc = 0" for bit in range(7)]
    assert blocks[1] == [f"alter vtrim{bit} dc = 0" for bit in range(6)] + ["alter vtrim6 dc = 1.8"]
    assert blocks[2] == [f"alter vtrim{bit} dc = 1.8" for bit in range(7)]
    assert "let restored_p125_64 = (v(sense) - v(bot)) / i(vbot)" in lines
    assert "let drop_restored_p125_64 = abs(v(sense) - v(xdut.tap64)) / (v(xdut.tap64) - v(bot))" in lines
    assert "let drop_restored_p125_0 = abs(v(sense) - v(top)) / (v(top) - v(bot))" in lines
    assert "let leak_restored_p125_127 = 1 - i(vbot) / 8e-07" in lines


def test_deck_refuses_unknown_port():
    trim = parse_trim_resistor(SYNTHETIC.replace("VDD VSS\n", "VDD VSS VSUB\n", 1))
    with pytest.raises(ValueError):
        bench.build_deck(trim, "header.spice", "cells.spice", "trim_resistor", "restored", [27], 1.8)


def test_failure_pattern():
    assert bench.FAILURE.search("Error: no such vector foo")
    assert bench.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert bench.FAILURE.search("Error on line 12 :\n")
    assert not bench.FAILURE.search(LOG)
