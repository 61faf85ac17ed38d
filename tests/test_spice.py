import pytest

from leytherm import spice


def test_figures_known_answer():
    text = "noise line\nfreq_khz = 5.012e+02\nother = 3\nptat_ratio = 1.0023e+00\n"
    values = spice.parse_figures(text, ["freq_khz", "ptat_ratio"])
    assert values["freq_khz"] == pytest.approx(501.2)
    assert values["ptat_ratio"] == pytest.approx(1.0023)


def test_figures_last_value_wins():
    text = "rate_hz = -1\nrate_hz = 4.9e5\n"
    assert spice.parse_figures(text, ["rate_hz"])["rate_hz"] == pytest.approx(4.9e5)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError):
        spice.parse_figures("freq_khz = 500\n", ["freq_khz", "ptat_ratio"])


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError):
        spice.parse_figures("freq_khz = 5o0\n", ["freq_khz"])


def test_bits_of_code():
    assert spice.bits(64) == [0, 0, 0, 0, 0, 0, 1]
    assert spice.bits(1) == [1, 0, 0, 0, 0, 0, 0]
    assert spice.bits(100) == [0, 0, 1, 0, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 128, 3.0, None, "7"])
def test_bits_refuse_bad_code(code):
    with pytest.raises(ValueError):
        spice.bits(code)
