# ----------------------------------------------------------------------------
# filter.py  R1, C1 and C2 of the loop filter from its impedance
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

from .waveform import MeasureError


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of columns frequency, zre, zim."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such impedance file")
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["frequency"] or "zre" not in header or "zim" not in header:
            raise MeasureError(f"{path}: header is not frequency, zre, zim")
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise MeasureError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[0] < 4 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: needs at least four rows of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    impedance = data[:, header.index("zre")] + 1j * data[:, header.index("zim")]
    return frequency, impedance


def _fit_at(tau, omega, scaled, weight):
    # Y / (j w) = C2 + C1 / (1 + j w tau) is linear in C1 and C2 for one tau
    basis = np.column_stack([np.ones_like(omega), 1.0 / (1.0 + 1j * omega * tau)])
    rows = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    target = np.concatenate([(scaled * weight).real, (scaled * weight).imag])
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    residual = rows @ solution - target
    return solution, float(residual @ residual)


def fit_filter(frequency, impedance):
    """R1, C1 and C2 of R1 in series with C1, with C2 across, by least squares on the
    admittance, each point weighted to its own size."""
    # SciPy is imported here alone, because its import takes about 1.5 s on
    # every measurement call of the Tcl benches.
    from scipy.optimize import minimize_scalar

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if np.any(frequency <= 0) or np.any(impedance == 0):
        raise MeasureError("frequencies must be positive and impedances non-zero")
    omega = 2 * math.pi * frequency
    scaled = 1.0 / (impedance * 1j * omega)
    weight = 1.0 / np.abs(scaled)
    low, high = math.log(0.01 / omega.max()), math.log(100.0 / omega.min())
    best = minimize_scalar(lambda log_tau: _fit_at(math.exp(log_tau), omega, scaled, weight)[1],
                           bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    tau = math.exp(best.x)
    (c2, c1), _ = _fit_at(tau, omega, scaled, weight)
    if c1 <= 0 or c2 <= 0:
        raise MeasureError(f"the fit gives C1 {c1:.3e} F and C2 {c2:.3e} F, not both positive")
    return tau / c1, c1, c2


def shunt_capacitance(frequency, impedance, at):
    """Capacitance Im(Y) / w of a load at one frequency, straight between points on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1.0 / np.asarray(impedance, dtype=complex)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3e} Hz lies outside the sweep, {frequency[0]:.3e} to {frequency[-1]:.3e} Hz")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return float(np.interp(math.log(at), np.log(frequency), capacitance))
