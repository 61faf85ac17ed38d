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


AMPLIFIER = """* two-transistor test circuit
.subckt pair D1 D2 INP INN TAIL VSS
XMA D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XMB D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends pair
.subckt other A B
XMA A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_offset_goes_in_series_with_the_gate():
    text = spice.inject_offset(AMPLIFIER, "pair", "XMB", 3e-4)
    lines = text.splitlines()
    assert "XMB D2 inn_offset_xmb TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    # positive side on the device's new gate net, so its gate sits 0.3 mV above INN
    assert "V_OFFSET_XMB inn_offset_xmb INN DC 3.000000e-04" in lines
    # XMA of pair and the device of the same name in another subcircuit are untouched
    assert "XMA D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "XMA A B B B sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_offset_sign_follows():
    assert "DC -3.000000e-04" in spice.inject_offset(AMPLIFIER, "pair", "XMA", -3e-4)


@pytest.mark.parametrize("subckt, device, volts", [("nopair", "XMA", 1e-4), ("pair", "XMC", 1e-4),
                                                   ("pair", "XMA", None), ("pair", "XMA", float("nan"))])
def test_offset_refuses(subckt, device, volts):
    with pytest.raises(ValueError):
        spice.inject_offset(AMPLIFIER, subckt, device, volts)
