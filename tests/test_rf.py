"""Tests of measure/rf.py on small synthetic data."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import rf  # noqa: E402


def test_gain_is_referred_to_the_available_voltage():
    # 1 V open-circuit into a matched 50 ohm load: 0.5 V at the load is 0 dB, not -6 dB
    assert rf.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert rf.gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    # referred to the open-circuit voltage it would read 6 dB lower: make sure it doesn't
    assert rf.gain_db(5.0, 1.0) - 20 * np.log10(5.0 / 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_gain_uses_magnitudes_of_complex_phasors():
    assert rf.gain_db(5.0j, 1.0) == pytest.approx(20.0, abs=1e-12)


def test_s11_from_the_port_voltage():
    v_oc = 1.0
    for zin, expect in [(50.0, 0.0), (100.0, 1 / 3), (25.0, -1 / 3), (50j, 1j)]:
        v_port = v_oc * zin / (zin + 50.0)
        assert rf.zin_from_port(v_port, v_oc) == pytest.approx(zin)
        assert rf.s11_from_port(v_port, v_oc)[0] == pytest.approx(expect, abs=1e-12)
    # 2:1 mismatch is -9.54 dB
    assert rf.s11_db(100.0 / 150.0, 1.0)[0] == pytest.approx(-9.5424, abs=1e-4)


def test_nf_takes_the_source_at_290_k():
    k, rs = rf.K_BOLTZMANN, 50.0
    added = 4 * k * 290.0 * rs  # the circuit adds as much as a 290 K source: F = 2
    inoise_290 = 4 * k * 290.0 * rs + added
    assert rf.nf_db(inoise_290, rs) == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    # the same circuit simulated with its source at 25 C: told so, the figure is the same
    inoise_298 = 4 * k * 298.15 * rs + added
    assert rf.nf_db(inoise_298, rs, t_source=298.15) == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    # taken as if that source were at 290 K, it gives another (wrong) answer
    assert abs(rf.nf_db(inoise_298, rs) - 10 * np.log10(2.0)) > 0.05


def test_nf_of_a_noiseless_circuit_is_zero_db():
    inoise = 4 * rf.K_BOLTZMANN * 290.0 * 50.0
    assert rf.nf_db(inoise) == pytest.approx(0.0, abs=1e-12)


def test_nf_from_output_noise_and_gain():
    k, rs, gain = rf.K_BOLTZMANN, 50.0, 10.0
    onoise = gain**2 * 4 * k * 290.0 * rs * 1.5  # F = 1.5
    assert rf.nf_db_from_output(onoise, gain) == pytest.approx(10 * np.log10(1.5), abs=1e-9)


def test_band_worst_looks_only_inside_the_band():
    f = np.array([1e9, 3.1e9, 4e9, 5e9, 6e9])
    g = np.array([0.0, 21.0, 25.0, 20.5, 3.0])
    assert rf.band_worst(f, g, 3.1e9, 5.0e9, "min") == 20.5
    assert rf.band_worst(f, g, 3.1e9, 5.0e9, "max") == 25.0
    with pytest.raises(ValueError):
        rf.band_worst(f, g, 7e9, 8e9)


def test_group_delay_of_a_pure_delay():
    f = np.linspace(3e9, 5e9, 201)
    tau = 250e-12
    v = np.exp(-2j * np.pi * f * tau)
    assert rf.group_delay(f, v) == pytest.approx(np.full_like(f, tau), rel=1e-9)
