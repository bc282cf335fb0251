"""Known answers for the compression bench's post (pohreu/post_compression.py)."""
import numpy as np
import pytest
from scipy.optimize import brentq

from pohreu import post_compression as pc


@pytest.mark.parametrize("f0,periods", [(2.45e9, 49), (5.8e9, 116)])
def test_fundamental_of_a_known_tone(f0, periods):
    # both bands' f0 (benches/band_2g45.spice, band_5g8.spice): the window holds whole periods
    t = np.linspace(0, 200e-9, 200001)
    v = 0.3 * np.cos(2 * np.pi * f0 * t + 0.4) + 0.05 * np.cos(2 * np.pi * 3 * f0 * t) + 0.1
    assert pc.periods(f0, 150e-9, 150e-9 + pc.TWIN) == periods
    a = pc.fundamental(t, v, 150e-9, 150e-9 + pc.TWIN, f0)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(a) == pytest.approx(0.4, abs=2e-3)


def test_window_of_no_whole_number_of_periods_fails():
    # 20 ns of 2.4 GHz is 48 periods; of 2.42 GHz, 48.4: its DFT would leak, so no figure
    t = np.linspace(0, 200e-9, 200001)
    assert pc.periods(2.4e9, 0, pc.TWIN) == 48
    with pytest.raises(ValueError, match="not a whole number"):
        pc.fundamental(t, np.zeros_like(t), 150e-9, 150e-9 + pc.TWIN, 2.42e9)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        pc.fundamental(t, np.zeros_like(t), 90e-9, 110e-9, 2.45e9)


def test_cubic_compression_gives_its_1db_point():
    # y = a1 x - a3 x^3 for a tone of amplitude A: fundamental a1 A - 0.75 a3 A^3, which is 1 dB
    # below a1 A at A^2 = 0.145 a1 / a3 (the textbook 1 dB point, here A = 10 mV: -30 dBm
    # available). The bench's reference is its first step, itself 0.08 dB compressed here, so the
    # expected crossing is solved against that step's gain.
    a1, a3 = 3.0, 0.145 * 3.0 / 1e-4
    def amp(p_dbm):                      # voltage at a matched input, from the available power
        return np.sqrt(8 * pc.RSOURCE * 10 ** ((p_dbm - 30) / 10)) / 2
    def gain(p_dbm):
        out = a1 * amp(p_dbm) - 0.75 * a3 * amp(p_dbm) ** 3
        return pc.dbm(out ** 2 / (2 * pc.RLOAD)) - p_dbm
    pin = pc.PMIN + pc.PSTEP * np.arange(pc.NSTEP)
    ip1 = pc.crossing(pin, gain(pin), 1.0)
    expected = brentq(lambda p: gain(p) - (gain(pc.PMIN) - 1.0), -35.0, -25.0)
    assert expected == pytest.approx(-29.9, abs=0.15)    # near the textbook -30 dBm
    assert ip1 == pytest.approx(expected, abs=0.05)      # 1 dB steps, linear interpolation


def test_a_sweep_that_never_compresses_gives_no_figure():
    pin = pc.PMIN + pc.PSTEP * np.arange(pc.NSTEP)
    assert pc.crossing(pin, np.full(pin.size, 10.0), 1.0) is None
    # an expanding gain (a fitted cubic of the wrong sign) never crosses either
    assert pc.crossing(pin, 10.0 + 0.01 * np.arange(pin.size), 1.0) is None
