"""RF measurements"""

import math
import pathlib

import numpy as np
import skrf

PORTS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Two-port network from an ngspice wrdata file of s_1_1 s_2_1 s_1_2 s_2_2."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency" or tuple(dict.fromkeys(lines[0][1:])) != PORTS:
        raise MeasurementError(f"{path}: header is not frequency {' '.join(PORTS)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != 9 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: expected rows of 9 finite numbers")
    if not np.all(np.diff(rows[:, 0]) > 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    matrix = np.empty((rows.shape[0], 2, 2), complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = values.T
    return skrf.Network(frequency=skrf.Frequency.from_f(rows[:, 0], unit="Hz"), s=matrix, z0=50, name=path.stem)


def rollett(network):
    """Rollett K and abs(Delta) at each frequency of a two-port."""
    s = network.s
    if s.shape[1:] != (2, 2):
        raise MeasurementError(f"{network.name}: not a two-port")
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    product = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(product == 0):
        raise MeasurementError(f"{network.name}: S12 S21 is zero, K is undefined")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def worst_stability(networks):
    """Least K and largest abs(Delta) over networks, with where each was found."""
    if not networks:
        raise MeasurementError("no networks")
    k_min = delta_max = None
    for name, network in networks.items():
        k, delta = rollett(network)
        index = int(np.argmin(k))
        if k_min is None or k[index] < k_min[0]:
            k_min = (float(k[index]), name, float(network.f[index]))
        index = int(np.argmax(delta))
        if delta_max is None or delta[index] > delta_max[0]:
            delta_max = (float(delta[index]), name, float(network.f[index]))
    if not (math.isfinite(k_min[0]) and math.isfinite(delta_max[0])):
        raise MeasurementError("K or Delta is not finite")
    return k_min, delta_max
