"""RF measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
from rfmeas import MeasurementError, read_wrdata, rollett, worst_stability  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_series_resistor_reads_back():
    network = read_wrdata(CASES / "series_30ohm.txt")
    assert network.f[0] == pytest.approx(1e9)
    assert network.s[0, 0, 0] == pytest.approx(30 / 130)
    assert network.s[0, 1, 0] == pytest.approx(100 / 130)


def test_series_resistor_sits_on_the_stability_boundary():
    # A lone series element has K = 1 exactly and Delta = (R - 2 Z0) / (R + 2 Z0)
    k, delta = rollett(read_wrdata(CASES / "series_30ohm.txt"))
    assert k == pytest.approx([1.0, 1.0], abs=1e-6)
    assert delta == pytest.approx([70 / 130, 70 / 130], abs=1e-6)


def test_matched_attenuator():
    k, delta = rollett(read_wrdata(CASES / "attenuator_6db.txt"))
    assert k == pytest.approx([2.125, 2.125])
    assert delta == pytest.approx([0.25, 0.25])


def test_amplifier_with_k_below_one():
    k, delta = rollett(read_wrdata(CASES / "amplifier_k065.txt"))
    assert k[0] == pytest.approx(0.5225 / 0.8)
    assert delta[0] == pytest.approx(0.15)
    assert k[1] == pytest.approx((1 - 0.25 - 0.01 + 0.07**2) / 0.24)


def test_worst_is_taken_whatever_the_order():
    stable = read_wrdata(CASES / "attenuator_6db.txt")
    unstable = read_wrdata(CASES / "amplifier_k065.txt")
    for networks in ({0: stable, 1: unstable}, {0: unstable, 1: stable}):
        (k_min, k_name, k_freq), (delta_max, delta_name, _) = worst_stability(networks)
        assert k_min == pytest.approx(0.5225 / 0.8)
        assert networks[k_name] is unstable
        assert k_freq == pytest.approx(1e9)
        assert delta_max == pytest.approx(0.25)
        assert networks[delta_name] is stable


@pytest.mark.parametrize("name", ["garbled_nan.txt", "one_port_header.txt", "short_row.txt", "absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_no_networks_fails():
    with pytest.raises(MeasurementError):
        worst_stability({})


def test_reflection_only_network_fails():
    network = read_wrdata(CASES / "attenuator_6db.txt")
    network.s[:, 0, 1] = 0
    with pytest.raises(MeasurementError):
        rollett(network)
    assert np.all(network.s[:, 1, 0] == 0.5)
