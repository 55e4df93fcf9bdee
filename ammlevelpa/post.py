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
import sys

import numpy as np

from ammlevelpa import measure as m

F0 = m.F0
T_CLK = 2.5e-9                 # 400 MHz clock, rising edges at k * T_CLK (decks' Vclk)
LINE_DELAY = 0.19e-9           # decoder clock-to-line (cells/decoder_cosim.sp)
# the decoder samples the code on edge k and its output registers change the lines on edge
# k + 1: latency from the sampling edge is one clock plus the clock-to-line delay
LATENCY = m.decoder_latency(T_CLK, clocks=1, line_delay=LINE_DELAY)
P_IN_W = 1e-5                  # -20 dBm carrier, the available power of the bench's source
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


def code_at(t, cols, when, path, vdd):
    """The 3-bit code on the code pins just before a sampling edge."""
    code = 0
    for b in range(3):
        v = float(np.interp(when - 0.3e-9, t, col(cols, f"v(code{b})", path)))
        if abs(v - vdd / 2) < 0.3 * vdd:
            raise BenchError(f"{path}: code{b} at {v:.3f} V near a sampling edge "
                             f"({when * 1e9:.2f} ns): not a settled logic level")
        code |= (v > vdd / 2) << b
    return code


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
# 1 clock; the others at trim code 7, held 2 clocks), sampled on the edges below; code 0 after.
LEVELS_EDGES = [5e-9, 10e-9, 15e-9, 20e-9, 22.5e-9, 27.5e-9, 30e-9, 35e-9, 37.5e-9, 42.5e-9,
                45e-9, 50e-9, 52.5e-9, 57.5e-9, 60e-9]
LEVELS_CODES = [0, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7]
LEVELS_MAIN = [0, 1, 2, 4, 6, 8, 10, 12]      # slot of level N at trim code 7, N = 0..7
LEVELS_TRIM8 = {2: 3, 3: 5, 4: 7, 5: 9, 6: 11, 7: 13}   # slot of level N at trim code 8
STAGES = (("pd1", "xdut.xrf.xpd1.e", "v(xdut.xrf.n1)"),
          ("pd2", "xdut.xrf.xpd2.e", "v(xdut.xrf.n2)"),
          ("pd3", "xdut.xrf.xpd3.e", "v(xdut.xrf.n3)"))


def levels(folder):
    path, t, cols, vdd, wall, aall = read_chips(folder, "levels.txt", LEVELS_EDGES, LEVELS_CODES)
    win = [wall[k] for k in LEVELS_MAIN]
    amps = [aall[k] for k in LEVELS_MAIN]
    for n in range(8):
        emit(f"p{n}_dbm", m.dbm_from_peak(amps[n]))
    a7 = amps[7]
    emit("pout7_dbm", m.dbm_from_peak(a7))
    emit("off_db", 20 * math.log10(amps[1] / amps[0]))
    for n in range(1, 8):
        emit(f"ratio{n}", amps[n] / amps[1])
    emit("untrimmed_err_pct", m.worst(
        [abs(100 * (amps[n] / amps[1] / math.sqrt(n) - 1)) for n in range(2, 8)]))

    # level 7: collector peaks, swings, currents, DC power over one whole clock period
    t0, t1 = win[7]
    coll = ["v(xdut.xrf.n1)", "v(xdut.xrf.n2)", "v(xdut.xrf.n3)", "v(xdut.xrf.xpa.c)"]
    emit("vcpk7_v", m.worst([m.peak_value(t, col(cols, c, path), t0, t1) for c in coll]))
    change7 = LEVELS_EDGES[LEVELS_MAIN[7]] + LATENCY
    icc = -col(cols, "i(vcc)", path)
    iddd = -col(cols, "i(vddd)", path)
    pdc = m.dc_power(t, icc, vdd, change7 + T_CLK, T_CLK, t1)
    # vddd follows vdd at every locked corner (the decks' {vddd} is the corner's vdd), so the
    # decoder supply's current is taken at vdd
    pdd = m.dc_power(t, iddd, vdd, change7 + T_CLK, T_CLK, t1)
    emit("pdc7_mw", 1e3 * (pdc + pdd))
    emit("pdc7_vcc_mw", 1e3 * pdc)
    pout7 = m.dbm_to_w(m.dbm_from_peak(a7))
    emit("pae7_pct", m.pae_pct(pout7, P_IN_W, pdc + pdd))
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


def walk(folder):
    path, t, cols, vdd, win, amps = read_chips(folder, "walk.txt", WALK_EDGES, WALK)
    out = col(cols, "v(rf_out)", path)
    for k, a in enumerate(amps):
        emit(f"chip{k}_mv", 1e3 * a)
    emit("chip_err_pct", m.chip_err_pct(WALK, amps))
    tenv, env = m.envelope(t, out, F0, t0=win[0][0] - 1e-9, t1=t[-1])
    steps = m.step_t1090(tenv, env, win, amps)
    for k, s in enumerate(steps):
        emit(f"step{k + 1}_ps", 1e12 * s)
    emit("t1090_ps", 1e12 * m.worst(steps))
    coll = ["v(xdut.xrf.n1)", "v(xdut.xrf.n2)", "v(xdut.xrf.n3)", "v(xdut.xrf.xpa.c)"]
    start = WALK_EDGES[0] + LATENCY
    emit("vcpk_walk_v", m.worst([m.peak_value(t, col(cols, c, path), start, t[-1])
                                 for c in coll]))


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
# benches/quiet.sp: nine states (levels 0..7 at trim code 7, level 7 at trim 0), each a 40 ns
# transient after the power-up kick, written to quietK.txt.
QUIET_STATES = 9


def quiet(folder):
    powers = []
    for i in range(QUIET_STATES):
        path = os.path.join(folder, f"quiet{i}.txt")
        t, cols = read_named(path)
        p = m.total_power_dbm(t, col(cols, "v(rf_out)", path))
        emit(f"pout{i}_dbm", p)
        powers.append(p)
    emit("pout_dbm", m.worst(powers))


# ----------------------------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------------------------
# benches/trim.sp: level 7 until 3 ns, then levels 1..7, the lines changing (through their
# sources, no decoder) at 3 + 1.5 (N - 1) ns; each level read in the last 0.6 ns of its slot.
TRIM_CHANGES = [3e-9 + 1.5e-9 * k for k in range(8)]
TRIM_SETTLE = 0.9e-9


def trim(folder):
    path = os.path.join(folder, "trim.txt")
    t, cols = read_named(path)
    vdd = vdd_of(cols, path)
    # the line pattern: t1 high only at level 1, t6 high at levels 1..6
    for k, n in enumerate(range(1, 8)):
        mid = TRIM_CHANGES[k] + 0.75e-9
        t1 = float(np.interp(mid, t, col(cols, "v(t1)", path))) > vdd / 2
        t6 = float(np.interp(mid, t, col(cols, "v(t6)", path))) > vdd / 2
        if (t1, t6) != (n <= 1, n <= 6):
            raise BenchError(f"{path}: lines t1, t6 read {t1}, {t6} at {mid * 1e9:.2f} ns, "
                             f"not level {n}: deck and post script disagree")
    win = m.chip_windows(TRIM_CHANGES, 0.0, settle=TRIM_SETTLE)
    amps = m.chip_amplitudes(t, col(cols, "v(rf_out)", path), win)
    for n in range(1, 8):
        emit(f"ratio{n}", amps[n - 1] / amps[0])
    emit("p7_dbm", m.dbm_from_peak(amps[6]))
    emit("untrimmed_err_pct", m.worst(
        [abs(100 * (amps[n - 1] / amps[0] / math.sqrt(n) - 1)) for n in range(2, 8)]))


# ----------------------------------------------------------------------------------------------

BENCHES = {"levels": levels, "walk": walk, "stab": stab, "quiet": quiet, "trim": trim}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        sys.stderr.write("usage: python3 -m ammlevelpa.post {%s} [FOLDER]\n"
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
