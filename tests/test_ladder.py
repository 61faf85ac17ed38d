from pathlib import Path

import numpy as np
import pytest

from leytherm.ladder import (
    TRIM_RESISTOR_NETLIST,
    frequency_steps,
    ladder_resistances,
    load_trim_resistor,
    segment_resistances,
    trim_range,
)
from leytherm.resistors import parse_trim_resistor

SYNTHETIC = Path(__file__).parent / "cases" / "synthetic_trim_resistor.spice"

# The specification's trim rows: step at most 0.6% of frequency, range at least 25% each way
STEP_LIMIT = 0.006
RANGE_LIMIT = 0.25


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_real_ladder(corner, temp_c):
    # Fails rather than skips while cells/trim_resistor.spice is missing
    trim = load_trim_resistor(TRIM_RESISTOR_NETLIST)
    resistances = ladder_resistances(trim, temp_c, corner)
    steps = frequency_steps(resistances)
    assert steps.min() > 0, f"rate falls from code {int(steps.argmin())} to the next"
    assert steps.max() < STEP_LIMIT, f"step of {100 * steps.max():.3f}% above code {int(steps.argmax())}"
    up, down = trim_range(resistances)
    assert up >= RANGE_LIMIT
    assert down >= RANGE_LIMIT


def test_synthetic_ladder():
    trim = load_trim_resistor(SYNTHETIC)
    resistances = ladder_resistances(trim, 27)
    assert resistances[64] == pytest.approx(67000, rel=1e-6)
    np.testing.assert_allclose(frequency_steps(resistances), 0.005, atol=1e-6)
    up, down = trim_range(resistances)
    assert up == pytest.approx(1.005**63 - 1, abs=1e-6)
    assert down == pytest.approx(1 - 1.005**-64, abs=1e-6)

    # Segments grow 0.5% a tap towards code 0
    segments = segment_resistances(trim, 27)
    assert len(segments) == 127
    np.testing.assert_allclose(segments[:-1] / segments[1:], 1.005, rtol=1e-5)
    assert segments[126] == pytest.approx(67000 / 1.005**63 * 0.005, rel=1e-5)


def test_steps_follow_the_rate():
    # Rate goes as 1/R: a ladder listed the wrong way round gives falling steps
    law = 50e3 * 1.005 ** (127 - np.arange(128))
    assert np.all(frequency_steps(law) > 0)
    assert np.all(frequency_steps(law[::-1]) < 0)

    # Largest step found whichever end it sits at
    for position in (3, 120):
        uneven = law.copy()
        uneven[position + 1:] /= 1.004
        steps = frequency_steps(uneven)
        assert steps.argmax() == position
        assert steps.max() == pytest.approx(1.005 * 1.004 - 1, rel=1e-9)


def test_range_known_answer():
    # R(64) = 1.3 R(127) and R(0) = 1.4 R(64): up 30%, down 1 - 1/1.4
    resistances = np.r_[np.linspace(1.4 * 1.3, 1.3, 65), np.linspace(1.3, 1.0, 64)[1:]]
    assert resistances[64] == 1.3
    up, down = trim_range(resistances)
    assert up == pytest.approx(0.3, rel=1e-9)
    assert down == pytest.approx(1 - 1 / 1.4, rel=1e-9)


@pytest.mark.parametrize("bad", [np.ones(127), np.r_[np.ones(127), np.nan], np.r_[np.ones(127), -1.0]])
def test_steps_refuse(bad):
    with pytest.raises(ValueError):
        frequency_steps(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_trim_resistor(tmp_path / "trim_resistor.spice")


def test_segments_refuse_gaps():
    trim = load_trim_resistor(SYNTHETIC)
    renamed = SYNTHETIC.read_text().replace("XRSEG40 ", "XRSEG400 ")
    with pytest.raises(ValueError):
        segment_resistances(parse_trim_resistor(renamed))
    assert len(segment_resistances(trim)) == 127
