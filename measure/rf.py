"""RF figures of the LNA from simulated node voltages and .noise output.

Conventions (the specification's): a 50 ohm source of open-circuit voltage v_oc makes
v_oc / 2 available at a matched input; gain is referred to that available voltage.
The noise figure is the IEEE one: the source resistor at T0 = 290 K.
The benches write their vectors with ngspice's wrdata (wr_singlescale, wr_vecnames):
read_wrdata turns such a file into arrays; the post scripts lna_post.py and
noise_post.py print the figures.
"""
import numpy as np
import skrf

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


def read_wrdata(path, names, is_complex):
    """Scale and vectors of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as (scale, {name: array}).

    names: the vectors in the order written after the scale, spelled as in the file's
    header. A complex vector takes two columns (real, imaginary) under its name twice.
    Raises ValueError when the header differs, a row is short or a value is not finite.
    """
    with open(path) as fh:
        header = fh.readline().split()
    width = 2 if is_complex else 1
    expected = [n for n in names for _ in range(width)]
    if header[1:] != expected:
        raise ValueError(f"{path}: header {header}, expected a scale and {expected}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    vectors = {}
    for i, name in enumerate(names):
        col = 1 + width * i
        vectors[name] = data[:, col] + 1j * data[:, col + 1] if is_complex else data[:, col]
    return data[:, 0], vectors


def available_voltage(v_oc):
    """Voltage a source of open-circuit voltage v_oc delivers into a matched load."""
    return np.asarray(v_oc) / 2.0


def gain_db(v_out, v_oc):
    """Voltage gain in dB from the source's available voltage (v_oc / 2) to v_out."""
    return 20.0 * np.log10(np.abs(v_out) / np.abs(available_voltage(v_oc)))


def zin_from_port(v_port, v_oc, z_source=Z0):
    """Input impedance seen at the port of a source v_oc with series z_source."""
    v_port = np.asarray(v_port, dtype=complex)
    return z_source * v_port / (np.asarray(v_oc, dtype=complex) - v_port)


def s11_from_port(v_port, v_oc, z0=Z0):
    """Complex S11 of a one-port driven by v_oc through z0, from the port voltage."""
    zin = np.atleast_1d(zin_from_port(v_port, v_oc, z0))
    return skrf.network.z2s(zin.reshape(-1, 1, 1), z0)[:, 0, 0]


def s11_db(v_port, v_oc, z0=Z0):
    """|S11| in dB from the port voltage."""
    return 20.0 * np.log10(np.abs(s11_from_port(v_port, v_oc, z0)))


def nf_db(inoise_v2hz, rs=Z0, t_source=T0):
    """Noise figure in dB from .noise's equivalent input noise.

    inoise_v2hz: input-referred noise PSD (V^2/Hz) referred to the source's open-circuit
    voltage, as .noise gives it for a voltage source in series with rs. It includes the
    source resistor's own 4 k t_source rs. The figure takes the source at T0 = 290 K: the
    noise the circuit adds is inoise - 4 k t_source rs, and F = 1 + added / (4 k T0 rs).
    With the source simulated at 290 K this is inoise / (4 k T0 rs).
    """
    source = 4.0 * K_BOLTZMANN * t_source * rs
    reference = 4.0 * K_BOLTZMANN * T0 * rs
    added = np.asarray(inoise_v2hz) - source
    return 10.0 * np.log10(1.0 + added / reference)


def nf_db_from_output(onoise_v2hz, gain_from_oc, rs=Z0, t_source=T0):
    """Noise figure from output noise PSD and the voltage gain from v_oc to the output."""
    return nf_db(np.asarray(onoise_v2hz) / np.abs(gain_from_oc) ** 2, rs, t_source)


def band_worst(freq, values, f_lo, f_hi, worst="min"):
    """Lowest (worst='min') or highest (worst='max') value with f_lo <= freq <= f_hi."""
    freq = np.asarray(freq)
    inside = (freq >= f_lo) & (freq <= f_hi)
    if not inside.any():
        raise ValueError(f"no frequency point within {f_lo:g} .. {f_hi:g} Hz")
    picked = np.asarray(values)[inside]
    return picked.min() if worst == "min" else picked.max()


def group_delay(freq, v):
    """Group delay -d(phase)/d(omega) of the complex response v over freq (seconds)."""
    phase = np.unwrap(np.angle(np.asarray(v, dtype=complex)))
    return -np.gradient(phase, 2.0 * np.pi * np.asarray(freq, dtype=float))


def two_port_z(v1, i1, v2, i2):
    """Z matrices (n, 2, 2) of a two-port from two independent excitations.

    v1, i1: port 1's voltage and the current into it; v2, i2: port 2's. Each is an array
    (n, 2) whose column k holds excitation k at the n frequencies. The two excitations
    must be independent (the 2 x 2 current matrix invertible at every frequency): Z is
    V I^-1, whatever terminates the ports in each run.
    """
    V = np.stack([np.asarray(v1, dtype=complex), np.asarray(v2, dtype=complex)], axis=1)
    I = np.stack([np.asarray(i1, dtype=complex), np.asarray(i2, dtype=complex)], axis=1)
    return V @ np.linalg.inv(I)


def s_from_z(z, z0=Z0):
    """S matrices (n, 2, 2) referred to z0 at both ports, from Z matrices (n, 2, 2)."""
    return skrf.network.z2s(np.asarray(z, dtype=complex), z0)


def stability_mu(s):
    """Edwards-Sinsky stability factor of two-port S matrices (n, 2, 2):
    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), Delta = S11 S22 - S12 S21.
    mu > 1 at a frequency is necessary and sufficient for unconditional stability there."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def impedance_peak(freq, v, i):
    """Largest |v / i| over the sweep and the frequency where it lies: a one-port's
    impedance from a probe current i and the voltage v it makes."""
    z = np.abs(np.asarray(v, dtype=complex) / np.asarray(i, dtype=complex))
    k = int(np.argmax(z))
    return float(z[k]), float(np.asarray(freq)[k])
