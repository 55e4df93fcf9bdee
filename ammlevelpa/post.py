"""Figures of the ammlevelpa benches, from the transients their decks write.

Each bench deck writes its transient with ``set wr_singlescale`` and ``set wr_vecnames`` (one
time column, one named column per vector) into the run folder; the sign-off tool runs

    python3 -m ammlevelpa.post BENCH [FOLDER]

after the deck (FOLDER defaults to $SIGNOFF_DIR, else the current folder), and this prints the
bench's figures as ``name = number``. Every reading goes through ammlevelpa/measure.py; a
missing file, a missing vector, a code pin that does not match the schedule below or a reading
that cannot be made stops with a non-zero exit and no figure.

The schedules here are the decks' (benches/levels.sp, benches/walk.sp, benches/trim.sp): the
times are repeated in both places, and each reader checks the deck's code pins against its
schedule at every sampling edge, so the two cannot drift apart unnoticed.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from ammlevelpa import measure as m

F0 = m.F0
T_CLK = 2.5e-9                 # 400 MHz clock, rising edges at k * T_CLK (decks' Vclk)
LINE_DELAY = 0.600e-9          # decoder clock-to-line (cells/decoder_cosim.sp: the routed latest line)
# the decoder samples the code on edge k and its output registers change the lines on edge
# k + 1: latency from the sampling edge is one clock plus the clock-to-line delay
LATENCY = m.decoder_latency(T_CLK, clocks=1, line_delay=LINE_DELAY)
P_IN_W = 1e-5                  # -20 dBm carrier, the available power of the bench's source
# The whole-driver decks start from the operating point with the carrier on and the reset low;
# the co-simulated decoder holds its lines low (level 7, every switch off) until the reset
# reaches them one clock-to-line delay later (cells/decoder_cosim.sp), a start no part sees
# (its reset holds level 0 from power-up). Collector peaks are judged from this time on; the
# samples before it are printed apart (vcpk_start_v).
# 1.5 ns: the reset's level 0 reaches the lines at one clock-to-line delay (0.60 ns), and the
# envelope's fall to level 0 (10-90 % in about 0.2 ns) is over well before
LINES_SETTLED = 1.5e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------------------------

def read_named(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: {name: column}, time."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the deck wrote no transient")
    with open(path, encoding="ascii", errors="replace") as fh:
        head = fh.readline().split()
    if len(head) < 2 or any(m._is_number(tok) for tok in head):
        raise BenchError(f"{path}: first line is not a header of vector names: {head[:4]}")
    t, ys = m.read_wrdata(path, single_scale=True)
    if ys.shape[0] != len(head) - 1:
        raise BenchError(f"{path}: {len(head) - 1} names for {ys.shape[0]} columns")
    return t, {name.lower(): ys[k] for k, name in enumerate(head[1:])}


def col(cols, name, path=""):
    try:
        return cols[name.lower()]
    except KeyError:
        raise BenchError(f"{path}: no vector {name} (have {sorted(cols)[:6]}...)") from None


def inductor_l(cell, inst):
    """Inductance (H) of instance `inst` (an ind_q12) in cells/CELL.sp."""
    path = os.path.join(ROOT, "cells", cell + ".sp")
    text = open(path).read()
    mt = re.search(r"^%s\s+\S+\s+\S+\s+ind_q12\s+l=([0-9.]+)([pnu])\s*$" % re.escape(inst),
                   text, re.M | re.I)
    if not mt:
        raise BenchError(f"{path}: no ind_q12 instance {inst} with a plain l= value")
    return float(mt.group(1)) * {"p": 1e-12, "n": 1e-9, "u": 1e-6}[mt.group(2).lower()]


def ind_r(l_h):
    """Series R of models/ind_q12.lib: Q = 12 at 16.8 GHz, the same at DC."""
    return 2 * math.pi * F0 * l_h / 12


def ind_z(l_h):
    return abs(complex(ind_r(l_h), 2 * math.pi * F0 * l_h))


def bus_at(t, cols, when, path, vdd, pins):
    """The number on a bus of pins (least significant first) just before a sampling edge;
    a pin that is not at a settled logic level there is refused."""
    value = 0
    for b, pin in enumerate(pins):
        v = float(np.interp(when - 0.3e-9, t, col(cols, f"v({pin})", path)))
        if abs(v - vdd / 2) < 0.3 * vdd:
            raise BenchError(f"{path}: {pin} at {v:.3f} V near a sampling edge "
                             f"({when * 1e9:.2f} ns): not a settled logic level")
        value |= (v > vdd / 2) << b
    return value


def code_at(t, cols, when, path, vdd):
    """The 3-bit code on the code pins just before a sampling edge."""
    return bus_at(t, cols, when, path, vdd, [f"code{b}" for b in range(3)])


def check_codes(t, cols, edges, codes, path, vdd):
    for e, c in zip(edges, codes):
        got = code_at(t, cols, e, path, vdd)
        if got != c:
            raise BenchError(f"{path}: code pins read {got} at the edge {e * 1e9:.2f} ns, "
                             f"the schedule says {c}: deck and post script disagree")


def vdd_of(cols, path):
    """Supply voltage from the saved v(vcc) column (the deck's {vdd})."""
    v = col(cols, "v(vcc)", path)
    return float(np.median(v))


def emit(name, value):
    print(m.figure(name, value))


def read_chips(folder, fname, edges, codes):
    """A whole-driver transient: checks its code pins against the schedule (codes sampled on
    edges, code 0 after the last) and reads each chip's output amplitude in its window, placed
    by the decoder's latency. Returns the path, time, columns, vdd, windows and amplitudes."""
    path = os.path.join(folder, fname)
    t, cols = read_named(path)
    vdd = vdd_of(cols, path)
    check_codes(t, cols, edges, list(codes) + [0], path, vdd)
    win = m.chip_windows(edges, LATENCY)
    amps = m.chip_amplitudes(t, col(cols, "v(rf_out)", path), win)
    return path, t, cols, vdd, win, amps


# ----------------------------------------------------------------------------------------------
# levels
# ----------------------------------------------------------------------------------------------
# benches/levels.sp: slots 0, 1, 2, 2', 3, 3', ... 7, 7' (N' = level N at trim code 8, held
# 1 clock; the others at trim code 7, held 2 clocks), then 7T (level 7 at the trimmed code, 2
# clocks), 0, 7T, 0, 7 (1 clock each), sampled on the edges below; code 0 after.
LEVELS_EDGES = [5e-9, 10e-9, 15e-9, 20e-9, 22.5e-9, 27.5e-9, 30e-9, 35e-9, 37.5e-9, 42.5e-9,
                45e-9, 50e-9, 52.5e-9, 57.5e-9, 60e-9, 65e-9, 67.5e-9, 70e-9, 72.5e-9, 75e-9]
LEVELS_CODES = [0, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7, 7, 0, 7, 0, 7]
LEVELS_MAIN = [0, 1, 2, 4, 6, 8, 10, 12]      # slot of level N at trim code 7, N = 0..7
LEVELS_TRIM8 = {2: 3, 3: 5, 4: 7, 5: 9, 6: 11, 7: 13}   # slot of level N at trim code 8
# the four readings of level 7: (name, slot, level 7's trim code there: 7, 8 or "t" = trimmed)
LEVELS_L7 = (("code7", 12, 7), ("trimmed", 14, "t"), ("trimmed_after0", 16, "t"),
             ("code7_after0", 18, 7))
STAGES = (("pd1", "xdut.xrf.xpd1.e", "v(xdut.xrf.n1)"),
          ("pd2", "xdut.xrf.xpd2.e", "v(xdut.xrf.n2)"),
          ("pd3", "xdut.xrf.xpd3.e", "v(xdut.xrf.n3)"))
LEVELS_COLLECTORS = ("v(xdut.xrf.n1)", "v(xdut.xrf.n2)", "v(xdut.xrf.n3)", "v(xdut.xrf.xpa.c)")


def read_codes_file(folder):
    """The trim codes the command found for this corner's part (codes.txt): {N: code}."""
    path = os.path.join(folder, "codes.txt")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the command wrote no trim codes")
    return parse_codes(open(path).read())


def level7_trim_at(t, cols, when, path, vdd):
    """Level 7's 4-bit trim code on the trim pins 20..23 just before a sampling edge."""
    return bus_at(t, cols, when, path, vdd, [f"trim{20 + b}" for b in range(4)])


def levels(folder):
    path, t, cols, vdd, wall, aall = read_chips(folder, "levels.txt", LEVELS_EDGES, LEVELS_CODES)
    codes = read_codes_file(folder)
    for n in range(2, 8):
        emit(f"trim{n}", codes[n])
    want = {12: 7, 13: 8, 14: codes[7], 16: codes[7], 18: 7}
    for k, c in want.items():
        got = level7_trim_at(t, cols, LEVELS_EDGES[k], path, vdd)
        if got != c:
            raise BenchError(f"{path}: level 7's trim pins read code {got} at the edge "
                             f"{LEVELS_EDGES[k] * 1e9:.2f} ns, the schedule says {c}")
    win = [wall[k] for k in LEVELS_MAIN]
    amps = [aall[k] for k in LEVELS_MAIN]
    for n in range(8):
        emit(f"p{n}_dbm", m.dbm_from_peak(amps[n]))
    emit("off_db", 20 * math.log10(amps[1] / amps[0]))
    for n in range(1, 8):
        emit(f"ratio{n}", amps[n] / amps[1])
    emit("untrimmed_err_pct", m.worst(
        [abs(100 * (amps[n] / amps[1] / math.sqrt(n) - 1)) for n in range(2, 8)]))
    # the same part's untrimmed ratios from the trim sweep (27 C, 1.2 V, no decoder): at the
    # typical corner both read the same circuit at the same conditions
    _, _, _, samps, _, _ = read_sweep(os.path.join(folder, "sweep0.txt"), vdd=1.2)
    emit("sweep_ratio_diff_pct", m.worst(
        [abs(100 * ((samps[n] / samps[1]) / (amps[n] / amps[1]) - 1)) for n in range(2, 8)]))

    icc = -col(cols, "i(vcc)", path)
    iddd = -col(cols, "i(vddd)", path)
    coll = [col(cols, c, path) for c in LEVELS_COLLECTORS]
    # level 7: four readings; power and PAE are judged at the worst of them
    pouts, paes = [], []
    for name, k, _ in LEVELS_L7:
        a, b = wall[k]
        p = m.dbm_from_peak(aall[k])
        pdc = (m.window_mean(t, icc, a, b) + m.window_mean(t, iddd, a, b)) * vdd
        pae = m.pae_pct(m.dbm_to_w(p), P_IN_W, pdc)
        emit(f"p7_{name}_dbm", p)
        emit(f"pae7_{name}_pct", pae)
        emit(f"vcpk7_{name}_v", m.worst([m.peak_value(t, c, a, b) for c in coll]))
        pouts.append(p)
        paes.append(pae)
    emit("pout7_dbm", min(pouts))
    emit("pae7_pct", min(paes))
    # the highest collector voltage of any HBT over every sample of the run, steps included,
    # from the moment the reset's level 0 has reached the lines (see LINES_SETTLED); the
    # samples before it are printed apart
    emit("vcpk7_v", m.worst([m.peak_value(t, c, LINES_SETTLED, t[-1]) for c in coll]))
    emit("vcpk_start_v", m.worst([m.peak_value(t, c, t[0], LINES_SETTLED) for c in coll]))

    # level 7 after level 6 at code 7: stage currents, swings, DC power over one whole clock
    t0, t1 = win[7]
    change7 = LEVELS_EDGES[LEVELS_MAIN[7]] + LATENCY
    pdc = m.dc_power(t, icc, vdd, change7 + T_CLK, T_CLK, t1)
    # vddd follows vdd at every locked corner (the decks' {vddd} is the corner's vdd), so the
    # decoder supply's current is taken at vdd
    pdd = m.dc_power(t, iddd, vdd, change7 + T_CLK, T_CLK, t1)
    emit("pdc7_mw", 1e3 * (pdc + pdd))
    emit("pdc7_vcc_mw", 1e3 * pdc)
    for name, enode, cnode in STAGES:
        le = inductor_l(name, "XLe")
        ve = col(cols, f"v({enode})", path)
        i_dc = m.window_mean(t, ve, t0, t1) / ind_r(le)
        i_ac = m.amplitude(t, ve, F0, t0, t1) / ind_z(le)
        emit(f"i_{name}_ma", 1e3 * i_dc)
        emit(f"iswing_{name}_pct", 100 * i_ac / i_dc)
        emit(f"swing_{name}_v", m.amplitude(t, col(cols, cnode, path), F0, t0, t1))
    # the PA's current from the DC drop across its choke (vf: the choke's supply end, after
    # the DC feed resistor); the collector's whole DC drop below vdd is printed too
    lch = inductor_l("pa", "XLch")
    vc = m.window_mean(t, col(cols, "v(xdut.xrf.xpa.c)", path), t0, t1)
    vf = m.window_mean(t, col(cols, "v(xdut.xrf.xpa.vf)", path), t0, t1)
    emit("choke_drop_mv", 1e3 * (vdd - vc))
    emit("i_pa_ma", 1e3 * (vf - vc) / ind_r(lch))
    emit("swing_pa_v", m.amplitude(t, col(cols, "v(xdut.xrf.xpa.c)", path), F0, t0, t1))

    # trim LSB of each level at code 7: the step from code 7 to code 8 (architecture, R4)
    for n, k in LEVELS_TRIM8.items():
        emit(f"lsb{n}_pct", 100 * (1 - aall[k] / amps[n]))


# ----------------------------------------------------------------------------------------------
# walk
# ----------------------------------------------------------------------------------------------
# benches/walk.sp: chip k's code changes at 3.75 + 2.5 k ns and is sampled at 5 + 2.5 k ns;
# code 0 follows, sampled at 45 ns.
WALK = [0, 7, 0, 1, 2, 3, 4, 5, 6, 7, 5, 3, 1, 6, 2, 4]
WALK_EDGES = [5e-9 + 2.5e-9 * k for k in range(len(WALK) + 1)]


def check_trim_pins(t, cols, codes, path, vdd):
    """Every trim pin at the middle of the run against the codes {N: code} (static pins)."""
    mid = 0.5 * (t[0] + t[-1])
    for n in range(2, 8):
        for b in range(4):
            v = float(np.interp(mid, t, col(cols, f"v(trim{(n - 2) * 4 + b})", path)))
            if (v > vdd / 2) != bool((codes[n] >> b) & 1) or abs(v - vdd / 2) < 0.3 * vdd:
                raise BenchError(f"{path}: trim pin {(n - 2) * 4 + b} reads {v:.3f} V, not bit "
                                 f"{b} of level {n}'s code {codes[n]}")


def walk(folder):
    codes = read_codes_file(folder)
    path, t, cols, vdd, win, amps = read_chips(folder, "walk.txt", WALK_EDGES, WALK)
    check_trim_pins(t, cols, {n: 7 for n in range(2, 8)}, path, vdd)
    out = col(cols, "v(rf_out)", path)
    for k, a in enumerate(amps):
        emit(f"chip{k}_mv", 1e3 * a)
    for k, (a, b) in enumerate(win):
        if WALK[k] >= 1:
            emit(f"chip{k}_drift_pct", m.drift_pct(t, out, F0, a, b))
    emit("chip_err_pct", m.chip_err_pct(WALK, amps))
    tenv, env = m.envelope(t, out, F0, t0=win[0][0] - 1e-9, t1=t[-1])
    steps = m.step_t1090(tenv, env, win, amps)
    for k, s_ in enumerate(steps):
        emit(f"step{k + 1}_ps", 1e12 * s_)
    emit("t1090_ps", 1e12 * m.worst(steps))
    coll = ["v(xdut.xrf.n1)", "v(xdut.xrf.n2)", "v(xdut.xrf.n3)", "v(xdut.xrf.xpa.c)"]
    peaks = [m.peak_value(t, col(cols, c, path), LINES_SETTLED, t[-1]) for c in coll]
    # the trimmed walk: the same part at the codes the trim procedure gave
    for n in range(2, 8):
        emit(f"trim{n}", codes[n])
    patht, tt, colst, vddt, wint, ampst = read_chips(folder, "walk_trimmed.txt", WALK_EDGES, WALK)
    check_trim_pins(tt, colst, codes, patht, vddt)
    outt = col(colst, "v(rf_out)", patht)
    for k, a in enumerate(ampst):
        emit(f"chip{k}_trimmed_mv", 1e3 * a)
    drifts = [m.drift_pct(tt, outt, F0, a, b) for k, (a, b) in enumerate(wint) if WALK[k] >= 1]
    emit("drift_trimmed_pct", m.worst([abs(d) for d in drifts]))
    emit("chip_err_trimmed_pct", m.chip_err_pct(WALK, ampst))
    peaks += [m.peak_value(tt, col(colst, c, patht), LINES_SETTLED, tt[-1]) for c in coll]
    emit("vcpk_walk_v", m.worst(peaks))


# ----------------------------------------------------------------------------------------------
# stab
# ----------------------------------------------------------------------------------------------
# benches/stab.sp: nine states (levels 0..7 at trim code 7, level 7 at trim 0). For state K,
# spaK.txt holds the ten port voltages with the odd ports driven (1 V behind 50 ohm) and spbK.txt
# with the even ports driven; block k has ports 2k+1 and 2k+2.
STAB_BLOCKS = ("pd1", "pd2", "pd3", "pa", "chain")
STAB_STATES = 9
STAB_F = (0.5e9, 60e9)


def read_ac(path, nvec):
    """ngspice wrdata of complex vectors: per vector the columns x, real, imaginary."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the deck wrote no AC sweep")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable AC file: {exc}") from None
    if a.shape[0] < 10 or a.shape[1] != 3 * nvec:
        raise BenchError(f"{path}: {a.shape[1]} columns for {nvec} complex vectors "
                         f"({a.shape[0]} rows)")
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: NaN or inf in the AC sweep")
    f = a[:, 0]
    for k in range(nvec):
        if not np.allclose(a[:, 3 * k], f):
            raise BenchError(f"{path}: frequency columns differ")
    return f, a[:, 1::3] + 1j * a[:, 2::3]


def sparams(fa, va, fb, vb, k):
    """S11, S12, S21, S22 of block k from the two sweeps (1 V EMF behind 50 ohm)."""
    if fa.shape != fb.shape or not np.allclose(fa, fb):
        raise BenchError("the two AC sweeps have different frequencies")
    p1, p2 = 2 * k, 2 * k + 1
    return 2 * va[:, p1] - 1, 2 * vb[:, p1], 2 * va[:, p2], 2 * vb[:, p2] - 1


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu (> 1: unconditionally stable)."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def stab(folder):
    least = {b: np.inf for b in STAB_BLOCKS}
    where = {}
    for i in range(STAB_STATES):
        path = os.path.join(folder, f"spa{i}.txt")
        f, va = read_ac(path, 2 * len(STAB_BLOCKS))
        fb, vb = read_ac(os.path.join(folder, f"spb{i}.txt"), 2 * len(STAB_BLOCKS))
        if f[0] > STAB_F[0] * 1.001 or f[-1] < STAB_F[1] * 0.999:
            raise BenchError(f"{path}: sweep {f[0]:.3g}..{f[-1]:.3g} Hz does not cover "
                             f"{STAB_F[0]:.3g}..{STAB_F[1]:.3g} Hz")
        for k, b in enumerate(STAB_BLOCKS):
            mu = mu_factor(*sparams(f, va, fb, vb, k))
            j = int(np.argmin(mu))
            if mu[j] < least[b]:
                least[b], where[b] = float(mu[j]), (i, f[j])
    for b in STAB_BLOCKS:
        emit(f"mu_{b}", least[b])
        emit(f"mu_{b}_ghz", where[b][1] / 1e9)
    emit("mu_chain_state", where["chain"][0])
    emit("mu_min", min(least.values()))


# ----------------------------------------------------------------------------------------------
# quiet
# ----------------------------------------------------------------------------------------------
# benches/quiet.sp: ten states (levels 0..7 at trim code 7, level 7 at trim 0, each from the
# operating point; then level 7 at trim 0 from an unpowered start), each a 40 ns transient
# with a carrier burst, written to quietK.txt.
QUIET_STATES = 10
QUIET_POWER_UP = 9           # the state that starts unpowered: its bias is not settled
QUIET_BURST_START = 0.9e-9   # the carrier burst starts (the run starts from the operating point)
QUIET_BURST_END = 4e-9       # the carrier burst ends, the lines change, then the kicks


def quiet(folder):
    powers, shifts = [], []
    for i in range(QUIET_STATES):
        path = os.path.join(folder, f"quiet{i}.txt")
        t, cols = read_named(path)
        env = col(cols, "v(env)", path)
        if np.max(np.abs(env[t >= QUIET_BURST_END])) > 1e-9 or np.max(env) < 0.999:
            raise BenchError(f"{path}: the carrier burst is not on before {QUIET_BURST_END} s "
                             "and off after it: deck and post script disagree")
        p = m.total_power_dbm(t, col(cols, "v(rf_out)", path))
        emit(f"pout{i}_dbm", p)
        powers.append(p)
        # the PA's bias just before the burst (the operating point) against its value at the
        # end of the window: the run starts settled and returns there (not the power-up
        # state, whose bias starts at 0 and is still rising at 40 ns)
        vb4 = col(cols, "v(xdut.vb4)", path)
        if i == QUIET_POWER_UP:
            continue
        shifts.append(abs(float(np.interp(QUIET_BURST_START, t, vb4)) - m.window_mean(
            t, vb4, 38e-9, 40e-9)))
    emit("vb4_settle_mv", 1e3 * m.worst(shifts))
    emit("pout_dbm", m.worst(powers))


# ----------------------------------------------------------------------------------------------
# sweep, meter, trim
# ----------------------------------------------------------------------------------------------
# benches/sweep.sp: level 1 from 0 to 3.5 ns, then levels 2..7 for TL each, the lines changing
# (through their sources, no decoder) at 3.5 ns + TL (N - 2); each level is read in the last 20
# carrier cycles of its slot. benches/trim.sp runs it at 27 C, 1.2 V at code 7 with TL = 4 ns
# (sweep0.txt, the procedure's input), then at the trimmed codes under the four conditions
# below with TL = 2.5 ns (sweep1..4.txt); benches/trim_sweep.sp runs the first of these.
SWEEP_T0 = 3.5e-9
SWEEP_TL = 4e-9                # the procedure's input
SWEEP_TL_CHECK = 2.5e-9        # the trimmed checks
SWEEP_READ = 20                # carrier cycles read at the end of each slot
TRIM_CONDITIONS = ((1.14, 0), (1.14, 85), (1.26, 0), (1.26, 85))   # (vdd, temp C)
COLLECTORS = ("v(xdut.n1)", "v(xdut.n2)", "v(xdut.n3)", "v(xdut.xpa.c)")


def sweep_slot(n, tl=None):
    """Start and end (s) of level n's slot in a sweep whose later levels are held tl each."""
    tl = SWEEP_TL if tl is None else tl
    if not 1 <= n <= 7:
        raise ValueError(f"no level {n} in the sweep")
    start = 0.0 if n == 1 else SWEEP_T0 + tl * (n - 2)
    return start, SWEEP_T0 + tl * (n - 1)


def sweep_window(n, tl=None):
    end = sweep_slot(n, tl)[1]
    return end - SWEEP_READ / F0, end


def parse_codes(text):
    """The trim procedure's output, six lines 'trimN = CODE': {N: code}."""
    codes = {}
    for line in text.strip().split("\n"):
        mt = re.fullmatch(r"\s*trim([2-7])\s*=\s*(\d+)\s*", line)
        if not mt or int(mt.group(1)) in codes or not 0 <= int(mt.group(2)) <= 15:
            raise BenchError(f"not a line of the trim procedure's output: {line!r}")
        codes[int(mt.group(1))] = int(mt.group(2))
    if sorted(codes) != list(range(2, 8)):
        raise BenchError(f"the trim procedure's output names levels {sorted(codes)}, not 2..7")
    return codes


def read_sweep(path, codes=None, vdd=None, tl=None):
    """A sweep's transient: checks the lines against the schedule and the trim codes (code 7 on
    every level unless given) and, if given, the supply; returns (t, cols, vdd, amps, drift,
    meter) with amps[n] the carrier amplitude (V), drift[n] its change over the read window (%)
    and meter[n] the total power (W, variance / 50 ohm) of level n = 1..7."""
    t, cols = read_named(path)
    got_vdd = vdd_of(cols, path)
    if vdd is not None and abs(got_vdd - vdd) > 1e-3:
        raise BenchError(f"{path}: supply {got_vdd:.4f} V, the schedule says {vdd} V")
    codes = codes or {n: 7 for n in range(2, 8)}
    for n in range(1, 8):
        a, b = sweep_window(n, tl)
        mid = 0.5 * (a + b)
        high = {f"v(t{k})": n <= k for k in range(1, 7)}
        for m_ in range(2, 8):
            for bit in range(4):
                high[f"v(g{(m_ - 2) * 4 + bit})"] = m_ == n and bool((codes[m_] >> bit) & 1)
        for name, want in high.items():
            v = float(np.interp(mid, t, col(cols, name, path)))
            if (v > got_vdd / 2) != want or abs(v - got_vdd / 2) < 0.3 * got_vdd:
                raise BenchError(f"{path}: line {name} reads {v:.3f} V in level {n}'s window, "
                                 f"not {'high' if want else 'low'}: deck and post script "
                                 "disagree")
    out = col(cols, "v(rf_out)", path)
    amps, drift, meter_w = {}, {}, {}
    for n in range(1, 8):
        a, b = sweep_window(n, tl)
        amps[n] = m.amplitude(t, out, F0, a, b)
        drift[n] = m.drift_pct(t, out, F0, a, b)
        meter_w[n] = m.window_variance(t, out, a, b) / m.R_LOAD
    return t, cols, got_vdd, amps, drift, meter_w


def meter(sweep_path, csv_path):
    """The power meter's reading of each held level of an untrimmed sweep: the total power in
    its read window, written as the trim procedure's input (header level,power_dbm)."""
    _, _, _, _, _, meter_w = read_sweep(sweep_path)
    rows = ["level,power_dbm"] + [f"{n},{m.w_to_dbm(meter_w[n]):.6f}" for n in range(1, 8)]
    with open(csv_path, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def ratio_errors(amps):
    """|A_N / A_1 / sqrt(N) - 1| in percent, N = 2..7."""
    return {n: abs(100 * (amps[n] / amps[1] / math.sqrt(n) - 1)) for n in range(2, 8)}


def trim(folder):
    """benches/trim.sp: the untrimmed sweep, the procedure's codes, the four trimmed sweeps."""
    path0 = os.path.join(folder, "sweep0.txt")
    _, _, _, amps0, drift0, meter0 = read_sweep(path0, vdd=1.2)
    csv = os.path.join(folder, "levels.csv")
    # the procedure's input as the deck wrote it must be this sweep's reading, and the codes
    # the deck used must be the procedure's answer to it
    with open(csv) as fh:
        wrote = fh.read()
    mine = os.path.join(folder, "levels.check.csv")
    meter(path0, mine)
    if open(mine).read() != wrote:
        raise BenchError(f"{csv} is not the power meter's reading of {path0}")
    res = subprocess.run([sys.executable, "-m", "ammlevelpa.trim", csv], capture_output=True,
                         text=True, cwd=folder, env=dict(os.environ, PYTHONPATH=ROOT))
    if res.returncode != 0:
        raise BenchError("the trim procedure refused this part: " + res.stderr.strip())
    codes = parse_codes(res.stdout)
    for n in range(2, 8):
        emit(f"trim{n}", codes[n])
    err0 = ratio_errors(amps0)
    for n in range(2, 8):
        emit(f"ratio{n}", amps0[n] / amps0[1])
    emit("untrimmed_err_pct", m.worst(list(err0.values())))
    emit("meter_dft_pct", m.worst([abs(100 * (math.sqrt(meter0[n] / meter0[1])
                                              / (amps0[n] / amps0[1]) - 1))
                                   for n in range(2, 8)]))
    drifts = list(drift0.values())
    worst_err = []
    for k, (vdd, temp) in enumerate(TRIM_CONDITIONS, start=1):
        path = os.path.join(folder, f"sweep{k}.txt")
        t, cols, _, amps, drift, _ = read_sweep(path, codes, vdd, SWEEP_TL_CHECK)
        drifts += list(drift.values())
        err = m.worst(list(ratio_errors(amps).values()))
        worst_err.append(err)
        tag = f"{round(vdd * 100)}v_{temp}c"
        emit(f"ratio_err_{tag}_pct", err)
        a, b = sweep_window(7, SWEEP_TL_CHECK)
        p7 = m.dbm_from_peak(amps[7])
        emit(f"p7_{tag}_dbm", p7)
        s0, s1 = sweep_slot(7, SWEEP_TL_CHECK)
        emit(f"vcpk7_{tag}_v", m.worst([m.peak_value(t, col(cols, c, path), s0, s1)
                                        for c in COLLECTORS]))
        pdc = m.window_mean(t, -col(cols, "i(vcc)", path), a, b) * vdd
        emit(f"pae7_{tag}_pct", m.pae_pct(m.dbm_to_w(p7), P_IN_W, pdc))
    emit("drift_pct", m.worst([abs(d) for d in drifts]))
    emit("ratio_err_pct", m.worst(worst_err))


def mc_table(folder):
    """A table of the trim bench's samples under `folder` (signoff sim's spec/trim): each seed's
    trim codes, untrimmed and trimmed ratio errors, trimmed level-7 power, collector peak and
    PAE at the four conditions, read from the figures its run printed (command.log)."""
    runs = sorted((d for d in os.listdir(folder) if re.search(r"_sample_(\d+)$", d)),
                  key=lambda d: int(d.rsplit("_", 1)[1]))
    if not runs:
        raise BenchError(f"{folder}: no sample runs of the trim bench")
    cols = ["trim2", "trim3", "trim4", "trim5", "trim6", "trim7", "untrimmed_err_pct",
            "ratio_err_pct"]
    print("| seed | " + " | ".join(cols) + " | p7 dBm (min) | vcpk7 V (max) | pae7 % (min) |")
    print("|" + "---|" * (len(cols) + 4))
    for d in runs:
        path = os.path.join(folder, d, "command.log")
        try:
            text = open(path).read()
        except OSError:
            raise BenchError(f"{path}: the sample left no figures") from None
        fig = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
        missing = [c for c in cols if c not in fig]
        if missing:
            raise BenchError(f"{path}: no {missing[0]}: the sample failed")
        tags = [f"{round(v * 100)}v_{t}c" for v, t in TRIM_CONDITIONS]
        print(f"| {d.rsplit('_', 1)[1]} | " + " | ".join(
            f"{fig[c]:.0f}" if c.startswith("trim") else f"{fig[c]:.2f}" for c in cols)
            + f" | {min(fig[f'p7_{t}_dbm'] for t in tags):.2f}"
            + f" | {max(fig[f'vcpk7_{t}_v'] for t in tags):.3f}"
            + f" | {min(fig[f'pae7_{t}_pct'] for t in tags):.2f} |")


# ----------------------------------------------------------------------------------------------

BENCHES = {"levels": levels, "walk": walk, "stab": stab, "quiet": quiet, "trim": trim}


def main(argv):
    if len(argv) == 3 and argv[1] == "mc":
        try:
            mc_table(argv[2])
        except (BenchError, OSError) as exc:
            sys.stderr.write(f"ammlevelpa.post mc: {exc}\n")
            return 1
        return 0
    if len(argv) == 4 and argv[1] == "meter":
        try:
            meter(argv[2], argv[3])
        except (BenchError, ValueError, FileNotFoundError, OSError) as exc:
            sys.stderr.write(f"ammlevelpa.post meter: {exc}\n")
            return 1
        return 0
    if len(argv) < 2 or argv[1] not in BENCHES:
        sys.stderr.write("usage: python3 -m ammlevelpa.post {%s} [FOLDER]\n"
                         "       python3 -m ammlevelpa.post meter SWEEP.txt LEVELS.csv\n"
                         % "|".join(sorted(BENCHES)))
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        BENCHES[argv[1]](folder)
    except (BenchError, ValueError, FileNotFoundError, OSError) as exc:
        sys.stderr.write(f"ammlevelpa.post {argv[1]}: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
