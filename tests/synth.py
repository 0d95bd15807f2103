# =============================================================================
# synth.py  Synthetic wrdata records with known answers
# =============================================================================
"""Write records in the layout ngspice 45 ``wrdata`` uses.

With ``set wr_singlescale`` and ``set wr_vecnames`` ngspice writes a header of
names (a complex vector named twice, real part then imaginary part) and every
number as ``% .8e`` followed by a space.
"""

import numpy as np


def record_text(scale_name, scale, vectors):
    """Text of a record; ``vectors`` is a list of (name, values)."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join("%-16s" % name for name in names)[:-1]]
    for row in zip(*columns):
        lines.append("".join("% .8e " % value for value in row))
    return "\n".join(lines) + "\n"


def write_record(path, scale_name, scale, vectors):
    """Write a record to ``path`` and return the path."""
    with open(path, "w") as handle:
        handle.write(record_text(scale_name, scale, vectors))
    return path


# ---------------------------------------------------------------------------
# AC responses (v(out) for 1 V at node light, 1 V of light = 1 uA)
# ---------------------------------------------------------------------------

def frequencies(start=1e3, stop=1e10, per_decade=50):
    decades = np.log10(stop / start)
    return start * 10.0 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def one_pole(freq, tz_ohm, pole_hz, amps_per_volt=1e-6):
    return amps_per_volt * tz_ohm / (1.0 + 1j * freq / pole_hz)


def two_pole(freq, tz_ohm, f0_hz, q, amps_per_volt=1e-6):
    s = 1j * freq / f0_hz
    return amps_per_volt * tz_ohm / (s * s + s / q + 1.0)


def ac_record(path, freq, vout):
    return write_record(path, "frequency", freq, [("v(out)", vout)])


# ---------------------------------------------------------------------------
# Transient records
# ---------------------------------------------------------------------------

def uneven_time(stop, mean_step, seed=1):
    """Strictly increasing, unevenly spaced time points from 0 to ``stop``."""
    rng = np.random.default_rng(seed)
    count = int(stop / mean_step) + 1
    steps = rng.uniform(0.3, 1.7, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < time[-1] * 0.999]
    return time * (stop / time[-1])


def tone_record(path, frequency=4e6, cycles=10.37, harmonics=((2, -46.0, 0.7), (3, -52.0, -1.1)),
                amplitude=0.3, dc=0.9, invert=False, current_pp=6e-6, current_mean=3e-6,
                current_name="i_light", points_per_cycle=500, seed=1):
    """A tone with harmonics given as (order, level in dBc, phase in rad)."""
    time = uneven_time(cycles / frequency, 1.0 / frequency / points_per_cycle, seed)
    phase = 2 * np.pi * frequency * time
    vout = np.sin(phase)
    for order, level_db, offset in harmonics:
        vout = vout + 10.0 ** (level_db / 20.0) * np.sin(order * phase + offset)
    vout = amplitude * vout * (-1.0 if invert else 1.0) + dc
    current = current_mean + 0.5 * current_pp * np.sin(phase)
    return write_record(path, "time", time, [("v(out)", vout), (current_name, current)])


def exact_thd_dbc(harmonics):
    return 10.0 * np.log10(sum(10.0 ** (level / 10.0) for _, level, _ in harmonics))


def dark_record(path, offset_v, stop=5e-6, ramp_v_per_s=0.0, ref_v=0.9, seed=2):
    """Dark OUT and REF: a settling tail, a 20 MHz ripple and an optional ramp."""
    time = uneven_time(stop, 1e-9, seed)
    ref = ref_v + 0.0 * time
    out = (ref + offset_v + 3e-3 * np.exp(-time / 100e-9)
           + 0.2e-3 * np.sin(2 * np.pi * 20e6 * time) + ramp_v_per_s * time)
    return write_record(path, "time", time, [("v(out)", out), ("v(ref)", ref)])


# ---------------------------------------------------------------------------
# Link records (one level per bit of a pattern)
# ---------------------------------------------------------------------------

def bit_corners(levels, rate, edge, delay=0.0):
    """Corner times and values of ``levels`` per bit with linear edges."""
    k = np.arange(1, len(levels)) / rate + delay
    times = np.ravel(np.column_stack((k, k + edge)))
    values = np.ravel(np.column_stack((levels[:-1], levels[1:])))
    return times, values


def link_time(stop, corners, mean_step, seed=1):
    """Uneven time points from 0 to ``stop`` that include every corner inside.

    The points are rounded as wrdata prints them, so a signal computed on
    them is the signal the record holds.
    """
    time = uneven_time(stop, mean_step, seed)
    inside = corners[(corners > 0) & (corners < stop)]
    # drop points that would print as a corner or as its neighbour
    after = np.clip(np.searchsorted(inside, time), 1, len(inside) - 1)
    distance = np.minimum(np.abs(time - inside[after - 1]), np.abs(time - inside[after]))
    merged = np.union1d(time[distance > 1e-3 * mean_step], inside)
    return np.unique([float("%.8e" % value) for value in merged])


def link_record(path, time, signal, name="v(out)-v(ref)"):
    return write_record(path, "time", time, [(name, signal)])
