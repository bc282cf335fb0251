"""Noise figure from ngspice .noise, and each device's share of it.

The noise bench makes its 50 ohm source resistor and its 50 ohm load noiseless (ngspice's
resistor parameter noisy=0). ngspice's inoise_spectrum is then the two-port's own output noise
density referred back to the source voltage, and the source resistor's own noise at the standard
temperature T0 = 290 K is added here:

    F = (4 k T0 Rs + inoise^2) / (4 k T0 Rs) = 1 + inoise^2 / (4 k T0 Rs)

so F does not depend on the .temp of the run (the devices' noise does). A thermal load would add
(T/T0)/G to F (review R6); a noiseless one adds nothing.

With a summary requested (.noise ... pts_per_summary), ngspice's spectrum plot holds each
device's output noise density onoise_<device> beside its generators onoise_<device>_<gen>.
Referred to the input like the total, device i adds dF_i = onoise_i^2 / (|H|^2 4 k T0 Rs) with
|H| = onoise / inoise, and the dF_i add up to F - 1.
"""
import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                  # K, the noise figure's standard source temperature


def noise_factor(inoise, rs=50.0):
    """F from the input-referred noise density (V/sqrt(Hz)) of the two-port alone."""
    return 1 + np.asarray(inoise, dtype=float) ** 2 / (4 * K_BOLTZMANN * T0 * rs)


def nf_db(inoise, rs=50.0):
    """Noise figure in dB."""
    return 10 * np.log10(noise_factor(inoise, rs))


def device_totals(plot):
    """{device: output noise density} from a spectrum plot written with a summary.

    A device's total is the onoise_ vector whose name begins every one of its generators'
    names (onoise_r.x1.r1 beside onoise_r.x1.r1_thermal). Raises ValueError when the plot has
    no per-device vectors.
    """
    names = [n for n in plot.names
             if n.lower().startswith("onoise_") and n.lower() != "onoise_spectrum"]
    uniq = sorted(set(names))
    totals = {}
    for n in uniq:
        if any(m.startswith(n + "_") for m in uniq if m != n):
            # a generator's name may itself begin another's: keep the shortest prefix
            if not any(n.startswith(t + "_") for t in totals):
                totals[n] = plot[n]
    if not totals:
        raise ValueError(f"plot {plot.plotname!r} has no per-device noise vectors; "
                         "run .noise with a pts_per_summary")
    return {n[len("onoise_"):]: np.real(v) for n, v in totals.items()}


def contributions(plot, rs=50.0, index=0, check=1e-3):
    """Devices' shares at one point of a spectrum plot, largest first.

    Returns (F, [(device, onoise V/sqrt(Hz), dF, share of F - 1), ...]). The device totals must
    add up (in power) to onoise_spectrum within `check`, or ValueError is raised: a device
    missed or counted twice would make the list wrong.
    """
    onoise = float(np.real(plot["onoise_spectrum"])[index])
    inoise = float(np.real(plot["inoise_spectrum"])[index])
    if not (np.isfinite(onoise) and np.isfinite(inoise) and onoise > 0 and inoise > 0):
        raise ValueError(f"noise densities are not positive and finite: onoise {onoise}, "
                         f"inoise {inoise}")
    f = float(noise_factor(inoise, rs))
    gain2 = (onoise / inoise) ** 2
    rows = []
    total2 = 0.0
    for dev, v in device_totals(plot).items():
        o = float(v[index])
        if not np.isfinite(o):
            raise ValueError(f"device {dev}: noise {o}")
        total2 += o * o
        df = o * o / (gain2 * 4 * K_BOLTZMANN * T0 * rs)
        rows.append((dev, o, df, df / (f - 1)))
    if abs(total2 / onoise ** 2 - 1) > check:
        raise ValueError(f"devices' noise adds up to {np.sqrt(total2):.4g} V/rtHz, the total is "
                         f"{onoise:.4g}: a device is missing or counted twice")
    rows.sort(key=lambda r: r[2], reverse=True)
    return f, rows
