"""The equations of Pohreu's Verilog-A model (model/pohreu.va) in closed form, and their fit to
the transistors' S-parameters, noise figure and 1 dB compression point.

Small signal, at angular frequency w (the noise source is 0 V in AC, so ni is rfin):

    Zs = rin + j w lin + 1 / (j w cin)        the series input network from rfin to vss
    H  = v / V(rfin) = 1 / (j w cin Zs)        the gate voltage, across cin
    Y11 = 1 / Zs + j w cf                      Y12 = -j w cf
    Y21 = -j w cf - gm H                       Y22 = gout + j w (cout + cf)

(the output current gm v flows into rfout, hence -gm H in Y21). Large signal, a tone of gate
amplitude A gives a fundamental output current gm A - (3/4) a3 A^3, so the gain falls by the
factor c(A) = 1 - (3/4) (a3 / gm) A^2; without a reference step it is 1 dB down at
A^2 = 0.145 gm / a3 (review R9). The benches' sweeps take their first step as the small-signal
reference, so a 1 dB point here means c(A1) = 10^(-1/20) c(Aref), Aref the gate amplitude of the
first step; as Aref goes to 0 this is the 0.145 of R9. A source of EMF amplitude Vs behind 50 ohm
has the available power P_av = Vs^2 / (8 * 50), and A = |v / Vs| Vs.

Noise: one white voltage 4 k T0 rn in series with the input port, so F = 1 + rn / 50.

Every function here takes its frequency, f0 (the band centre) included, from its caller: the
model bench fits and judges the model at the run's f0 (pohreu.band: 2.45 GHz for pohreu, 5.8 GHz
for pohreu5).
"""
import dataclasses

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
K_1DB = 10 ** (-1 / 20)   # 1 dB less gain, as a voltage ratio
ROUNDS = 100              # most rounds of the fit before it is said not to settle
SETTLED = 1e-9            # a round that moves no parameter by more than this (relative) ends it


@dataclasses.dataclass
class Params:
    """The model's parameters, in SI units, named as in model/pohreu.va."""
    gm: float            # S
    rin: float           # ohm
    lin: float           # H
    cin: float           # F
    gout: float          # S
    cout: float          # F
    cf: float            # F
    a3: float = 0.0      # A/V^3
    rn: float = 0.0      # ohm
    idd: float = 0.0     # A

    def model_line(self, name="lna"):
        """A .model line for ngspice (the OSDI module is named pohreu)."""
        values = " ".join(f"{k}={v:.10g}" for k, v in dataclasses.asdict(self).items())
        return f".model {name} pohreu {values}"

    def check(self):
        """Raise ValueError for a value that model/pohreu.va's ranges refuse."""
        for name, value in dataclasses.asdict(self).items():
            positive = name in ("gm", "rin", "lin", "cin")
            if not np.isfinite(value) or value < 0 or (positive and value == 0):
                raise ValueError(f"fitted {name} = {value!r} is outside the model's range "
                                 f"({'above 0' if positive else '0 or more'})")
        return self


def series_impedance(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return p.rin + 1j * w * p.lin + 1 / (1j * w * p.cin)


def y_matrix(p, f):
    """Y of the model's two-port (rfin, rfout; vss the reference), shape (n, 2, 2)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    zs = series_impedance(p, f)
    h = 1 / (1j * w * p.cin * zs)
    y = np.empty((f.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / zs + 1j * w * p.cf
    y[:, 0, 1] = -1j * w * p.cf
    y[:, 1, 0] = -1j * w * p.cf - p.gm * h
    y[:, 1, 1] = p.gout + 1j * w * (p.cout + p.cf)
    return y


def s_from_y(y, z0=Z0):
    eye = np.eye(2)
    return np.array([(eye - z0 * m) @ np.linalg.inv(eye + z0 * m) for m in np.asarray(y)])


def y_from_s(s, z0=Z0):
    eye = np.eye(2)
    return np.array([(eye - m) @ np.linalg.inv(eye + m) / z0 for m in np.asarray(s)])


def s_matrix(p, f):
    return s_from_y(y_matrix(p, f))


def gate_gain(p, f):
    """v / Vs at f (Hz): the gate voltage per source EMF, the source behind 50 ohm at rfin and
    50 ohm at rfout (the two-port's nodal equations with both terminations)."""
    y = y_matrix(p, f)[0]
    a = y + np.eye(2) / Z0
    v1, _ = np.linalg.solve(a, np.array([1 / Z0, 0.0]))
    w = 2 * np.pi * f
    return complex(v1 / (1j * w * p.cin * series_impedance(p, f)))


def dbm_of_emf(vs):
    """Available power in dBm of a source of EMF amplitude vs behind 50 ohm."""
    return 10 * np.log10(np.asarray(vs) ** 2 / (8 * Z0) / 1e-3)


def emf_of_dbm(p_dbm):
    """EMF amplitude of a source behind 50 ohm with this available power."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10))


def a3_for_ip1db(gm, gate, ip1db_dbm, ref_dbm):
    """a3 that puts the 1 dB point, against a first step at ref_dbm, at ip1db_dbm (review R9).

    From 1 - x A1^2 = K (1 - x Aref^2), x = (3/4) a3 / gm, A = |gate| * EMF:
        a3 = (4/3) gm (1 - K) / (A1^2 - K Aref^2)."""
    a1 = abs(gate) * emf_of_dbm(ip1db_dbm)
    aref = abs(gate) * emf_of_dbm(ref_dbm)
    if not a1 > aref:
        raise ValueError(f"1 dB point {ip1db_dbm} dBm is not above the reference {ref_dbm} dBm")
    return float(4 / 3 * gm * (1 - K_1DB) / (a1 ** 2 - K_1DB * aref ** 2))


def ip1db_dbm(gm, a3, gate, ref_dbm):
    """The 1 dB point of the cubic against a first step at ref_dbm; None when a3 = 0.

    From the same equation: A1^2 = (1 - K + K x Aref^2) / x."""
    if a3 <= 0:
        return None
    x = 0.75 * a3 / gm
    aref = abs(gate) * emf_of_dbm(ref_dbm)
    a1 = np.sqrt((1 - K_1DB + K_1DB * x * aref ** 2) / x)
    return float(dbm_of_emf(a1 / abs(gate)))


def iip3_dbm(gm, a3, gate):
    """Input third-order intercept: the two-tone IM3 products of gm v - a3 v^3 reach the
    fundamental's extrapolation at a gate amplitude A^2 = (4/3) gm / a3, referred to the
    source's available power."""
    if a3 <= 0:
        return None
    return float(dbm_of_emf(np.sqrt(4 / 3 * gm / a3) / abs(gate)))


def rn_for_nf(nf_db, rs=Z0):
    """Noise resistance in series with the input giving this noise figure: F = 1 + rn / rs."""
    return float(rs * (10 ** (nf_db / 10) - 1))


def db(x):
    return 20 * np.log10(np.abs(x))


def _fit_series(f, z, f0):
    """rin, lin, cin of rin + j w lin + 1/(j w cin) closest to z over f (least squares: rin the
    mean of Re z, lin and 1/cin from Im z; the columns scaled by w0 = 2 pi f0 for
    conditioning)."""
    w = 2 * np.pi * f
    w0 = 2 * np.pi * f0
    a, b = np.linalg.lstsq(np.column_stack([w / w0, -w0 / w]), z.imag, rcond=None)[0]
    return float(np.mean(z.real)), float(a / w0), float(1 / (b * w0))


def _fit_shunt(f, y):
    """g, c of g + j w c closest to y over f (least squares)."""
    w = 2 * np.pi * f
    return float(np.mean(y.real)), float(np.sum(y.imag * w) / np.sum(w * w))


def _fit_scale(residual, start):
    """One positive parameter by least squares on its logarithm."""
    return float(np.exp(least_squares(lambda q: residual(np.exp(q[0])), [np.log(start)]).x[0]))


def fit(f, s, f0):
    """Small-signal parameters (gm, rin, lin, cin, gout, cout, cf) from the transistors' S over f,
    the band around f0 (Hz, the series network's conditioning).

    Each group from its own figure, with the model's other parameters held:
      cf             least squares of |S12| in dB;
      gm             least squares of |S21| in dB;
      rin, lin, cin  from Zin (the input impedance with 50 ohm at rfout): the series network
                     that, with the model's own feedback through cf, gives the transistors' Zin;
      gout, cout     from Zout (50 ohm at rfin) likewise.
    Repeated until a round moves no parameter by more than SETTLED; ValueError if it does not
    settle in ROUNDS or a parameter leaves the model's range.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s)
    w = 2 * np.pi * f
    y = y_from_s(s)
    zin = Z0 * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
    zout = Z0 * (1 + s[:, 1, 1]) / (1 - s[:, 1, 1])
    # start: the short-circuit admittances, with cf from |Y12| and no feedback; Y21 is gm times
    # the gate gain H = 1 / (j w cin Zs), so gm starts at |Y21| / |H| of the start's own series
    # network. (Starting at |Y21| itself, the input loop's Q times too high, the 5.8 GHz
    # variant's first |S12| and |S21| steps ran gm away, to a negative cout: its start |H| is
    # 9.7 against 4.0 at 2.45 GHz, where both starts settle on the same parameters.)
    cf = float(np.sum(np.abs(y[:, 0, 1]) * w) / np.sum(w * w))
    rin, lin, cin = _fit_series(f, 1 / (y[:, 0, 0] - 1j * w * cf), f0)
    gout, cout = _fit_shunt(f, y[:, 1, 1] - 1j * w * cf)
    p = Params(gm=1.0, rin=rin, lin=lin, cin=cin, gout=gout, cout=cout, cf=cf)
    gate = np.abs(1 / (1j * w * cin * series_impedance(p, f)))
    p.gm = float(np.mean(np.abs(y[:, 1, 0]) / gate))
    for _ in range(ROUNDS):
        old = dataclasses.astuple(p)
        p.cf = _fit_scale(lambda c: db(s_matrix(dataclasses.replace(p, cf=c), f)[:, 0, 1])
                          - db(s[:, 0, 1]), p.cf)
        p.gm = _fit_scale(lambda g: db(s_matrix(dataclasses.replace(p, gm=g), f)[:, 1, 0])
                          - db(s[:, 1, 0]), p.gm)
        ym = y_matrix(p, f)
        feedback_in = ym[:, 0, 1] * ym[:, 1, 0] / (ym[:, 1, 1] + 1 / Z0)
        feedback_out = ym[:, 0, 1] * ym[:, 1, 0] / (ym[:, 0, 0] + 1 / Z0)
        p.rin, p.lin, p.cin = _fit_series(f, 1 / (1 / zin + feedback_in - 1j * w * p.cf), f0)
        p.gout, p.cout = _fit_shunt(f, 1 / zout + feedback_out - 1j * w * p.cf)
        p.check()
        moved = max(abs(a / b - 1) for a, b in zip(dataclasses.astuple(p), old) if b)
        if moved < SETTLED:
            return p
    raise ValueError(f"the fit did not settle in {ROUNDS} rounds (last move {moved:.3g})")
