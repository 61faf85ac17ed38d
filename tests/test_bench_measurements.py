import cmath
import dataclasses
import functools
import importlib.util
import math
import re
from pathlib import Path

import pytest

from leytherm import spice
from leytherm.part import whole_circuit
from leytherm.resistors import parse_trim_resistor, string_voltages

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core_loop = load_bench("core_loop")
trim_ladder = load_bench("trim_ladder")
resistor = load_bench("resistor")
trim_error = load_bench("trim_error")
supply = load_bench("supply")
untrimmed = load_bench("untrimmed")

OPEN_LOOP_CORE = (CASES / "open_loop_core.spice").read_text()
SYNTHETIC_TRIM = (CASES / "synthetic_trim_resistor.spice").read_text()


# core loop: breaking PBIAS

def test_split_core_moves_pbias_drains():
    opened, moved = core_loop.split_core(OPEN_LOOP_CORE)
    lines = opened.splitlines()
    assert moved == 3
    assert lines[0] == ".subckt ptat_core_open VDD VSS PBIAS PCAS RTOP RSENSE RBOT LOOP"
    assert lines[-1] == ".ends ptat_core_open"

    # drains move, gates stay
    assert "XMAN LOOP E1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=10 ad=69.6 as=69.6 pd=480.58 ps=480.58" in lines
    assert "xmloc LOOP DA MLO_2 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58" in lines
    assert "XMS1 LOOP SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in lines
    assert "XMP1 D1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58" in lines
    assert "+ ad=1.74 as=1.74 pd=12.58 ps=12.58" in lines
    assert not any(line.split()[1].upper() == "PBIAS" for line in lines[1:-1] if line.startswith(("X", "x")))

    # neighbouring subcircuits are left out
    assert "XSPARE" not in opened
    assert "XMT" not in opened


@pytest.mark.parametrize("text", [
    "",
    OPEN_LOOP_CORE.replace(".subckt ptat_core VDD", ".subckt core VDD").replace(".ends ptat_core\n", ".ends core\n"),
    OPEN_LOOP_CORE.replace("VSS PBIAS PCAS RTOP", "VSS BIAS PCAS RTOP"),
    OPEN_LOOP_CORE.replace("XMAN PBIAS", "XMAN DB").replace("XMS1 PBIAS", "XMS1 DS"),
])
def test_split_core_refuses(text):
    with pytest.raises(RuntimeError):
        core_loop.split_core(text)


# core loop: Tian's method on a synthetic loop
#
# The amplifier drives LOOP with transconductance gm/(1 + jf/f2) and output
# conductance gm/gain, and PBIAS carries the gate capacitance that puts the
# first pole at f1. The return ratio is then gain/((1 + jf/f1)(1 + jf/f2)).

def loop_deck_lines():
    return core_loop.loop_deck("header.spice", "cells.spice", ".subckt ptat_core_open\n.ends", 1.8).splitlines()


@functools.cache
def tian_expression():
    formulas = [line for line in loop_deck_lines() if line.startswith("let loop_gain = ")]
    assert len(formulas) == len(core_loop.CODES)
    # each code reads its own pair of AC plots
    for number, line in enumerate(formulas[1:], start=2):
        assert line == formulas[0].replace("ac1.", f"ac{2 * number - 1}.").replace("ac2.", f"ac{2 * number}.")
    formula = formulas[0].removeprefix("let loop_gain = ")
    return re.sub(r"ac([12])\.([iv])\((\w+)\)", r"ac\1_\2_\3", formula)


def test_probe_orientation():
    # the synthetic loop below injects the voltage between LOOP (+) and PBIAS, and the current into LOOP
    lines = loop_deck_lines()
    assert "xdut vdd 0 pbias pcas rtop rsense rbot loop ptat_core_open" in lines
    assert "xtrim rtop rsense rbot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor" in lines
    assert "vprobe loop pbias dc 0 ac 1" in lines
    assert "iprobe 0 loop dc 0 ac 0" in lines
    assert lines.index("alter vprobe ac = 0") < lines.index("alter iprobe ac = 1")


def probe_response(gain, f1, f2, freq):
    gm = 1e-5
    output = gm / gain
    forward = gm if f2 is None else gm / (1 + 1j * freq / f2)
    load = 1j * freq / f1 * output
    total = forward + output + load

    # voltage injection, then current injection
    values = {}
    for run, (source_v, source_i) in (("ac1", (1, 0)), ("ac2", (0, 1))):
        pbias = (source_i - output * source_v) / total
        values[f"{run}_v_loop"] = pbias + source_v
        values[f"{run}_i_vprobe"] = load * pbias
    return values


def measured_loop(gain, f1, f2, freq):
    return eval(tian_expression(), {"__builtins__": {}}, probe_response(gain, f1, f2, freq))


def analytic_loop(gain, f1, f2, freq):
    second = 1 if f2 is None else 1 + 1j * freq / f2
    return gain / ((1 + 1j * freq / f1) * second)


def analytic_margin(gain, f1, f2):
    if f2 is None:
        unity = f1 * math.sqrt(gain**2 - 1)
        return 180 - math.degrees(math.atan(unity / f1)), unity
    # (1 + x/f1^2)(1 + x/f2^2) = gain^2 with x = f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2)), unity


def loop_figures(gain, f1, f2):
    """What the deck's meas and echo lines print, from the Tian formula on the sweep range."""
    low, high = 10.0, 100e6
    start = measured_loop(gain, f1, f2, low)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(measured_loop(gain, f1, f2, middle)) > 1:
            low = middle
        else:
            high = middle
    return {
        "copy_ua": 0.8,
        "dc_gain_db": 20 * math.log10(abs(start)),
        "dc_phase_deg": math.degrees(cmath.phase(start)),
        "unity_hz": low,
        "unity_phase_deg": math.degrees(cmath.phase(measured_loop(gain, f1, f2, low))),
    }


LOOPS = [(1000, 1e3, None), (1000, 1e3, 2e6), (300, 10e3, 1e6), (3000, 100, 50e3)]


@pytest.mark.parametrize("gain, f1, f2", LOOPS)
@pytest.mark.parametrize("freq", [10, 3.3e3, 1e6, 47e6])
def test_tian_formula_gives_return_ratio(gain, f1, f2, freq):
    measured = measured_loop(gain, f1, f2, freq)
    assert measured == pytest.approx(analytic_loop(gain, f1, f2, freq), rel=1e-9)


@pytest.mark.parametrize("gain, f1, f2", LOOPS)
def test_margin_known_answer(gain, f1, f2):
    phase_margin, unity_khz = core_loop.margin(loop_figures(gain, f1, f2))
    expected_margin, expected_unity = analytic_margin(gain, f1, f2)
    assert phase_margin == pytest.approx(expected_margin, abs=1e-6)
    assert unity_khz == pytest.approx(expected_unity / 1e3, rel=1e-6)


def test_margin_single_pole_and_two_pole():
    single, _ = core_loop.margin(loop_figures(1000, 1e3, None))
    double, _ = core_loop.margin(loop_figures(1000, 1e3, 2e6))
    assert single == pytest.approx(90.057, abs=1e-3)
    assert 20 < double < single - 20


GOOD_LOOP = {"copy_ua": 0.8, "dc_gain_db": 60.0, "dc_phase_deg": -0.6, "unity_hz": 1e6, "unity_phase_deg": -117.0}


def test_margin_refuses_loop_below_unity():
    figures = loop_figures(0.8, 1e3, 1e6)
    with pytest.raises(RuntimeError):
        core_loop.margin(figures)


@pytest.mark.parametrize("edit", [
    {"unity_hz": math.nan},
    {"unity_hz": math.inf},
    {"unity_hz": 0.0},
    {"unity_hz": -1.0},
    {"dc_gain_db": 6.0},
    {"dc_phase_deg": 180.0},
    {"dc_phase_deg": -179.0},
    {"copy_ua": 0.05},
    {"copy_ua": 8.0},
])
def test_margin_refuses(edit):
    with pytest.raises(RuntimeError):
        core_loop.margin({**GOOD_LOOP, **edit})


@pytest.mark.parametrize("name", sorted(GOOD_LOOP))
def test_margin_missing_figure_fails(name):
    figures = {key: value for key, value in GOOD_LOOP.items() if key != name}
    with pytest.raises(KeyError):
        core_loop.margin(figures)


# trim ladder deck

def test_ladder_deck_hints_every_string_node():
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    deck, current = trim_ladder.ladder_deck("/corner/header.spice", "/corner/cells.spice", trim, 1.8, 27.0, "nom")
    lines = deck.splitlines()
    # 25.8649 mV x ln 8 over the 67 kohm nominal code
    assert current == pytest.approx(0.802755e-6, rel=1e-5)
    assert f"itest 0 rtop dc {current:.6e}" in lines
    assert any(line.startswith(".option klu") for line in lines)
    assert sum(line == "op" for line in lines) == 128
    assert lines.count('echo "begin code 127"') == 1

    nodeset = " ".join(line for line in lines if line.startswith((".nodeset", "+")))
    hinted = dict(re.findall(r"v\(([^)]+)\)=([-0-9.]+)", nodeset))
    for node in string_voltages(trim, 27):
        name = {"RTOP": "rtop", "RBOT": "rbot"}.get(node, f"xtrim.{node}".lower())
        assert name in hinted, node
    assert "xtrim.xrxh0.t1" in hinted and "xtrim.xrxh1.t2" in hinted
    assert all(0 < float(volts) < 1.8 for volts in hinted.values())
    assert not any(name.startswith("xdut.") for name in hinted)


# resistor bench helpers

@pytest.mark.parametrize("temp_c, tag", [(-40, "m40"), (0, "p0"), (27, "p27"), (125, "p125")])
def test_temperature_tag(temp_c, tag):
    assert resistor.temperature_tag(temp_c) == tag


@pytest.mark.parametrize("bad", ["27", None])
def test_temperature_tag_refuses(bad):
    with pytest.raises(TypeError):
        resistor.temperature_tag(bad)


@pytest.mark.parametrize("code", [1, 64, 127])
def test_switch_nodes(code):
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    assert sorted(resistor.switch_nodes(trim, code)) == ["sense", f"xdut.tap{code}"]


def test_switch_nodes_code0_senses_the_top():
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    assert sorted(resistor.switch_nodes(trim, 0)) == ["sense", "top"]


def test_switch_nodes_top_and_inner_node():
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    trim = dataclasses.replace(trim, switches={**trim.switches, 5: ("RTOP", "Tap5")})
    assert resistor.switch_nodes(trim, 5) == ["top", "xdut.tap5"]


@pytest.mark.parametrize("pair", [("VDD", "tap64"), ("tap64", "TRIM3")])
def test_switch_nodes_refuse_port(pair):
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    trim = dataclasses.replace(trim, switches={**trim.switches, 64: pair})
    with pytest.raises(ValueError):
        resistor.switch_nodes(trim, 64)


def test_switch_nodes_unknown_code_fails():
    trim = parse_trim_resistor(SYNTHETIC_TRIM)
    with pytest.raises(KeyError):
        resistor.switch_nodes(trim, 128)


def test_read_figures_repeat_and_case():
    log = "Restored_P27_64 = 6.7e4\nrestored_p27_64 = 6.7e+04\n"
    assert resistor.read_figures(log, ["restored_p27_64"]) == {"restored_p27_64": pytest.approx(67000)}


# whole-circuit deck

def test_whole_circuit_deck(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ptat_core VDD VSS PBIAS PCAS RTOP RSENSE RBOT\n.ends\n")
    deck = whole_circuit("/corner/header.spice", str(cells))
    lines = deck.splitlines()
    harness = spice.inline_includes((ROOT / "benches" / "harness.spice").read_text())
    assert lines[0] == "Leytherm whole circuit"
    assert ".include /corner/header.spice" in lines
    assert f".include {cells}" in lines

    # schematic core only when the netlist has no drawn one
    assert re.search(r"^\.subckt leytherm_core\b", deck, re.MULTILINE | re.IGNORECASE)
    cells.write_text(".subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB\n.ends\n")
    drawn = whole_circuit("/corner/header.spice", str(cells))
    assert not re.search(r"^\.subckt leytherm_core\b", drawn, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^\.subckt schmitt\b", drawn, re.MULTILINE | re.IGNORECASE)
    assert ".param code=64 vstart=1 tramp=1n" in lines
    assert ".ic v(xleytherm.vc)=0.6" in lines
    assert lines[-1] == ".end"

    # cells and harness inlined, code set ahead of the harness
    assert not any(line.startswith((".include cells/", ".include benches/")) for line in lines)
    assert re.search(r"^\.subckt leytherm\b", deck, re.MULTILINE | re.IGNORECASE)
    assert harness.strip() in deck
    assert "xleytherm vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 out leytherm" in lines
    assert lines.index(".param code=64 vstart=1 tramp=1n") < lines.index(harness.splitlines()[0])
    assert re.search(r"^\.subckt leytherm_core\b", deck, re.MULTILINE | re.IGNORECASE)


def test_whole_circuit_takes_the_extracted_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* leytherm_core, extracted by Magic\n.subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB\n"
                     ".ends leytherm_core\n")
    deck = whole_circuit("/corner/header.spice", cells)
    assert not re.search(r"^\.subckt leytherm_core\b", deck, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^\.subckt schmitt\b", deck, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.subckt leytherm\b", deck, re.MULTILINE | re.IGNORECASE)


# trim error count

@pytest.mark.parametrize("rate_hz, expected", [(500e3, 10000), (250e3, 5000), (500_040, 10001), (499_960, 9999)])
def test_count_known_answer(rate_hz, expected):
    assert trim_error.count(rate_hz) == expected


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "500e3"])
def test_count_refuses(bad):
    with pytest.raises((ValueError, OverflowError, TypeError)):
        trim_error.count(bad)


# trim error: parts a residue away from the trimmed one

def residue_design(lag_s):
    from designs import flat_design
    return flat_design(parse_trim_resistor(SYNTHETIC_TRIM), lag_s=lag_s)


def test_residue_rate_without_lag_scales_the_rate():
    design = residue_design(0.0)
    # trimmed exactly on target: +0.45 step multiplies every rate by 1.0053^0.45
    assert trim_error.residue_rate(600e3, 500e3, 500e3, 0.45, design, 125) == pytest.approx(600e3 * 1.0053 ** 0.45)
    assert trim_error.residue_rate(600e3, 500e3, 500e3, -0.45, design, 125) == pytest.approx(600e3 * 1.0053 ** -0.45)
    # trimmed 0.2 step high, asked for 0.45 high: 0.25 step more
    trimmed = 500e3 * 1.0053 ** 0.2
    assert trim_error.residue_rate(600e3, trimmed, 500e3, 0.45, design, 125) == pytest.approx(600e3 * 1.0053 ** 0.25)


def test_residue_rate_keeps_the_lag():
    # 100 ns of lag a period: the charge time scales and the lag stays
    design = residue_design(50e-9)
    scale = (1 / (500e3 * 1.0053 ** 0.45) - 100e-9) / (1 / 500e3 - 100e-9)
    expected = 1 / ((1 / 600e3 - 100e-9) * scale + 100e-9)
    assert trim_error.residue_rate(600e3, 500e3, 500e3, 0.45, design, 125) == pytest.approx(expected, rel=1e-12)
    assert expected != pytest.approx(600e3 * 1.0053 ** 0.45, rel=1e-5)


@pytest.mark.parametrize("bad", [None, math.nan, -1.0, 0.0, "5e5"])
def test_residue_rate_refuses(bad):
    with pytest.raises(ValueError):
        trim_error.residue_rate(bad, 500e3, 500e3, 0.45, residue_design(0.0), 125)


def test_residue_steps():
    assert trim_error.residue_steps(500e3 * 1.0053 ** 0.3, 500e3) == pytest.approx(0.3)
    assert trim_error.residue_steps(500e3, 500e3 * 1.0053 ** 0.3) == pytest.approx(-0.3)


# trim shared between the temperature runs of one corner

def test_trim_key_ignores_read_temperature(tmp_path):
    cold = tmp_path / "cold.spice"
    hot = tmp_path / "hot.spice"
    other = tmp_path / "other.spice"
    cold.write_text("* tt temp=-40\n.include models_tt.spice\n.temp -40\n")
    hot.write_text("* tt temp=125\n.include models_tt.spice\n.temp 125\n")
    other.write_text("* ss temp=125\n.include models_ss.spice\n.temp 125\n")
    assert trim_error.trim_key(cold, "X1 a b", "nom") == trim_error.trim_key(hot, "X1 a b", "nom")
    assert trim_error.trim_key(cold, "X1 a b", "nom") != trim_error.trim_key(other, "X1 a b", "nom")
    assert trim_error.trim_key(cold, "X1 a b", "nom") != trim_error.trim_key(cold, "X1 a c", "nom")
    assert trim_error.trim_key(cold, "X1 a b", "nom") != trim_error.trim_key(cold, "X1 a b", "high")


def test_shared_trim_runs_once(tmp_path):
    calls = []

    def trim():
        calls.append(1)
        return {"code": 61, "built": 5.1e5, "trimmed": 4.99e5}

    first = trim_error.shared_trim(tmp_path / "trims", "key", trim)
    second = trim_error.shared_trim(tmp_path / "trims", "key", trim)
    assert first == second == {"code": 61, "built": 5.1e5, "trimmed": 4.99e5}
    assert len(calls) == 1
    trim_error.shared_trim(tmp_path / "trims", "another", trim)
    assert len(calls) == 2


# supply: rate change over VDD and the window's drift

def test_supply_change_known_answer():
    # 1% between the ends over the nominal rate, the nominal in the middle
    assert supply.change_pct({1.62: 495e3, 1.80: 500e3, 1.98: 500e3}) == pytest.approx(1.0)
    assert supply.change_pct({1.62: 500e3, 1.80: 500e3, 1.98: 500e3}) == 0.0


def test_supply_change_takes_both_ends_in_either_order():
    rising = supply.change_pct({1.62: 498e3, 1.80: 500e3, 1.98: 503e3})
    falling = supply.change_pct({1.62: 503e3, 1.80: 500e3, 1.98: 498e3})
    assert rising == falling == pytest.approx(1.0)
    # a worst that sits at the nominal supply counts too
    assert supply.change_pct({1.62: 500e3, 1.80: 505e3, 1.98: 500e3}) == pytest.approx(100 * 5 / 505)


@pytest.mark.parametrize("rates", [
    {1.62: 498e3, 1.98: 503e3},
    {1.62: 498e3, 1.80: 500e3, 1.98: None},
    {1.62: 498e3, 1.80: "500e3", 1.98: 503e3},
    {1.62: 498e3, 1.80: float("nan"), 1.98: 503e3},
    {1.62: -498e3, 1.80: 500e3, 1.98: 503e3},
    {1.62: 498e3, 1.80: 0.0, 1.98: 503e3},
])
def test_supply_change_refuses(rates):
    with pytest.raises(ValueError):
        supply.change_pct(rates)


def test_drift_known_answer():
    period = 2e-6
    steady = [1e-6 + index * period for index in range(9)]
    assert supply.drift_pct(steady) == pytest.approx(0.0, abs=1e-9)
    # second half of the window 1% longer a period than the first
    slowing = steady[:5] + [steady[4] + index * period * 1.01 for index in range(1, 5)]
    assert supply.drift_pct(slowing) == pytest.approx(1.0)
    speeding = steady[:5] + [steady[4] + index * period * 0.99 for index in range(1, 5)]
    assert supply.drift_pct(speeding) == pytest.approx(-1.0)


@pytest.mark.parametrize("edges", [
    [],
    [1e-6, 3e-6],
    [1e-6, 3e-6, 2e-6],
    [1e-6, 3e-6, 3e-6],
    [1e-6, None, 5e-6],
    [1e-6, "3e-6", 5e-6],
])
def test_drift_refuses(edges):
    with pytest.raises(ValueError):
        supply.drift_pct(edges)


# untrimmed reading

def test_untrimmed_nominal_reads_trim_temperature():
    assert untrimmed.untrimmed_reading(untrimmed.SCHEMATIC_RATE_HZ) == pytest.approx(27.0, abs=0.05)


@pytest.mark.parametrize("ratio, expected", [(1.01, 31.2), (0.99, 22.8)])
def test_untrimmed_reading_known_answer(ratio, expected):
    # the conversion's slope at 27 C is 0.240 %/K, so 1% of rate is about 4.2 C
    reading = untrimmed.untrimmed_reading(untrimmed.SCHEMATIC_RATE_HZ * ratio)
    assert reading == pytest.approx(expected, abs=0.3)


def test_untrimmed_reading_scales_by_the_schematic_rate():
    rate = untrimmed.SCHEMATIC_RATE_HZ
    assert untrimmed.untrimmed_reading(rate, schematic_rate_hz=rate / 1.01) == pytest.approx(31.2, abs=0.3)
    assert untrimmed.untrimmed_reading(rate, schematic_rate_hz=rate * 1.01) == pytest.approx(22.8, abs=0.3)


@pytest.mark.parametrize("bad", [None, "562e3", float("nan"), float("inf"), -562e3, 0.0])
def test_untrimmed_reading_refuses(bad):
    with pytest.raises(ValueError):
        untrimmed.untrimmed_reading(bad)


def test_untrimmed_deck_runs_the_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ptat_core VDD VSS PBIAS PCAS RTOP RSENSE RBOT\n.ends\n")
    deck = untrimmed.schematic_deck("/corner/header.spice", cells)
    lines = deck.splitlines()
    assert re.search(r"^\.subckt leytherm_core\b", deck, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.subckt schmitt\b", deck, re.MULTILINE | re.IGNORECASE)
    assert ".ic v(xleytherm.xcore.xschmitt.xlatch.q)=0" in lines
    assert ".tran 1n 19u" in lines
    assert "meas tran t_first when v(out)=$&vhalf rise=2" in lines
    assert "meas tran t_last when v(out)=$&vhalf rise=10" in lines
    assert "let rate_hz = 8/(t_last - t_first)" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_untrimmed_deck_refuses_the_drawn_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB\n.ends\n")
    with pytest.raises(RuntimeError):
        untrimmed.schematic_deck("/corner/header.spice", cells)
