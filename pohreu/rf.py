"""Two-port S-parameters from AC solutions, and Rollett's stability figures.

The bench drives port k with a 1 V AC source behind Z0 = 50 ohm while the other port ends in
Z0. With both ports at the same Z0, the incident wave at the driven port is a_k = 1/2 (in volts,
normalised to sqrt(Z0)), the other port's a_j = 0, and a port's voltage is V = a + b, so

    S_kk = b_k / a_k = (V_k - 1/2) / (1/2) = 2 V_k - 1
    S_jk = b_j / a_k = V_j / (1/2)         = 2 V_j

Rollett:  delta = S11 S22 - S12 S21,
          K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|),
and a two-port is unconditionally stable when K > 1 and |delta| < 1.
"""
import numpy as np

Z0 = 50.0


def s_from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2):
    """S matrices, shape (n, 2, 2), from the port voltages of the two drive cases.

    v1_drive1, v2_drive1: voltages at ports 1 and 2 with port 1 driven (1 V AC behind Z0);
    v1_drive2, v2_drive2: the same with port 2 driven.
    """
    arrs = [np.atleast_1d(np.asarray(v, dtype=complex))
            for v in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]
    n = len(arrs[0])
    if any(len(a) != n for a in arrs):
        raise ValueError("port voltage vectors differ in length")
    s = np.empty((n, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * arrs[0] - 1
    s[:, 1, 0] = 2 * arrs[1]
    s[:, 0, 1] = 2 * arrs[2]
    s[:, 1, 1] = 2 * arrs[3] - 1
    return s


def db(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))


def delta(s):
    """Determinant of S, per frequency (complex)."""
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett's stability factor K per frequency; +inf where S12 S21 = 0 (unilateral)."""
    s = np.asarray(s)
    d = np.abs(delta(s))
    num = 1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + d ** 2
    den = 2 * np.abs(s[..., 0, 1] * s[..., 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(den > 0, num / np.where(den > 0, den, 1.0), np.inf)
    return k


def network(freq_hz, s, name="pohreu"):
    """A scikit-rf Network (Z0 on both ports) for plots and Touchstone files."""
    import skrf
    f = skrf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="Hz")
    return skrf.Network(frequency=f, s=np.asarray(s), z0=Z0, name=name)
