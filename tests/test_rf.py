"""Tests of measure/rf.py on small synthetic data."""
import os
import subprocess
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


# The post scripts of the lna and noise benches, on tiny synthetic wrdata files.
ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_wrdata(path, scale_name, scale, vectors):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames:
    vectors is [(name, values)], a complex vector as two columns under its name."""
    header, cols = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            cols += [values.real, values.imag]
        else:
            header.append(name)
            cols.append(values.astype(float))
    rows = [" ".join(f"{x: .10e}" for x in row) for row in np.column_stack(cols)]
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return done.returncode, figures


def test_read_wrdata_pairs_complex_columns(tmp_path):
    f = np.array([1e9, 2e9])
    write_wrdata(tmp_path / "a.txt", "frequency", f, [("v(a)", [1 + 2j, 3 - 4j]), ("v(b)", [0.5j, 1.0])])
    scale, v = rf.read_wrdata(tmp_path / "a.txt", ["v(a)", "v(b)"], is_complex=True)
    assert scale == pytest.approx(f)
    assert v["v(a)"] == pytest.approx([1 + 2j, 3 - 4j])
    assert v["v(b)"] == pytest.approx([0.5j, 1.0])
    # the same file read as real vectors, or under other names, is malformed
    with pytest.raises(ValueError):
        rf.read_wrdata(tmp_path / "a.txt", ["v(a)", "v(b)"], is_complex=False)
    with pytest.raises(ValueError):
        rf.read_wrdata(tmp_path / "a.txt", ["v(b)", "v(a)"], is_complex=True)


def lna_sweep(folder):
    """1 to 6 GHz in 10 MHz steps: S11 = 0.2, gain 20 dB from the available voltage with a
    250 ps delay, a dip to 18.06 dB at 5.0 GHz and 0 dB outside the band."""
    f = 1e9 + 10e6 * np.arange(501)
    v_oc = np.ones_like(f) + 0j
    amp = np.where((f >= 3.1e9) & (f <= 5.0e9), 10.0, 1.0)
    amp[np.argmin(np.abs(f - 5.0e9))] = 8.0
    v_sq = 0.5 * amp * np.exp(-2j * np.pi * f * 250e-12)
    v_rfin = np.full_like(v_oc, 0.6)  # 2 V(rfin) - 1 = S11 = 0.2
    v_rfin[0] = 0.95                  # S11 = 0.9 outside the band: not counted
    write_wrdata(folder / "lna_ac.txt", "frequency", f, [("v(vs)", v_oc), ("v(rfin)", v_rfin), ("v(sq_in)", v_sq)])


def test_lna_post_figures_from_the_sweep(tmp_path):
    lna_sweep(tmp_path)
    rc, fig = run_post("lna_post.py", tmp_path)
    assert rc == 0
    assert fig["gain_min_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-4)
    assert fig["gain_max_db"] == pytest.approx(20.0, abs=1e-4)
    assert fig["gain_4g_db"] == pytest.approx(20.0, abs=1e-4)
    assert fig["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert fig["s11_4g_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert fig["gd_4g_ps"] == pytest.approx(250.0, abs=1e-3)
    # the pulse's energy gain lies between the gain outside the band and inside it
    assert 0.0 < fig["pulse_gain_db"] < 20.0


def test_lna_post_pulse_gain_of_a_flat_gain_is_that_gain(tmp_path):
    f = 1e9 + 10e6 * np.arange(701)
    v_oc = np.ones_like(f) + 0j
    write_wrdata(tmp_path / "lna_ac.txt", "frequency", f,
                 [("v(vs)", v_oc), ("v(rfin)", np.full_like(v_oc, 0.6)), ("v(sq_in)", 0.5 * 10.0 * v_oc)])
    rc, fig = run_post("lna_post.py", tmp_path)
    assert rc == 0
    assert fig["pulse_gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_lna_post_fails_on_a_missing_or_malformed_file(tmp_path):
    assert run_post("lna_post.py", tmp_path) == (1, {})
    lna_sweep(tmp_path)
    lines = (tmp_path / "lna_ac.txt").read_text().splitlines()
    (tmp_path / "lna_ac.txt").write_text("\n".join(lines[:200] + [lines[200][:40]] + lines[201:]) + "\n")
    assert run_post("lna_post.py", tmp_path) == (1, {})
    # a sweep that stops short of the band's top edge
    write_wrdata(tmp_path / "lna_ac.txt", "frequency", 3.0e9 + 10e6 * np.arange(150),
                 [("v(vs)", np.ones(150) + 0j), ("v(rfin)", np.full(150, 0.6 + 0j)), ("v(sq_in)", np.full(150, 5.0 + 0j))])
    assert run_post("lna_post.py", tmp_path) == (1, {})


def noise_point(path, factor, t_rs=290.0, rs=50.0):
    """A .noise point at 4 GHz whose circuit adds (factor - 1) times the source's noise."""
    inoise = np.sqrt(factor * 4 * rf.K_BOLTZMANN * 290.0 * rs)
    write_wrdata(path, "frequency", [4e9], [("inoise_spectrum", [inoise]), ("t_rs_k", [t_rs]), ("rs_ohm", [rs])])


def test_noise_post_takes_the_source_at_290_k(tmp_path):
    noise_point(tmp_path / "noise_4g.txt", 2.0)      # the circuit adds as much as the source: F = 2
    noise_point(tmp_path / "noise_4g_rf.txt", 4.0)   # the RF model's run: F = 4
    rc, fig = run_post("noise_post.py", tmp_path)
    assert rc == 0
    assert fig["nf_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-5)
    assert fig["nf_rf_db"] == pytest.approx(10 * np.log10(4.0), abs=1e-5)
    assert fig["t_rs_k"] == pytest.approx(290.0)


def test_noise_post_fails_without_the_rf_model_run(tmp_path):
    noise_point(tmp_path / "noise_4g.txt", 2.0)
    assert run_post("noise_post.py", tmp_path) == (1, {})
    noise_point(tmp_path / "noise_4g_rf.txt", 4.0, t_rs=298.15)
    assert run_post("noise_post.py", tmp_path) == (1, {})


def test_noise_post_fails_when_the_source_is_not_at_290_k_or_the_file_is_bad(tmp_path):
    assert run_post("noise_post.py", tmp_path) == (1, {})
    noise_point(tmp_path / "noise_4g_rf.txt", 2.0)   # the RF model's run is fine; the first is not
    inoise = np.sqrt(2 * 4 * rf.K_BOLTZMANN * 290.0 * 50.0)
    write_wrdata(tmp_path / "noise_4g.txt", "frequency", [4e9],
                 [("inoise_spectrum", [inoise]), ("t_rs_k", [298.15]), ("rs_ohm", [50.0])])
    assert run_post("noise_post.py", tmp_path) == (1, {})
    write_wrdata(tmp_path / "noise_4g.txt", "frequency", [4e9],
                 [("inoise_spectrum", [inoise]), ("rs_ohm", [50.0])])
    assert run_post("noise_post.py", tmp_path) == (1, {})
    (tmp_path / "noise_4g.txt").write_text(" frequency inoise_spectrum t_rs_k rs_ohm\n 4e9 nan 290 50\n")
    assert run_post("noise_post.py", tmp_path) == (1, {})


# --- The stability factor and the two-port behind it (lna bench on its package) ---------

def s_unilateral(s11, s21, s22):
    """S matrices (n, 2, 2) of a unilateral two-port (S12 = 0)."""
    n = len(s11)
    s = np.zeros((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return s


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    # S12 = 0: mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|
    s = s_unilateral(np.full(3, 0.3 + 0.2j), np.full(3, 5.0), np.array([0.5, 0.8j, -0.25]))
    assert rf.stability_mu(s) == pytest.approx([2.0, 1.25, 4.0], rel=1e-12)


def test_mu_of_a_matched_attenuator_and_of_a_negative_resistance():
    # a matched 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5: mu = 1 / 0.25
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]], dtype=complex)
    assert rf.stability_mu(s)[0] == pytest.approx(4.0, rel=1e-12)
    # an input that reflects more than it receives (|S11| > 1): mu < 0, unstable
    s = s_unilateral(np.array([1.2]), np.array([3.0]), np.array([0.5]))
    assert rf.stability_mu(s)[0] < 0
    # a lossless reciprocal two-port sits at mu = 1 exactly
    th = 0.7
    s = np.array([[[0.6, 0.8j], [0.8j, 0.6]]], dtype=complex) * np.exp(1j * th)
    assert rf.stability_mu(s)[0] == pytest.approx(1.0, abs=1e-12)


def bench_runs(z, z0=50.0):
    """What the lna bench's two sweeps see of a two-port z (n, 2, 2): (a) 1 V behind 50 ohm
    at port 1, port 2 open; (b) 1 A into port 2, 50 ohm across port 1. Returns each port's
    voltage and current into it, as (n, 2) arrays with column k = run k."""
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    i1a = 1.0 / (z0 + z11)
    v1a, v2a, i2a = z11 * i1a, z21 * i1a, np.zeros_like(i1a)
    i1b = -z12 / (z0 + z11)
    v1b, v2b, i2b = z11 * i1b + z12, z21 * i1b + z22, np.ones_like(i1b)
    col = lambda a, b: np.stack([a, b], axis=1)  # noqa: E731
    return col(v1a, v1b), col(i1a, i1b), col(v2a, v2b), col(i2a, i2b)


def z_of_an_amplifier(f):
    """A non-reciprocal two-port that varies with f: a T of resistors and reactances with a
    transimpedance of 2 kOhm forward and 20 ohm back."""
    w = 2 * np.pi * f
    za, zb, zc = 30 + 1j * w * 1e-9, 200 - 1j / (w * 0.2e-12), 10 + 0j * w
    z = np.zeros((len(f), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 1] = za + zc, zb + zc
    z[:, 0, 1], z[:, 1, 0] = zc + 20.0, zc + 2000.0
    return z


def test_two_port_z_from_the_benchs_two_runs():
    f = np.logspace(8, np.log10(2e10), 40)
    z = z_of_an_amplifier(f)
    assert rf.two_port_z(*bench_runs(z)) == pytest.approx(z, rel=1e-9)
    # the runs' order does not matter
    v1, i1, v2, i2 = bench_runs(z)
    assert rf.two_port_z(v1[:, ::-1], i1[:, ::-1], v2[:, ::-1], i2[:, ::-1]) == pytest.approx(z, rel=1e-9)
    # S from Z: a port that sees 50 ohm reflects nothing
    s = rf.s_from_z(np.array([[[50.0, 0.0], [0.0, 150.0]]], dtype=complex))
    assert s[0] == pytest.approx(np.array([[0.0, 0.0], [0.0, 0.5]]), abs=1e-12)


def test_impedance_peak():
    f = np.array([1e6, 1e7, 1e8, 1e9])
    v = np.array([1.0, 3.0, -5.0j, 2.0])
    assert rf.impedance_peak(f, v, np.full(4, 0.5)) == (pytest.approx(10.0), pytest.approx(1e8))


def run_post_args(script, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


F0_MU = 2.5e9   # where the synthetic two-port's mu is lowest


def package_files(folder, per_decade=100, f_lo=1e8, f_hi=2e10, vss=0.0):
    """The lna bench's files on its package, synthetic: lna_sweep's gain and S11 (V(sq_in)
    raised by vss, which V(vss) then takes back), a unilateral two-port whose |S22| peaks
    at 0.9 at F0_MU (mu = 1 / |S22|, lowest 1.111), and supply probes with known peaks."""
    lna_sweep(folder)
    f, v = rf.read_wrdata(folder / "lna_ac.txt", ["v(vs)", "v(rfin)", "v(sq_in)"], is_complex=True)
    write_wrdata(folder / "lna_ac.txt", "frequency", f,
                 [("v(vs)", v["v(vs)"]), ("v(rfin)", v["v(rfin)"]), ("v(sq_in)", v["v(sq_in)"] + vss)])
    write_wrdata(folder / "lna_vss.txt", "frequency", f, [("v(vss)", np.full(len(f), vss, dtype=complex))])
    n = int(round(np.log10(f_hi / f_lo) * per_decade)) + 1
    fs = np.logspace(np.log10(f_lo), np.log10(f_hi), n)
    s22 = (0.5 + 0.4 * np.exp(-(np.log10(fs / F0_MU) / 0.2) ** 2)) * np.exp(1j * np.log(fs))
    s = s_unilateral(np.full(n, 0.2 + 0.1j), np.full(n, 4.0), s22)
    z = skrf_s2z(s)
    v1, i1, v2, i2 = bench_runs(z)
    for k, name in enumerate(["lna_sp_a.txt", "lna_sp_b.txt"]):
        write_wrdata(folder / name, "frequency", fs,
                     [("v(rfin)", v1[:, k]), ("i(vp1)", i1[:, k]), ("v(sq_in,vss)", v2[:, k]), ("i(vp2)", i2[:, k])])
    fz = np.logspace(6, np.log10(2e10), 431)
    zs = 1.0 + 2.0 * np.exp(-(np.log10(fz / 3e8) / 0.1) ** 2)      # peak 3 ohm at 300 MHz
    zl = 2.0 + 3.0 * np.exp(-(np.log10(fz / 5.5e8) / 0.1) ** 2)    # peak 5 ohm at 550 MHz
    write_wrdata(folder / "lna_zsup.txt", "frequency", fz, [("v(vdd,vss)", zs + 0j), ("i(vzs)", np.ones(len(fz), dtype=complex))])
    write_wrdata(folder / "lna_zlna.txt", "frequency", fz, [("v(vdd_lna,vss)", 2 * zl + 0j), ("i(vzl)", np.full(len(fz), 2.0 + 0j))])
    return fs


def skrf_s2z(s):
    import skrf
    return skrf.network.s2z(s, 50.0)


def test_lna_post_package_figures(tmp_path):
    fs = package_files(tmp_path, vss=0.3)
    rc, fig = run_post_args("lna_post.py", tmp_path, "--package")
    assert rc == 0
    # the gain is taken against the macro's VSS: the 0.3 V offset on sq_in is taken back
    assert fig["gain_min_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-4)
    assert fig["gain_4g_db"] == pytest.approx(20.0, abs=1e-4)
    k = np.argmin(np.abs(fs - F0_MU))
    assert fig["mu_min"] == pytest.approx(1 / 0.9, rel=1e-3)
    assert fig["mu_min_ghz"] == pytest.approx(fs[k] / 1e9, rel=1e-5)
    assert fig["zsup_peak_ohm"] == pytest.approx(3.0, rel=1e-3)
    assert fig["zsup_peak_mhz"] == pytest.approx(300.0, rel=0.01)
    assert fig["zlna_peak_ohm"] == pytest.approx(5.0, rel=1e-3)
    assert fig["zlna_peak_mhz"] == pytest.approx(550.0, rel=0.01)
    # without --package the same files give the gain against node 0, and no mu
    rc, fig = run_post_args("lna_post.py", tmp_path)
    assert rc == 0 and "mu_min" not in fig
    assert fig["gain_4g_db"] == pytest.approx(20 * np.log10(5.3 / 5.0) + 20.0, abs=1e-4)


def test_lna_post_package_fails_without_its_files_or_on_a_coarse_sweep(tmp_path):
    for missing in ["lna_vss.txt", "lna_sp_a.txt", "lna_sp_b.txt", "lna_zsup.txt", "lna_zlna.txt"]:
        package_files(tmp_path)
        (tmp_path / missing).unlink()
        assert run_post_args("lna_post.py", tmp_path, "--package") == (1, {}), missing
    # fewer than 50 points a decade, or a sweep that stops short of 20 GHz or starts above 0.1 GHz
    for kw in [dict(per_decade=40), dict(f_hi=1.5e10), dict(f_lo=2e8)]:
        package_files(tmp_path, **kw)
        assert run_post_args("lna_post.py", tmp_path, "--package") == (1, {}), kw
    # the two runs on different frequencies
    package_files(tmp_path)
    f, b = rf.read_wrdata(tmp_path / "lna_sp_b.txt", ["v(rfin)", "i(vp1)", "v(sq_in,vss)", "i(vp2)"], is_complex=True)
    write_wrdata(tmp_path / "lna_sp_b.txt", "frequency", f * 1.001, [(k, b[k]) for k in b])
    assert run_post_args("lna_post.py", tmp_path, "--package") == (1, {})
    # an unknown argument
    package_files(tmp_path)
    assert run_post_args("lna_post.py", tmp_path, "--pakage")[0] != 0


def test_lna_post_package_mu_below_one_is_printed_as_it_is(tmp_path):
    # a two-port whose input reflects more than it receives at one frequency: mu < 0 there
    package_files(tmp_path)
    fs, a = rf.read_wrdata(tmp_path / "lna_sp_a.txt", ["v(rfin)", "i(vp1)", "v(sq_in,vss)", "i(vp2)"], is_complex=True)
    n = len(fs)
    s11 = np.full(n, 0.2 + 0.1j)
    k = n // 3
    s11[k] = 1.3
    z = skrf_s2z(s_unilateral(s11, np.full(n, 4.0), np.full(n, 0.5 + 0j)))
    v1, i1, v2, i2 = bench_runs(z)
    for j, name in enumerate(["lna_sp_a.txt", "lna_sp_b.txt"]):
        write_wrdata(tmp_path / name, "frequency", fs,
                     [("v(rfin)", v1[:, j]), ("i(vp1)", i1[:, j]), ("v(sq_in,vss)", v2[:, j]), ("i(vp2)", i2[:, j])])
    rc, fig = run_post_args("lna_post.py", tmp_path, "--package")
    assert rc == 0
    assert fig["mu_min"] < 0
    assert fig["mu_min_ghz"] == pytest.approx(fs[k] / 1e9, rel=1e-5)
