from pathlib import Path

import pytest

from leytherm.resistors import (
    code_resistance,
    string_resistance,
    string_voltages,
    generic_resistance,
    parse_trim_resistor,
    restore_xhigh,
    xhigh_parts,
    xhigh_resistance,
)

CASES = Path(__file__).parent / "cases"
SYNTHETIC = (CASES / "synthetic_trim_resistor.spice").read_text()

# Hand figures for w=1.41, l=10: weff 1.354, leff 9.9408, body at 25 C 14683.604,
# head at 25 C 188.2/2.764 = 68.0897, body tc1 -2.47e-3 at nom
XHIGH_CARD = {-40: 17341.066, 27: 14747.281, 125: 11565.832}
XHIGH_BODY = {-40: 17208.560, 27: 14611.226, 125: 11453.211}

# ngspice 45 at tt read these for the same part, body flat and heads with their own tc
XHIGH_NGSPICE = {-40: 14816.11, 27: 14819.66, 125: 14796.22}

# w=1, l=10: 48.2 * 10 / 0.944 = 510.593 at 27 C, tc1 8.916e-4, tc2 8.443e-7
GENERIC = {-40: 482.027, 27: 510.593, 125: 559.347}

# Restored l = 9.9408 * factor + 0.0592, factor 1 - 2.47e-3 dT + 2.7e-6 dT^2 from 25 C
RESTORED_LENGTH = {-40: 11.70940, 27: 9.95100, 125: 7.81302}


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_xhigh_card(temp_c):
    body, head = xhigh_parts(1.41, 10, temp_c)
    assert body == pytest.approx(XHIGH_BODY[temp_c], rel=1e-6)
    assert xhigh_resistance(1.41, 10, temp_c) == pytest.approx(XHIGH_CARD[temp_c], rel=1e-6)
    assert xhigh_resistance(1.41, 10, temp_c, body_tc=False) == pytest.approx(XHIGH_NGSPICE[temp_c], rel=2e-6)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_generic_card(temp_c):
    assert generic_resistance(1, 10, temp_c) == pytest.approx(GENERIC[temp_c], rel=1e-5)


def test_corners():
    # high: sheet 2300, tc1 -2.62e-3, so the body factor at 125 C is 0.765, heads x1.125
    assert xhigh_resistance(1.41, 10, 125, "high") == pytest.approx(13044.60, rel=1e-6)
    # ss narrows generic poly by 4 x 5.5 nm: 55.6 * 10 / 0.922
    assert generic_resistance(1, 10, 27, "high", "ss") == pytest.approx(603.037, rel=1e-6)
    assert generic_resistance(1, 10, 27, "low") == pytest.approx(42.1 * 10 / 0.944, rel=1e-9)


def test_narrow_xhigh_crowding():
    # w=0.35 loses 0.0672 x 0.34 more width, ngspice 45 read 73546.28 at 27 C
    assert xhigh_resistance(0.35, 10, 27, body_tc=False) == pytest.approx(73546.28, rel=2e-6)


@pytest.mark.parametrize("bad", [dict(corner="typical"), dict(process="slow"), dict(width=0.0),
                                 dict(length=0.05), dict(temp_c=float("nan")), dict(width=None)])
def test_card_refuses(bad):
    arguments = dict(width=1.41, length=10, temp_c=27, corner="nom", process="tt") | bad
    with pytest.raises(ValueError):
        xhigh_resistance(**arguments)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_restore_against_card(temp_c):
    text = "XRXH0 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10\n"
    restored = restore_xhigh(text, temp_c, "nom")
    length = float(restored.split("l=")[1])
    assert length == pytest.approx(RESTORED_LENGTH[temp_c], abs=2e-5)
    assert xhigh_resistance(1.41, length, temp_c, body_tc=False) == pytest.approx(XHIGH_CARD[temp_c], rel=2e-6)


def test_restore_follows_corner():
    high = float(restore_xhigh("X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10", 125, "high").split("l=")[1])
    low = float(restore_xhigh("X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10", 125, "low").split("l=")[1])
    # tc1 -2.62e-3 (high) against -2.32e-3 (low)
    assert high == pytest.approx(9.9408 * 0.765 + 0.0592, rel=1e-7)
    assert low == pytest.approx(9.9408 * 0.795 + 0.0592, rel=1e-7)


def test_restore_keeps_other_lines():
    restored = restore_xhigh(SYNTHETIC, 125)
    before = SYNTHETIC.splitlines()
    after = restored.splitlines()
    assert len(before) == len(after)
    changed = [pair for pair in zip(before, after) if pair[0] != pair[1]]
    assert len(changed) == 2
    assert all(old.startswith("XRXH") and new.startswith("XRXH") for old, new in changed)
    trim = parse_trim_resistor(restored)
    assert code_resistance(trim, 64, 125, xhigh_tc=False) == pytest.approx(
        code_resistance(parse_trim_resistor(SYNTHETIC), 64, 125), rel=1e-7)


def test_restore_continuation_line():
    restored = restore_xhigh("X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41\n+ l=10\nX2 c d sky130_fd_pr__res_generic_po w=1 l=4\n", 27)
    lines = restored.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=")
    assert float(lines[0].split("l=")[1]) == pytest.approx(RESTORED_LENGTH[27], abs=2e-5)
    assert lines[1] == "X2 c d sky130_fd_pr__res_generic_po w=1 l=4"


def test_restore_extracted_variant():
    # the layout extraction names a 0.35 um xhigh resistor by its fixed-width wrapper
    restored = restore_xhigh("X13 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=10\n", 125, "high")
    assert restored.startswith("X13 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=")
    assert float(restored.split("l=")[1]) == pytest.approx(9.9408 * 0.765 + 0.0592, rel=1e-7)
    with pytest.raises(ValueError):
        restore_xhigh("X13 a b sky130_fd_pr__res_xhigh_po_0p35 l=10\n", 125)
    with pytest.raises(ValueError):
        restore_xhigh("X13 a b VSS sky130_fd_pr__res_xhigh_po_0p35\n", 125)


@pytest.mark.parametrize("text", [
    "X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l={lx}",
    "X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41",
    "X1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10u",
    "X1 a b sky130_fd_pr__res_xhigh_po w=1.41 l=10",
    "R1 a b sky130_fd_pr__res_xhigh_po",
    "* note\n+ l=4",
])
def test_restore_refuses(text):
    with pytest.raises(ValueError):
        restore_xhigh(text, 27)


def test_parse_synthetic():
    trim = parse_trim_resistor(SYNTHETIC)
    assert len(trim.resistors_named("XRXH")) == 2
    assert len(trim.resistors_named("XRFIX")) == 4
    assert len(trim.resistors_named("XRSEG")) == 127
    assert sorted(trim.switches) == list(range(128))
    assert trim.switches[5] == ("RSENSE", "tap5")
    assert trim.tap(5) == "tap5"
    assert trim.tap(0) == "RTOP"
    assert trim.tap(127) == "tap127"


GENERATED = (Path(__file__).parents[1] / "cells" / "trim_resistor.spice").read_text()


def test_parse_group_buses():
    trim = parse_trim_resistor(GENERATED)
    assert sorted(trim.switches) == list(range(128))
    assert trim.switches[64] == ("RSENSE", "T64")
    assert trim.tap(0) == "RTOP"
    assert trim.tap(127) == "T127"
    assert all("RSENSE" in pair for pair in trim.switches.values())


@pytest.mark.parametrize("edit", [
    ("XGS4 G4 HIB4 RSENSE", "XGS4 G4 HIB4 G5"),
    ("XGS4 G4 HIB4 RSENSE", "XQS4 G4 HIB4 RSENSE"),
    ("XGS5 G5 HIB5 RSENSE", "XGS5 G4 HIB5 RSENSE"),
    ("XTS64 T64 ENB64 G4", "XTS64 T64 ENB64 G9"),
    ("XTS64 T64 ENB64 G4", "XTS64 T63 ENB64 G4"),
    ("XTS64 T64 ENB64 G4", "XTS64 T64 ENB64 RSENSE"),
    ("XTS64 T64 ENB64 G4", "XTS64 G5 ENB64 G4"),
    ("XTS3 T3 ENB3 G0", "XTS3 T3 ENB3 G0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1\nXTGN3 T3 EN3 RSENSE"),
    ("XRSEG12 T12 T13", "XRSEG12 T12 G0"),
])
def test_parse_group_buses_refuses(edit):
    garbled = GENERATED
    for old, new in zip(edit[::2], edit[1::2]):
        assert old in garbled
        garbled = garbled.replace(old, new, 1)
    with pytest.raises(ValueError):
        parse_trim_resistor(garbled)


def test_composite_known_answer():
    trim = parse_trim_resistor(SYNTHETIC)
    assert code_resistance(trim, 64, 27) == pytest.approx(67000, rel=1e-6)
    assert code_resistance(trim, 127, 27) == pytest.approx(67000 / 1.005**63, rel=1e-6)
    assert code_resistance(trim, 0, 27) == pytest.approx(67000 * 1.005**64, rel=1e-6)
    # At code 127 only the fixed section is left: 6.7k of xhigh and 42.2k of generic
    xhigh = sum(resistor.resistance(125) for resistor in trim.resistors_named("XRXH"))
    generic = sum(resistor.resistance(125) for resistor in trim.resistors_named("XRFIX"))
    assert xhigh == pytest.approx(2 * xhigh_resistance(1.41, 2.245819, 125), rel=1e-9)
    assert code_resistance(trim, 127, 125) == pytest.approx(xhigh + generic, rel=1e-9)


def test_composite_parallel_copies():
    # m=2 halves a segment, so code 0 loses half of XRSEG0
    trim = parse_trim_resistor(SYNTHETIC)
    doubled = parse_trim_resistor(SYNTHETIC.replace("XRSEG0 tap1 RTOP sky130_fd_pr__res_generic_po w=1\n",
                                                    "XRSEG0 tap1 RTOP sky130_fd_pr__res_generic_po w=1 m=2\n"))
    segment = next(resistor for resistor in trim.resistors if resistor.name == "XRSEG0").resistance(27)
    assert code_resistance(doubled, 0, 27) == pytest.approx(code_resistance(trim, 0, 27) - segment / 2, rel=1e-9)
    assert code_resistance(doubled, 1, 27) == pytest.approx(code_resistance(trim, 1, 27), rel=1e-12)


@pytest.mark.parametrize("edit", [
    ("trim_resistor RTOP", "other RTOP"),
    (".ends trim_resistor", ""),
    ("XTGN77 ", "XTGN777 "),
    ("XTGN77 ", "XQQN77 ", "XTGP77 ", "XQQP77 "),
    ("XTGP77 RSENSE selb77 tap77", "XTGP77 RSENSE selb77 tap78"),
    ("XTGN12 tap12 sel12 RSENSE", "XTGN12 tap12 sel12 tap12"),
    ("XTGN12 tap12 sel12 RSENSE", "XTGN12 tap12 sel12 tap13", "XTGP12 RSENSE selb12 tap12", "XTGP12 tap13 selb12 tap12"),
    ("XTGN12 tap12 sel12 RSENSE", "XTGN12 tap13 sel12 RSENSE", "XTGP12 RSENSE selb12 tap12", "XTGP12 RSENSE selb12 tap13"),
    ("XTGN12 tap12 sel12 RSENSE", "XTGN12 tapx sel12 RSENSE", "XTGP12 RSENSE selb12 tap12", "XTGP12 RSENSE selb12 tapx"),
    ("XRSEG12 tap13 tap12", "XRSEG12 tap13 RSENSE"),
    ("RTOP RSENSE RBOT TRIM0", "RTOP RBOT TRIM0"),
    ("sky130_fd_pr__res_generic_po w=1 l=206", "sky130_fd_pr__res_high_po w=1 l=206"),
    ("w=1\n+ l=4.791901", "w=abc\n+ l=4.791901"),
    ("w=1\n+ l=4.791901", "w=1\n+ l=4.791901 tc1=1e-3"),
    ("* tap switches", "R9 tap3 tap4 1k"),
    ("* tap switches", ".param lx=3"),
    ("XRXH0 RBOT nx0 VSS", "XRXH0 RBOT nx0"),
    ("RSENSE RBOT TRIM0", "RSENSE RBOTTOM TRIM0"),
    ("XRSEG64 tap65 tap64", "XRSEG64 tap65 tapx"),
])
def test_parse_refuses(edit):
    garbled = SYNTHETIC
    for old, new in zip(edit[::2], edit[1::2]):
        assert old in garbled
        garbled = garbled.replace(old, new, 1)
    with pytest.raises(ValueError):
        trim = parse_trim_resistor(garbled)
        code_resistance(trim, 64, 27)


def test_kelvin_tap_carries_no_current():
    # The sensed resistance is the string below the tap, whatever lies above it
    trim = parse_trim_resistor(SYNTHETIC)
    longer = parse_trim_resistor(SYNTHETIC.replace("XRSEG0 tap1 RTOP sky130_fd_pr__res_generic_po w=1\n",
                                                   "XRSEG0 tap1 RTOP sky130_fd_pr__res_generic_po w=0.5\n"))
    for code in (1, 64, 127):
        assert code_resistance(longer, code, 27) == pytest.approx(code_resistance(trim, code, 27), rel=1e-12)
    assert code_resistance(longer, 0, 27) > code_resistance(trim, 0, 27)
    assert string_resistance(trim, 27) == pytest.approx(code_resistance(trim, 0, 27), rel=1e-12)


def test_string_voltages_follow_the_taps():
    trim = parse_trim_resistor(SYNTHETIC)
    volts = string_voltages(trim, 27)
    assert volts["RBOT"] == 0.0
    assert volts["RTOP"] == pytest.approx(67000 * 1.005**64, rel=1e-6)
    taps = [volts[trim.tap(code)] for code in range(128)]
    assert all(upper > lower for upper, lower in zip(taps, taps[1:]))
