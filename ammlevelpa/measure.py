"""Measurements on ngspice transient output for the ammlevelpa benches.

The benches write node voltages and supply currents with ngspice's ``wrdata`` (time and value
column pairs, non-uniform time steps) and print each figure as ``name = number``. This module
turns those columns into the figures named in the architecture (Benches and figures):

* amplitude: the carrier-bin DFT, 2/N |sum v exp(-j w0 t)|, over the largest whole number of
  carrier cycles in a window, on a uniform grid made by linear interpolation;
* envelope: I/Q demodulation with the known carrier and a one-carrier-cycle moving average;
* quiet power: total power, variance / R, in 2 ns windows, with a growing tail extrapolated;
* reading windows placed by the decoder latency (Level coding: input and output registers, two
  clocks; all lines change on one edge), the last 40 % of each chip, whole carrier cycles;
* 10-90 % step time, chip amplitude error against sqrt(N), dBm, PAE and mean DC power.

Every function raises ValueError (or FileNotFoundError) when it cannot give a meaningful
number: a check that cannot run must fail, never read 0. Units are SI (s, Hz, V, A, W) except
where a name says dBm or pct.

Write the columns with ``set numdgt=15`` before ``wrdata``: the default 8 digits quantise the
waveform and the time axis.
"""

import math
import os

import numpy as np

F0 = 16.8e9            # carrier, Hz (specification)
R_LOAD = 50.0          # load and source reference, ohm
MIN_CYCLES = 8         # fewest whole carrier cycles an amplitude is read over
PTS_PER_CYCLE = 64     # uniform samples per carrier cycle for the DFT
T_TOL = 1e-15          # s: how far a window may reach past the data (rounding of printed times)


# ----------------------------------------------------------------------------------------------
# Reading ngspice wrdata files
# ----------------------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, single_scale=False):
    """Read an ngspice ``wrdata`` file; return (x, ys) with ys of shape (vectors, points).

    Default layout is ngspice's: pairs of columns ``x y [x y ...]``, the x columns identical.
    With ``single_scale=True`` the layout is ``x y1 y2 ...`` (``set wr_singlescale``). One
    header line of vector names (``set wr_vecnames``) is accepted as the first line when every
    token in it is a name and the count matches the data columns.

    Raises FileNotFoundError for a missing file, ValueError naming the file and line for an
    empty file, a non-numeric token, NaN or inf, a ragged line, an odd column count, x columns
    that differ, a blank line inside the data or an x axis that runs backwards.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such wrdata file")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    first = 0
    tokens0 = lines[0].split()
    if tokens0 and not any(_is_number(tok) for tok in tokens0):
        first = 1                      # header candidate, checked against the data below
    rows = []
    ncol = None
    for num, line in enumerate(lines[first:], start=first + 1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}:{num}: blank line inside the data (more than one block?)")
        try:
            row = [float(tok) for tok in tokens]
        except ValueError:
            raise ValueError(f"{path}:{num}: garbled line: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(val) for val in row):
            raise ValueError(f"{path}:{num}: NaN or inf in the data: {line.strip()[:60]!r}")
        if ncol is None:
            ncol = len(row)
        elif len(row) != ncol:
            raise ValueError(f"{path}:{num}: {len(row)} columns, expected {ncol}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: a header line and no data")
    if first and (len(tokens0) != ncol
                  or (not single_scale and len(set(tokens0[::2])) != 1)):
        raise ValueError(f"{path}:1: garbled line (not a header of {ncol} names): "
                         f"{lines[0].strip()[:60]!r}")
    data = np.array(rows, dtype=float)
    if single_scale:
        if ncol < 2:
            raise ValueError(f"{path}: {ncol} column; need x and at least one vector")
        x = data[:, 0]
        ys = data[:, 1:].T.copy()
    else:
        if ncol % 2:
            raise ValueError(f"{path}: {ncol} columns; wrdata writes x y pairs (even count)")
        x = data[:, 0]
        for col in range(2, ncol, 2):
            bad = np.nonzero(data[:, col] != x)[0]
            if bad.size:
                raise ValueError(f"{path}:{bad[0] + 1 + first}: x column {col + 1} differs "
                                 "from column 1")
        ys = data[:, 1::2].T.copy()
    if len(x) < 2:
        raise ValueError(f"{path}: {len(x)} data line; need at least 2")
    back = np.nonzero(np.diff(x) < 0)[0]
    if back.size:
        raise ValueError(f"{path}:{back[0] + 2 + first}: x runs backwards")
    return x, ys


def read_wave(path):
    """Read a ``wrdata`` file holding exactly one vector; return (t, v)."""
    x, ys = read_wrdata(path)
    if ys.shape[0] != 1:
        raise ValueError(f"{os.fspath(path)}: {ys.shape[0]} vectors, expected 1")
    return x, ys[0]


# ----------------------------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------------------------

def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} vs {v.shape}")
    if len(t) < 2:
        raise ValueError("a waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or inf in the waveform")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def _check_span(t, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"empty or invalid window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] - T_TOL or t1 > t[-1] + T_TOL:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s lies outside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def resample(t, v, t0, t1, n):
    """Linear interpolation of (t, v) onto n uniform points t0 + k (t1 - t0)/n, k = 0..n-1.

    The end point t1 is excluded, so a window of whole periods is sampled periodically.
    A window outside the data is refused.
    """
    t, v = _check_wave(t, v)
    _check_span(t, t0, t1)
    if n < 2:
        raise ValueError(f"resample needs at least 2 points, got {n}")
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return tu, np.interp(tu, t, v)


def _clip(t, v, a, b):
    """The piecewise-linear waveform restricted to [a, b], ends interpolated."""
    _check_span(t, a, b)
    i0 = np.searchsorted(t, a, side="right")
    i1 = np.searchsorted(t, b, side="left")
    tt = np.concatenate(([a], t[i0:i1], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[i0:i1], [np.interp(b, t, v)]))
    return tt, vv


def window_mean(t, v, t0, t1):
    """Time average of the piecewise-linear waveform over [t0, t1] (exact trapezoid)."""
    t, v = _check_wave(t, v)
    tt, vv = _clip(t, v, t0, t1)
    h = np.diff(tt)
    return float(np.sum(h * (vv[:-1] + vv[1:])) / 2.0 / (t1 - t0))


def window_variance(t, v, t0, t1):
    """Variance (mean-square about the mean) of the piecewise-linear waveform over [t0, t1]."""
    t, v = _check_wave(t, v)
    tt, vv = _clip(t, v, t0, t1)
    h = np.diff(tt)
    mean = np.sum(h * (vv[:-1] + vv[1:])) / 2.0 / (t1 - t0)
    d0 = vv[:-1] - mean
    d1 = vv[1:] - mean
    return float(np.sum(h * (d0 * d0 + d0 * d1 + d1 * d1)) / 3.0 / (t1 - t0))


def peak_value(t, v, t0, t1):
    """Highest value of the waveform over [t0, t1] (e.g. a collector's peak voltage)."""
    t, v = _check_wave(t, v)
    _, vv = _clip(t, v, t0, t1)
    return float(np.max(vv))


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (rising=True) or downward, linearly interpolated.

    A sample exactly at level counts once, on the side it leaves to.
    """
    t, v = _check_wave(t, v)
    above = v >= level if rising else v <= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def worst(values):
    """The worst (largest) of several figures; refuses an empty list, NaN or inf."""
    arr = np.asarray(values, dtype=float).ravel()
    if arr.size == 0:
        raise ValueError("worst of nothing")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"NaN or inf among the values: {arr}")
    return float(np.max(arr))


def figure(name, value):
    """The bench's print line ``name = number``; refuses a value that is not a finite number."""
    if not name.isidentifier():
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}: the measurement did not run")
    return f"{name} = {value:.6g}"


# ----------------------------------------------------------------------------------------------
# Carrier amplitude and envelope
# ----------------------------------------------------------------------------------------------

def carrier_phasor(t, v, f0, t0, t1, min_cycles=MIN_CYCLES, pts_per_cycle=PTS_PER_CYCLE):
    """Complex carrier component 2/N sum v exp(-j w0 t) over whole carrier cycles in [t0, t1].

    The window is the largest whole number of cycles of f0 that fits in [t0, t1], centred in
    it; t is absolute, so v = A cos(w0 t + phi) gives A exp(j phi). Fewer than min_cycles
    whole cycles, or a window outside the data, is refused. A tone at f0 + k / T_window reads 0:
    this is an amplitude at the carrier, not a total power. Linear interpolation of data with
    time step h reads low by about (pi f0 h)^2 / 3: 0.09 % at h = 1 ps.
    """
    t, v = _check_wave(t, v)
    if not f0 > 0:
        raise ValueError(f"carrier frequency must be positive, got {f0}")
    ncyc = math.floor((t1 - t0) * f0 + 1e-6)
    if ncyc < min_cycles:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s holds {ncyc} whole carrier cycles, "
                         f"fewer than {min_cycles}")
    mid = 0.5 * (t0 + t1)
    a = mid - 0.5 * ncyc / f0
    b = mid + 0.5 * ncyc / f0
    n = ncyc * pts_per_cycle
    tu, vu = resample(t, v, a, b, n)
    return complex(2.0 / n * np.sum(vu * np.exp(-2j * np.pi * f0 * tu)))


def amplitude(t, v, f0, t0, t1, min_cycles=MIN_CYCLES, pts_per_cycle=PTS_PER_CYCLE):
    """Peak amplitude (V) of the carrier component over whole cycles in [t0, t1]."""
    return abs(carrier_phasor(t, v, f0, t0, t1, min_cycles, pts_per_cycle))


def drift_pct(t, v, f0, t0, t1, min_cycles=MIN_CYCLES):
    """Amplitude change over a reading window, in percent: 100 (A_late / A_early - 1).

    The window [t0, t1] is split into two halves of whole carrier cycles each (at least
    min_cycles each, the second half ending at t1); A_early and A_late are their carrier
    amplitudes. A settled level reads near 0; a level still rising reads positive, one still
    falling negative.
    """
    ncyc = math.floor((t1 - t0) * f0 + 1e-6) // 2
    if ncyc < min_cycles:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s holds {2 * ncyc} whole carrier cycles, "
                         f"fewer than twice {min_cycles}")
    mid = t1 - ncyc / f0
    early = amplitude(t, v, f0, mid - ncyc / f0, mid, min_cycles)
    late = amplitude(t, v, f0, mid, t1, min_cycles)
    if not early > 0:
        raise ValueError(f"no carrier in [{t0:.6g}, {mid:.6g}] s: no drift")
    return 100.0 * (late / early - 1.0)


def envelope(t, v, f0=F0, dt=1e-12, t0=None, t1=None):
    """I/Q envelope: 2 |moving average over one carrier cycle of v exp(-j w0 t)|.

    v is interpolated onto a uniform grid whose step is dt rounded so that a whole number of
    samples (at least 8) spans one carrier cycle; the one-cycle average then cancels every
    harmonic of f0 exactly for a steady tone. Each output point is placed at the centre of its
    averaging cycle. Returns (tenv, env), env in V peak. An ideal amplitude step reads as a
    one-cycle linear ramp (10-90 % of 0.8 / f0, 48 ps at 16.8 GHz).
    """
    t, v = _check_wave(t, v)
    if not f0 > 0 or not dt > 0:
        raise ValueError(f"f0 and dt must be positive, got {f0}, {dt}")
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    m = max(8, round(1.0 / (f0 * dt)))
    dt = 1.0 / (m * f0)
    n = math.floor((t1 - t0) / dt + 1e-6) + 1
    if n < 2 * m:
        raise ValueError(f"envelope window [{t0:.6g}, {t1:.6g}] s is shorter than two carrier "
                         "cycles")
    tu = t0 + dt * np.arange(n)
    _check_span(t, tu[0], tu[-1])
    vu = np.interp(tu, t, v)
    z = vu * np.exp(-2j * np.pi * f0 * tu)
    c = np.concatenate(([0.0], np.cumsum(z)))
    avg = (c[m:] - c[:-m]) / m
    tenv = tu[: n - m + 1] + 0.5 * (m - 1) * dt
    return tenv, 2.0 * np.abs(avg)


def t1090(tenv, env, t_from, t_to, a_before, a_after, min_step=0.01):
    """10-90 % time (s) of one step from the settled level a_before to a_after.

    Rising and falling steps alike: the waveform is normalised u = (env - a_before) /
    (a_after - a_before), which runs 0 -> 1. t90 is the first time in [t_from, t_to] that u
    reaches 0.9; t10 is the last upward crossing of 0.1 before it. Refused (ValueError): a step
    smaller than min_step times the larger level; a waveform that at t_from is more than 25 % of
    the step away from a_before (levels swapped or wrong); one that is past 10 % at t_from
    (t_from placed in the step); one that never reaches 90 %.
    """
    tenv, env = _check_wave(tenv, env)
    step = a_after - a_before
    if not abs(step) > min_step * max(abs(a_before), abs(a_after)):
        raise ValueError(f"step {a_before:.6g} -> {a_after:.6g} is below {min_step:.0%} of the "
                         "larger level: no 10-90 % time")
    tt, ee = _clip(tenv, env, t_from, t_to)
    u = (ee - a_before) / step
    if abs(u[0]) > 0.25:
        raise ValueError(f"at t_from = {t_from:.6g} s the waveform ({ee[0]:.6g}) is not at "
                         f"a_before = {a_before:.6g} (u = {u[0]:.2f} of the step to "
                         f"{a_after:.6g}): levels swapped, wrong, or t_from misplaced")
    hit = np.nonzero(u >= 0.9)[0]
    if hit.size == 0:
        raise ValueError(f"the waveform never reaches 90 % of the step {a_before:.6g} -> "
                         f"{a_after:.6g} in [{t_from:.6g}, {t_to:.6g}] s")
    i90 = hit[0]
    low = np.nonzero(u[:i90] < 0.1)[0]
    if low.size == 0:
        raise ValueError(f"the waveform is already past 10 % of the step at t_from = "
                         f"{t_from:.6g} s: t_from is late")
    t90 = tt[i90 - 1] + (0.9 - u[i90 - 1]) * (tt[i90] - tt[i90 - 1]) / (u[i90] - u[i90 - 1])
    j = low[-1]
    t10 = tt[j] + (0.1 - u[j]) * (tt[j + 1] - tt[j]) / (u[j + 1] - u[j])
    return float(t90 - t10)


# ----------------------------------------------------------------------------------------------
# Chips: reading windows placed by the decoder latency
# ----------------------------------------------------------------------------------------------

def decoder_latency(period, clocks=2, line_delay=0.2e-9):
    """Time from the sampling edge of a code to the change of the decoder lines (s)."""
    if not period > 0 or clocks < 0 or line_delay < 0:
        raise ValueError(f"bad latency arguments: period {period}, clocks {clocks}, "
                         f"line delay {line_delay}")
    return clocks * period + line_delay


def sampling_edges(t_first, period, n_chips, hold=1):
    """Sampling edge of each chip and of the one after the last: n_chips + 1 times (s).

    hold is the number of clocks a code is held (1 in the walk, 2 in the levels bench).
    """
    if not period > 0 or hold < 1 or n_chips < 1:
        raise ValueError(f"bad edge arguments: period {period}, hold {hold}, chips {n_chips}")
    return t_first + hold * period * np.arange(n_chips + 1)


def chip_windows(edges, latency, f0=F0, fraction=0.4, settle=1e-9, min_cycles=MIN_CYCLES):
    """Reading window (t0, t1) of each chip, placed by the decoder latency.

    edges[k] is the clock edge that samples chip k's code, edges[k + 1] the one that samples the
    next code (len(edges) = chips + 1). Chip k's lines change at edges[k] + latency and hold
    until edges[k + 1] + latency. Its window is the last `fraction` of that span, trimmed to
    whole carrier cycles ending at the span's end. A window that would start less than `settle`
    after its lines change (so also one before the change), or that holds fewer than min_cycles
    carrier cycles, is refused.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least two increasing times")
    if latency < 0 or not 0 < fraction <= 1 or settle < 0:
        raise ValueError(f"bad window arguments: latency {latency}, fraction {fraction}, "
                         f"settle {settle}")
    windows = []
    for k in range(len(edges) - 1):
        change = edges[k] + latency
        end = edges[k + 1] + latency
        start = end - fraction * (end - change)
        if start < change + settle - T_TOL:
            raise ValueError(f"chip {k}: the last {fraction:.0%} starts "
                             f"{(start - change) * 1e12:.0f} ps after the lines change, "
                             f"less than {settle * 1e12:.0f} ps")
        ncyc = math.floor((end - start) * f0 + 1e-6)
        if ncyc < min_cycles:
            raise ValueError(f"chip {k}: window holds {ncyc} carrier cycles, fewer than "
                             f"{min_cycles}")
        windows.append((end - ncyc / f0, end))
    return windows


def chip_amplitudes(t, v, windows, f0=F0):
    """Carrier amplitude (V peak) of v in each window."""
    return np.array([amplitude(t, v, f0, a, b) for a, b in windows])


def chip_err_pct(levels, amps):
    """Worst |A_chip / (sqrt(N) * mean A of level-1 chips) - 1| * 100 over chips with N >= 1.

    Refuses a walk without a level-1 chip, or with a level-1 mean that is not positive.
    """
    levels = np.asarray(levels)
    amps = np.asarray(amps, dtype=float)
    if levels.shape != amps.shape or levels.ndim != 1:
        raise ValueError(f"levels and amplitudes differ in shape: {levels.shape} vs "
                         f"{amps.shape}")
    if not np.all(np.isfinite(amps)):
        raise ValueError("NaN or inf among the chip amplitudes")
    if np.any((levels < 0) | (levels > 7)):
        raise ValueError(f"levels must be 0..7, got {levels}")
    ones = amps[levels == 1]
    if ones.size == 0:
        raise ValueError("the walk has no level-1 chip: no reference")
    ref = float(np.mean(ones))
    if not ref > 0:
        raise ValueError(f"mean level-1 amplitude is {ref}: no reference")
    on = levels >= 1
    err = np.abs(amps[on] / (np.sqrt(levels[on]) * ref) - 1.0) * 100.0
    return worst(err)


def step_t1090(tenv, env, windows, amps, min_step=0.01):
    """10-90 % time of each step between consecutive chips (array of len(windows) - 1, s).

    Step k runs from the start of chip k-1's window, where the envelope sits at amps[k-1], to
    the end of chip k's window, which reads amps[k] (or the envelope's end, half a carrier cycle
    before the data's). Equal consecutive levels are refused by t1090 (no step).
    """
    tenv, env = _check_wave(tenv, env)
    if len(windows) != len(amps) or len(windows) < 2:
        raise ValueError("need at least two chips, one amplitude per window")
    return np.array([t1090(tenv, env, windows[k - 1][0], min(windows[k][1], tenv[-1]),
                           amps[k - 1], amps[k], min_step)
                     for k in range(1, len(windows))])


# ----------------------------------------------------------------------------------------------
# Quiet power: total power in windows, with a growing tail extrapolated
# ----------------------------------------------------------------------------------------------

def window_powers(t, v, r=R_LOAD, t0=20e-9, t1=40e-9, w=2e-9):
    """Total power variance / r (W) in consecutive windows of width w over [t0, t1].

    Returns (centres, powers). A window with exactly zero variance is refused: the waveform
    shows no signal at the data's precision (wrong node, or written with too few digits).
    """
    t, v = _check_wave(t, v)
    nwin = math.floor((t1 - t0) / w + 1e-6)
    if nwin < 1:
        raise ValueError(f"no {w:.3g} s window fits in [{t0:.6g}, {t1:.6g}] s")
    starts = t0 + w * np.arange(nwin)
    powers = np.array([window_variance(t, v, a, a + w) / r for a in starts])
    if np.any(powers <= 0):
        raise ValueError("zero variance in a window: no signal at the data's precision "
                         "(check the node; write with set numdgt=15)")
    return starts + 0.5 * w, powers


def _hann_power(t, v, a, b, r, detrend=False):
    """Hann-weighted variance / r over [a, b] on the data's own points (trapezoid weights).

    The taper removes most of the ripple a flat window shows with the phase of a steady tone,
    so a fit across windows sees growth rather than that ripple. With detrend, the weighted
    straight line through the window is removed first: what is left is the window's
    oscillation, without the slope of a drift too slow to complete a cycle in it.
    """
    tt, vv = _clip(t, v, a, b)
    h = np.diff(tt)
    q = np.zeros_like(tt)
    q[:-1] += h / 2
    q[1:] += h / 2
    q *= np.sin(np.pi * (tt - a) / (b - a)) ** 2
    q /= np.sum(q)
    mean = np.sum(q * vv)
    dev = vv - mean
    if detrend:
        x = tt - np.sum(q * tt)
        dev = dev - x * np.sum(q * x * dev) / np.sum(q * x * x)
    return float(np.sum(q * dev ** 2) / r)


def growth_fit(t, v, r=R_LOAD, t0=20e-9, t1=40e-9, w=2e-9, min_growth=0.01):
    """Exponential fit ln P = a + b t to the Hann-weighted window powers of the later half.

    Returns (growing, a, b): b in 1/s of power. growing is True when b > 0, the fitted power
    grows by more than min_growth over the fitted span, and b is at least three standard
    errors from zero (a clean exponential has no residual; noise and window ripple do). A mode
    below about 1 GHz has under two cycles in a 2 ns window and is not resolved as a growth:
    the window powers fitted here have each window's straight-line trend removed, so the
    slope of a slow, non-oscillating settling (whose window variance can rise for a while as
    its slope turns) is not read as a growing mode.
    """
    t, v = _check_wave(t, v)
    nwin = math.floor((t1 - t0) / w + 1e-6)
    nfit = nwin - nwin // 2
    if nfit < 3:
        raise ValueError(f"{nwin} windows of {w:.3g} s in [{t0:.6g}, {t1:.6g}] s: need 5 or "
                         "more to fit a growth in the later half")
    starts = t0 + w * np.arange(nwin // 2, nwin)
    tc = starts + 0.5 * w
    ph = np.array([_hann_power(t, v, s, s + w, r, detrend=True) for s in starts])
    if np.any(ph <= 0):
        raise ValueError("zero variance in a window: no signal at the data's precision")
    y = np.log(ph)
    tm = tc - np.mean(tc)
    b = float(np.sum(tm * (y - np.mean(y))) / np.sum(tm * tm))
    a = float(np.mean(y) - b * np.mean(tc))
    resid = y - (a + b * tc)
    sb = math.sqrt(float(np.sum(resid * resid)) / (nfit - 2) / float(np.sum(tm * tm)))
    span = tc[-1] - tc[0]
    growing = b > 0 and b * span > math.log1p(min_growth) and b >= 3.0 * sb
    return growing, a, b


def total_power_dbm(t, v, r=R_LOAD, t0=20e-9, t1=40e-9, w=2e-9, t_extrap=1e-6,
                    min_growth=0.01):
    """Quiet power (dBm): the highest window power, or a growing tail's value at t_extrap.

    Window powers are variance / r in windows of width w over [t0, t1]. When the later half
    grows (growth_fit), the fitted exponential is extrapolated to t_extrap and the larger of it
    and the highest window power is returned. The extrapolation is done in logarithms, so a
    fast growth gives a large finite dBm rather than an overflow.
    """
    _, powers = window_powers(t, v, r, t0, t1, w)
    best = 10.0 * math.log10(float(np.max(powers)) / 1e-3)
    growing, a, b = growth_fit(t, v, r, t0, t1, w, min_growth)
    if growing:
        tail = 10.0 / math.log(10.0) * (a + b * t_extrap) + 30.0
        return max(best, tail)
    return best


# ----------------------------------------------------------------------------------------------
# Power helpers
# ----------------------------------------------------------------------------------------------

def w_to_dbm(p):
    """Power in W to dBm; refuses zero, negative or non-finite power."""
    if not (math.isfinite(p) and p > 0):
        raise ValueError(f"power {p} W has no dBm")
    return 10.0 * math.log10(p / 1e-3)


def dbm_to_w(dbm):
    """dBm to W."""
    if not math.isfinite(dbm):
        raise ValueError(f"{dbm} dBm is not a power")
    return 1e-3 * 10.0 ** (dbm / 10.0)


def dbm_from_peak(a, r=R_LOAD):
    """Power in dBm of a sine of peak amplitude a (V) into r: a^2 / (2 r)."""
    if not (math.isfinite(a) and a > 0):
        raise ValueError(f"amplitude {a} V has no dBm")
    return w_to_dbm(a * a / (2.0 * r))


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency in percent: 100 (Pout - Pin) / Pdc, all in W."""
    for name, val in (("pout", pout_w), ("pin", pin_w), ("pdc", pdc_w)):
        if not math.isfinite(val) or val < 0:
            raise ValueError(f"{name} = {val} W is not a power")
    if pdc_w == 0:
        raise ValueError("DC power is zero: no PAE")
    return 100.0 * (pout_w - pin_w) / pdc_w


def dc_power(t, i, vsup, t0, period, t1=None):
    """Mean DC power (W) drawn from a supply over whole clock periods from t0.

    i is the current the supply delivers into the circuit (A). ngspice's i(Vsrc) is positive
    flowing into the source's + terminal, so pass -i(Vsrc); a negative mean power is refused as
    that sign slip. vsup is the supply voltage, a number or a waveform on the same time axis.
    The average runs over the largest whole number of periods in [t0, t1] (t1 defaults to the
    end of the data), exact for the piecewise-linear waveforms.
    """
    t, i = _check_wave(t, i)
    if np.ndim(vsup) == 0:
        vs = np.full_like(i, float(vsup))
    else:
        _, vs = _check_wave(t, vsup)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    t1 = t[-1] if t1 is None else t1
    nper = math.floor((t1 - t0) / period + 1e-6)
    if nper < 1:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s holds no whole period of {period:.6g} s")
    b = t0 + nper * period
    tt, ii = _clip(t, i, t0, b)
    vv = np.interp(tt, t, vs)
    h = np.diff(tt)
    energy = np.sum(h * (2 * ii[:-1] * vv[:-1] + ii[:-1] * vv[1:] + ii[1:] * vv[:-1]
                         + 2 * ii[1:] * vv[1:])) / 6.0
    p = float(energy / (b - t0))
    if p < 0:
        raise ValueError(f"mean supply power is {p:.6g} W (negative): pass the current the "
                         "supply delivers, -i(Vsrc) in ngspice")
    return p
