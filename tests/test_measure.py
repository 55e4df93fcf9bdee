"""Tests of ammlevelpa.measure on signals with known answers.

Each test is tight enough to catch a factor of 2, a swapped edge or a sign: amplitudes within
0.5 %, powers within 0.1 dB, times within a few percent. Waveforms sit on non-uniform time grids
like ngspice's; random grids and noise come from fixed seeds. The cases/ngspice_*.txt files are
the first lines of wrdata output written by ngspice-45 (default 8 digits; with set wr_vecnames;
with set wr_singlescale) for a 50 ohm, 0.1 pF low-pass driven by a 0.5 V, 16.8 GHz sine, made by
cases/ngspice_wrdata.sp (their generator); the other files in cases/ are short hand-written faults.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from ammlevelpa import measure as m

CASES = Path(__file__).parent / "cases"
F0 = m.F0
PERIOD = 2.5e-9                                   # 400 MHz clock, one chip
WALK = [0, 7, 0, 1, 2, 3, 4, 5, 6, 7, 5, 3, 1, 6, 2, 4]


def grid(t_end, seed=1, lo=0.3e-12, hi=1.5e-12):
    """Non-uniform time grid 0..t_end with steps drawn in [lo, hi]."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, int(t_end / lo) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


def level_amp(n):
    """Synthetic driver: 0.3 V * sqrt(N), level 0 leaks 5 mV."""
    return 0.3 * math.sqrt(n) if n else 0.005


def stepped_amplitude(t, changes, targets, a_start, tau):
    """Amplitude that moves exponentially (time constant tau) to targets[k] from changes[k]."""
    a = np.full_like(t, a_start)
    now = a_start
    for k, (tc, target) in enumerate(zip(changes, targets)):
        t_next = changes[k + 1] if k + 1 < len(changes) else np.inf
        sel = (t >= tc) & (t < t_next)
        a[sel] = target + (now - target) * np.exp(-(t[sel] - tc) / tau)
        if k + 1 < len(changes):
            now = target + (now - target) * math.exp(-(t_next - tc) / tau)
    return a


# ---------------------------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------------------------

def test_read_ngspice_pairs():
    x, ys = m.read_wrdata(CASES / "ngspice_pairs.txt")
    assert ys.shape == (2, 12) and len(x) == 12
    assert x[1] == pytest.approx(1e-14) and ys[1][1] == pytest.approx(1.053468e-06)


def test_read_ngspice_header_and_single_scale():
    x, ys = m.read_wrdata(CASES / "ngspice_names.txt")
    assert ys.shape == (2, 11) and ys[1][1] == pytest.approx(-1.053468e-05)
    x2, ys2 = m.read_wrdata(CASES / "ngspice_single.txt", single_scale=True)
    assert ys2.shape == (2, 11) and np.array_equal(x, x2)


def test_read_wave_one_vector():
    t, v = m.read_wave(CASES / "ngspice_one.txt")
    assert len(t) == len(v) == 8 and v[2] == pytest.approx(3.15830009e-06)


def test_read_wave_wants_one_vector():
    with pytest.raises(ValueError, match="2 vectors"):
        m.read_wave(CASES / "ngspice_pairs.txt")


def test_missing_file_fails_with_name():
    with pytest.raises(FileNotFoundError, match="no_such_run.txt"):
        m.read_wrdata(CASES / "no_such_run.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("nan.txt", "NaN"),
    ("garbled.txt", "garbled"),
    ("ragged.txt", "columns"),
    ("odd_columns.txt", "even"),
    ("x_mismatch.txt", "differs"),
    ("backwards.txt", "backwards"),
    ("blank_inside.txt", "blank"),
    ("error_text.txt", "no data"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(ValueError, match=message) as err:
        m.read_wrdata(CASES / name)
    assert name in str(err.value)


# ---------------------------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------------------------

def test_tone_amplitude_and_phase_on_nonuniform_grid():
    t = grid(6e-9)
    a, phi = 0.37, 0.7
    v = 0.2 + a * np.cos(2 * np.pi * F0 * t + phi) + 0.05 * np.cos(4 * np.pi * F0 * t)
    z = m.carrier_phasor(t, v, F0, 1e-9, 5e-9)
    assert abs(z) == pytest.approx(a, rel=0.005)
    assert np.angle(z) == pytest.approx(phi, abs=0.01)          # sign of the exponent
    assert m.amplitude(t, v, F0, 1e-9, 5e-9) == pytest.approx(a, rel=0.005)


def test_amplitude_refusals():
    t = grid(3e-9)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="fewer than"):
        m.amplitude(t, v, F0, 1e-9, 1.3e-9)                       # 5 cycles
    with pytest.raises(ValueError, match="outside the data"):
        m.amplitude(t, v, F0, 2e-9, 4e-9)
    with pytest.raises(ValueError, match="outside the data"):
        m.resample(t, v, -1e-9, 1e-9, 100)


@pytest.mark.parametrize("df", [200e6, 400e6])
def test_off_bin_tone_reads_zero_at_carrier_but_full_total_power(df):
    t = grid(41e-9)
    a = 0.01
    v = a * np.cos(2 * np.pi * (F0 + df) * t + 0.4)
    # 84 carrier cycles = 5 ns: the tone has 85 or 86 cycles there, so its carrier bin is empty
    assert m.amplitude(t, v, F0, 10e-9, 10e-9 + 84 / F0) < 0.01 * a
    _, p = m.window_powers(t, v)
    assert np.allclose(p, a * a / 2 / 50, rtol=0.01)
    assert m.total_power_dbm(t, v) == pytest.approx(m.dbm_from_peak(a), abs=0.05)


# ---------------------------------------------------------------------------------------------
# Quiet power
# ---------------------------------------------------------------------------------------------

def growing_tone(t, tau, dbm_at_25ns, f=F0 + 200e6):
    a25 = math.sqrt(2 * 50 * m.dbm_to_w(dbm_at_25ns))
    return a25 * np.exp((t - 25e-9) / tau) * np.cos(2 * np.pi * f * t)


def test_growing_tone_is_extrapolated():
    t = grid(40e-9)
    v = growing_tone(t, 10e-9, -50.7)
    tc, p = m.window_powers(t, v)
    dbm = 10 * np.log10(p / 1e-3)
    assert dbm[np.isclose(tc, 25e-9, rtol=0, atol=1e-12)][0] == pytest.approx(-50.7, abs=0.1)
    assert dbm[np.isclose(tc, 37e-9, rtol=0, atol=1e-12)][0] == pytest.approx(-40.3, abs=0.1)
    expected = -50.7 + 20 * math.log10(math.e) * (1e-6 - 25e-9) / 10e-9    # 796 dBm
    got = m.total_power_dbm(t, v)
    assert got > -40
    assert got == pytest.approx(expected, abs=0.5)


def test_slow_growth_below_the_limit_in_every_window_still_fails():
    t = grid(40e-9)
    v = growing_tone(t, 50e-9, -90.0)
    _, p = m.window_powers(t, v)
    assert 10 * math.log10(p.max() / 1e-3) < -80
    assert m.total_power_dbm(t, v) > -40


def test_decaying_tone_returns_first_window():
    t = grid(40e-9)
    tau = 10e-9
    v = 1e-3 * np.exp(-(t - 20e-9) / tau) * np.cos(2 * np.pi * (F0 + 400e6) * t)
    # flat average of P0 exp(-2 t / tau) over the first 2 ns, P0 = -50 dBm
    expected = -50 + 10 * math.log10(tau / 2 / 2e-9 * (1 - math.exp(-2 * 2e-9 / tau)))
    got = m.total_power_dbm(t, v)
    assert got < -40
    assert got == pytest.approx(expected, abs=0.05)
    assert not m.growth_fit(t, v)[0]


@pytest.mark.parametrize("f", [16.8e9, 16.76e9, 2e9, 0.7e9])
def test_steady_tone_returns_highest_window(f):
    t = grid(40e-9, seed=2)
    noise = 1e-5 * np.random.default_rng(3).standard_normal(len(t))
    v = 0.01 * np.cos(2 * np.pi * f * t + 1.0) + noise
    _, p = m.window_powers(t, v)
    got = m.total_power_dbm(t, v)
    assert got == pytest.approx(10 * math.log10(p.max() / 1e-3), abs=1e-9)
    if f > 10e9:
        assert got == pytest.approx(m.dbm_from_peak(0.01), abs=0.1)


def test_slow_turning_drift_is_not_extrapolated_but_a_growing_tone_is():
    """A slow settling whose slope turns (two exponentials of opposite sign, as the PA's bias
    and temperature settle together) has window variances that rise through the later half;
    it is no oscillation and must not be extrapolated. A growing tone at 1.5 GHz, just
    resolved in 2 ns windows, still is."""
    t = grid(40e-9)
    x = t - 20e-9
    drift = 2e-7 * (np.exp(-x / 18.2e-9) - np.exp(-x / 6.07e-9))     # slope turns at 30 ns
    tc, p = m.window_powers(t, drift)
    assert p[-1] > 3 * p[len(p) // 2]                # the flat window variance rises late
    # read through the flat (not detrended) Hann windows, the same drift fits as a growth
    flat = [m._hann_power(t, drift, a, a + 2e-9, 50.0) for a in tc[len(tc) // 2:] - 1e-9]
    assert all(b > a for a, b in zip(flat, flat[1:]))
    assert not m.growth_fit(t, drift)[0]
    assert m.total_power_dbm(t, drift) == pytest.approx(10 * math.log10(p.max() / 1e-3),
                                                        abs=1e-9)
    tone = growing_tone(t, 10e-9, -90.0, f=1.5e9)
    assert m.growth_fit(t, tone + drift)[0]
    assert m.total_power_dbm(t, tone + drift) > -40


def test_numerical_noise_is_not_extrapolated():
    t = grid(40e-9, seed=4)
    v = 1e-9 * np.random.default_rng(5).standard_normal(len(t))
    assert m.total_power_dbm(t, v) < -150


def test_flat_output_fails():
    t = grid(40e-9)
    with pytest.raises(ValueError, match="zero variance"):
        m.total_power_dbm(t, np.full_like(t, 0.3))


# ---------------------------------------------------------------------------------------------
# Envelope and 10-90 % time
# ---------------------------------------------------------------------------------------------

def test_t1090_linear_ramp_rising_and_falling():
    tenv = np.linspace(0, 2e-9, 2001)
    ramp = np.clip((tenv - 0.5e-9) / 300e-12, 0, 1)
    rise = 0.2 + 0.8 * ramp
    fall = 1.0 - 0.8 * ramp
    assert m.t1090(tenv, rise, 0, 2e-9, 0.2, 1.0) == pytest.approx(240e-12, rel=1e-6)
    assert m.t1090(tenv, fall, 0, 2e-9, 1.0, 0.2) == pytest.approx(240e-12, rel=1e-6)


def test_t1090_rc_step_is_2p2_tau():
    tau = 150e-12
    tenv = np.sort(np.concatenate((grid(3e-9, seed=6), [1e-9])))
    x = np.where(tenv > 1e-9, 1 - np.exp(-(tenv - 1e-9) / tau), 0.0)
    assert m.t1090(tenv, 0.1 + 0.5 * x, 0, 3e-9, 0.1, 0.6) == pytest.approx(
        math.log(9) * tau, rel=0.005)
    assert m.t1090(tenv, 0.6 - 0.5 * x, 0, 3e-9, 0.6, 0.1) == pytest.approx(
        math.log(9) * tau, rel=0.005)


def test_t1090_swapped_edges_and_bad_steps_fail():
    tenv = np.linspace(0, 2e-9, 2001)
    rise = 0.2 + 0.8 * np.clip((tenv - 0.5e-9) / 300e-12, 0, 1)
    with pytest.raises(ValueError, match="swapped"):
        m.t1090(tenv, rise, 0, 2e-9, 1.0, 0.2)                    # before/after swapped
    with pytest.raises(ValueError, match="swapped"):
        m.t1090(tenv, 1.2 - rise, 0, 2e-9, 0.2, 1.0)              # a fall read as a rise
    with pytest.raises(ValueError, match="never reaches"):
        m.t1090(tenv, rise, 0, 0.7e-9, 0.2, 1.0)                  # window ends mid-step
    with pytest.raises(ValueError, match="late"):
        m.t1090(tenv, rise, 0.55e-9, 2e-9, 0.2, 1.0)              # t_from inside the step
    with pytest.raises(ValueError, match="below"):
        m.t1090(tenv, rise, 0, 2e-9, 0.5, 0.502)                  # no real step


def test_envelope_of_steady_tone_and_ideal_step():
    t = grid(4e-9, seed=7)
    ts = 2e-9
    amp = np.where(t < ts, 0.2, 0.5)
    v = amp * np.cos(2 * np.pi * F0 * t + 2.0) + 0.03 * np.cos(6 * np.pi * F0 * t)
    tenv, env = m.envelope(t, v, F0, 1e-12)
    before = env[(tenv > 0.5e-9) & (tenv < 1.8e-9)]
    after = env[(tenv > 2.2e-9) & (tenv < 3.8e-9)]
    assert np.allclose(before, 0.2, rtol=0.003) and np.allclose(after, 0.5, rtol=0.003)
    # the one-cycle average turns the step into a one-cycle ramp centred on the step
    t50 = m.crossings(tenv, env, 0.35)
    assert len(t50) == 1 and t50[0] == pytest.approx(ts, abs=2e-12)
    assert m.t1090(tenv, env, 1e-9, 3e-9, 0.2, 0.5) == pytest.approx(0.8 / F0, abs=2e-12)


def test_envelope_rc_step_through_demodulation():
    tau = 150e-12
    t = grid(4e-9, seed=8)
    x = np.where(t > 2e-9, 1 - np.exp(-(t - 2e-9) / tau), 0.0)
    v = (0.5 - 0.4 * x) * np.cos(2 * np.pi * F0 * t)
    tenv, env = m.envelope(t, v, F0, 1e-12)
    assert m.t1090(tenv, env, 1e-9, 3.5e-9, 0.5, 0.1) == pytest.approx(
        math.log(9) * tau, rel=0.03)


def test_window_mean_and_peak():
    t = grid(5e-9, seed=13)
    v = 0.7 + 0.2 * np.sin(2 * np.pi * 400e6 * t)                 # 5 ns: two whole periods
    assert m.window_mean(t, v, 0.0, 5e-9) == pytest.approx(0.7, abs=1e-5)
    assert m.window_variance(t, v, 0.0, 5e-9) == pytest.approx(0.02, rel=1e-4)
    assert m.peak_value(t, v, 0.0, 5e-9) == pytest.approx(0.9, abs=1e-5)
    assert m.peak_value(t, v, 1.0e-9, 1.5e-9) < 0.9              # the peak is at 0.625 ns


def test_crossings_rising_and_falling_differ():
    t = grid(5e-9, seed=12)
    corners = np.array([0, 0.1, 0.15, 1.35, 1.4, 2.6, 2.65, 3.85, 3.9, 5.0]) * 1e-9
    clk = np.interp(t, corners, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])   # 50 ps edges
    up = m.crossings(t, clk, 0.6, rising=True)
    down = m.crossings(t, clk, 0.6, rising=False)
    assert np.allclose(up, [0.125e-9, 2.625e-9], atol=0.5e-12)
    assert np.allclose(down, [1.375e-9, 3.875e-9], atol=0.5e-12)


# ---------------------------------------------------------------------------------------------
# Worst-of helpers
# ---------------------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert m.worst([120e-12, 310e-12]) == m.worst([310e-12, 120e-12]) == 310e-12
    assert m.worst([-3.0, -1.0]) == m.worst([-1.0, -3.0]) == -1.0
    with pytest.raises(ValueError):
        m.worst([])
    with pytest.raises(ValueError):
        m.worst([1.0, float("nan")])


def test_chip_err_pct_known_errors_in_both_orders():
    levels = [1, 4, 2, 1, 0]
    amps = [0.99, 2.1, math.sqrt(2) * 1.02, 1.01, 0.5]            # level 0 is not judged
    assert m.chip_err_pct(levels, amps) == pytest.approx(5.0, abs=1e-9)
    assert m.chip_err_pct(levels[::-1], amps[::-1]) == pytest.approx(5.0, abs=1e-9)
    low = [0.99, 1.9, math.sqrt(2) * 1.08, 1.01, 0.5]             # 5 % low, 8 % high
    assert m.chip_err_pct(levels, low) == pytest.approx(8.0, abs=1e-9)
    assert m.chip_err_pct(levels[::-1], low[::-1]) == pytest.approx(8.0, abs=1e-9)


def test_chip_err_pct_needs_level_one():
    with pytest.raises(ValueError, match="level-1"):
        m.chip_err_pct([2, 3, 0], [1.4, 1.7, 0.0])


# ---------------------------------------------------------------------------------------------
# Reading windows placed by the decoder latency
# ---------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def walk():
    """Carrier whose amplitude follows the walk 2 clocks + 0.2 ns after each sampling edge."""
    latency = m.decoder_latency(PERIOD)                           # 5.2 ns
    edges = m.sampling_edges(1.25e-9, PERIOD, len(WALK))
    t = grid(edges[-1] + latency, seed=9)
    amp = stepped_amplitude(t, edges[:-1] + latency, [level_amp(n) for n in WALK],
                            level_amp(0), 100e-12)
    v = amp * np.cos(2 * np.pi * F0 * t + 0.3)
    return t, v, edges, latency


def test_windows_are_late_whole_cycles(walk):
    _, _, edges, latency = walk
    wins = m.chip_windows(edges, latency)
    assert len(wins) == len(WALK)
    for k, (a, b) in enumerate(wins):
        change = edges[k] + latency
        assert b == pytest.approx(edges[k + 1] + latency)          # ends as the next chip starts
        assert a - change >= 1e-9                                  # >= 1 ns after the change
        cycles = (b - a) * F0
        assert cycles == pytest.approx(round(cycles), abs=1e-6) and round(cycles) == 16


def test_walk_windows_read_the_right_levels(walk):
    t, v, edges, latency = walk
    amps = m.chip_amplitudes(t, v, m.chip_windows(edges, latency))
    assert np.allclose(amps, [level_amp(n) for n in WALK], rtol=0.005)
    assert m.chip_err_pct(WALK, amps) < 0.5


def test_walk_windows_without_latency_read_the_wrong_levels(walk):
    t, v, edges, _ = walk
    amps = m.chip_amplitudes(t, v, m.chip_windows(edges, 0.0))
    # two clocks early: chip k reads chip k-2's level (level 0 before the walk)
    seen = [0, 0] + WALK[:-2]
    assert np.allclose(amps, [level_amp(n) for n in seen], rtol=0.005)
    assert m.chip_err_pct(WALK, amps) > 50


def test_levels_bench_windows_read_this_level_not_the_previous():
    codes = list(range(8))
    latency = m.decoder_latency(PERIOD)
    edges = m.sampling_edges(1.25e-9, PERIOD, len(codes), hold=2)  # each code held 2 clocks
    t = grid(edges[-1] + latency, seed=10)
    amp = stepped_amplitude(t, edges[:-1] + latency, [level_amp(n) for n in codes],
                            level_amp(0), 100e-12)
    v = amp * np.cos(2 * np.pi * F0 * t)
    right = m.chip_amplitudes(t, v, m.chip_windows(edges, latency))
    wrong = m.chip_amplitudes(t, v, m.chip_windows(edges, 0.0))
    assert np.allclose(right, [level_amp(n) for n in codes], rtol=0.005)
    assert np.allclose(wrong[1:], [level_amp(n) for n in codes[:-1]], rtol=0.005)


def test_window_too_early_is_refused():
    edges = m.sampling_edges(0.0, PERIOD, 4)
    latency = m.decoder_latency(PERIOD)
    with pytest.raises(ValueError, match="after the lines change"):
        m.chip_windows(edges, latency, fraction=0.8)               # 0.5 ns after the change
    with pytest.raises(ValueError, match="after the lines change"):
        m.chip_windows(edges, latency, fraction=1.0)               # at the change
    with pytest.raises(ValueError, match="after the lines change"):
        m.chip_windows(m.sampling_edges(0.0, 1.5e-9, 4), latency)  # 667 Mchip/s: 0.9 ns


def test_walk_step_times(walk):
    t, v, edges, latency = walk
    wins = m.chip_windows(edges, latency)
    amps = m.chip_amplitudes(t, v, wins)
    tenv, env = m.envelope(t, v, F0, 1e-12)
    steps = m.step_t1090(tenv, env, wins, amps)
    assert len(steps) == 15
    assert np.allclose(steps, math.log(9) * 100e-12, rtol=0.05)
    with pytest.raises(ValueError, match="swapped"):
        m.step_t1090(tenv, env, wins[1:4], amps[1:4][::-1])         # levels in the wrong order


# ---------------------------------------------------------------------------------------------
# Power helpers
# ---------------------------------------------------------------------------------------------

def test_dbm_and_pae():
    assert m.dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-12)  # 1 V peak, 50 ohm: 10 mW
    assert m.dbm_from_peak(math.sqrt(2 * 50 * 1e-5)) == pytest.approx(-20.0, abs=1e-12)
    assert m.dbm_to_w(m.w_to_dbm(3.7e-3)) == pytest.approx(3.7e-3)
    assert m.pae_pct(10e-3, 0.01e-3, 40e-3) == pytest.approx(24.975)
    with pytest.raises(ValueError):
        m.dbm_from_peak(0.0)
    with pytest.raises(ValueError):
        m.pae_pct(10e-3, 0.01e-3, 0.0)


def test_dc_power_over_whole_periods():
    t = grid(11.3e-9, seed=11)                                     # 4.52 clock periods
    i = 0.03 + 0.02 * np.sin(2 * np.pi * 400e6 * t + 0.5)
    assert m.dc_power(t, i, 1.2, 0.0, PERIOD) == pytest.approx(0.036, rel=2e-4)
    vdd = 1.2 + 0.01 * np.sin(2 * np.pi * 400e6 * t + 0.5)         # ripple in phase with i
    assert m.dc_power(t, i, vdd, 0.0, PERIOD) == pytest.approx(0.036 + 1e-4, rel=2e-4)
    with pytest.raises(ValueError, match="-i"):
        m.dc_power(t, -i, 1.2, 0.0, PERIOD)                        # ngspice's sign


def test_figure_line():
    assert m.figure("pout7_dbm", 5.53) == "pout7_dbm = 5.53"
    with pytest.raises(ValueError):
        m.figure("pout7_dbm", float("nan"))
