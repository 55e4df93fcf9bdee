"""Tests of the settle bench's figures (ammlevelpa/post.py settle; design review C3).

Two synthetic sweeps on the decks' schedules (benches/trim_sweep.sp held 4 ns, benches/
settle_sweep.sp held 30 ns), lines by the schedule and a carrier whose amplitude in each slot is
known: the meter's powers, the ratio changes between them, the trim procedure's codes (the
law's own steps, so each code is known) and the largest of each, in both orders. A missing or
garbled sweep, a sweep off its schedule, a reading that is not its sweep's and a part the
procedure refuses must fail.
"""

import math
import os
import re
import shutil

import numpy as np
import pytest

from ammlevelpa import post, trim_law

F0 = post.F0
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HOLDS = {tag: (tl, t0) for tag, _, _, tl, t0 in post.SETTLE_RUNS}


def sweep_file(path, amps, tl, t0, vdd=1.2, early=None):
    """A sweep transient: level n at amps[n] in its slot (level 1 to t0, the later ones tl
    each), the lines by the schedule at code 7. Sampled every 1 ps in each read window and in
    the window one thermal time constant before it, every 0.1 ns elsewhere. early {n: factor}:
    level n's amplitude times factor until 2 ns before its read window (a level still settling)."""
    ends = np.array([post.sweep_slot(n, tl, t0)[1] for n in range(1, 8)])
    grid = [np.arange(0, ends[-1], 0.1e-9), [ends[-1]]]
    for n in range(1, 8):
        a, b = post.sweep_window(n, tl, t0)
        grid.append(np.arange(a - 50e-12, b + 0.5e-12, 1e-12))
        if a - post.SETTLE_TAU > post.sweep_slot(n, tl, t0)[0]:
            grid.append(np.arange(a - post.SETTLE_TAU - 50e-12, b - post.SETTLE_TAU, 1e-12))
    t = np.unique(np.concatenate(grid))
    level = np.minimum(np.searchsorted(ends, t, side="left") + 1, 7)   # end of a slot: its level
    env = np.array([amps[n] for n in level])
    for n, factor in (early or {}).items():
        sel = (level == n) & (t < post.sweep_window(n, tl, t0)[0] - 2e-9)
        env[sel] *= factor
    cols = {"v(rf_out)": env * np.sin(2 * np.pi * F0 * t), "v(vcc)": np.full_like(t, vdd)}
    for k in range(1, 7):
        cols[f"v(t{k})"] = vdd * (level <= k)
    for n in range(2, 8):
        for bit in range(4):
            cols[f"v(g{(n - 2) * 4 + bit})"] = vdd * ((level == n) & bool((7 >> bit) & 1))
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + list(cols)) + "\n")
        np.savetxt(fh, np.column_stack([t] + list(cols.values())), fmt="%.9e")


def amps_of(factor=None):
    """0.1 sqrt(N) V at level N, times factor[N] where given."""
    return {n: 0.1 * math.sqrt(n) * (factor or {}).get(n, 1.0) for n in range(1, 8)}


def settle_folder(folder, amps_4ns, amps_settled, early=None):
    """Both sweeps and the meter's reading of each, as the command writes them."""
    for tag, sweep, csv, tl, t0 in post.SETTLE_RUNS:
        sweep_file(folder / sweep, amps_4ns if tag == "4ns" else amps_settled, tl, t0,
                   early=early if tag == "settled" else None)
        post.meter(str(folder / sweep), str(folder / csv), tl=tl, t0=t0)


def figures(capsys):
    return {k: float(v) for k, v in (line.split(" = ") for line in
                                      capsys.readouterr().out.splitlines())}


# level 3 low by the law's steps from code 7 to code 5: the procedure gives it code 5
LOW3 = 1 / trim_law.LAW[3][5]


def test_slots_keep_the_4ns_sweep_and_take_a_long_lead():
    assert post.sweep_slot(1) == (0.0, 3.5e-9)
    assert post.sweep_slot(7) == pytest.approx((27.5e-9 - 4e-9, 27.5e-9), abs=1e-18)
    assert post.sweep_slot(1, 30e-9, 30e-9) == pytest.approx((0.0, 30e-9), abs=1e-18)
    assert post.sweep_slot(2, 30e-9, 30e-9) == pytest.approx((30e-9, 60e-9), abs=1e-18)
    assert post.sweep_slot(7, 30e-9, 30e-9) == pytest.approx((180e-9, 210e-9), abs=1e-18)
    a, b = post.sweep_window(1, 30e-9, 30e-9)
    assert (b, b - a) == pytest.approx((30e-9, 20 / F0), abs=1e-18)


def test_deck_holds_are_the_readers():
    """benches/settle_sweep.sp's t0s, tls and run length are post.py's SETTLE_T0, SETTLE_TL."""
    deck = open(os.path.join(post.ROOT, "benches", "settle_sweep.sp")).read()
    par = dict(re.findall(r"(t0s|tls)=([0-9.]+)n", re.search(r"^\.param t0s=.*$", deck,
                                                             re.M).group(0)))
    assert float(par["t0s"]) * 1e-9 == pytest.approx(post.SETTLE_T0)
    assert float(par["tls"]) * 1e-9 == pytest.approx(post.SETTLE_TL)
    stop = float(re.search(r"^tran 2p ([0-9.]+)n ", deck, re.M).group(1)) * 1e-9
    assert stop == pytest.approx(post.sweep_slot(7, post.SETTLE_TL, post.SETTLE_T0)[1])
    # at least five thermal time constants in each slot
    assert min(post.SETTLE_T0, post.SETTLE_TL) >= 5 * post.SETTLE_TAU
    # written at ngspice's own time points, as every deck that feeds a reading (no linearize)
    for name in ("settle_sweep.sp", "trim_sweep.sp", "trim.sp", "levels.sp", "levels_idle.sp",
                 "walk.sp", "quiet.sp", "model_chain.sp", "model_driver.sp"):
        text = open(os.path.join(post.ROOT, "benches", name)).read()
        assert not re.search(r"^\s*linearize", text, re.M), name


def test_thermal_time_constant_is_the_kits():
    """SETTLE_TAU is rth x cth of the kit's npn13G2 at the PA's Nx (sg13g2_hbt_mod.lib)."""
    card = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                        "sg13g2_hbt_mod.lib")
    text = open(card, encoding="ascii", errors="replace").read()
    body = text[text.index(".subckt npn13G2 "):]
    body = body[:body.index(".ends")]
    nx = int(re.search(r"^XQ1 .* npn13G2 Nx=(\d+)", open(
        os.path.join(post.ROOT, "cells", "pa.sp")).read(), re.M).group(1))
    expr = {k: re.search(rf"^\+\s*{k}\s*=\s*'([^']+)'", body, re.M).group(1)
            for k in ("rth", "cth")}
    val = {k: eval(e, {"__builtins__": {}}, {"Nx": nx, "selft": 1}) for k, e in expr.items()}
    assert val["rth"] * val["cth"] == pytest.approx(post.SETTLE_TAU, rel=0.01)


@pytest.mark.parametrize("code3, code6", [(5, 8), (8, 5)])
def test_known_ratio_changes_and_codes_both_orders(tmp_path, capsys, code3, code6):
    """Settled: every level up 1 % (level 1 too), and levels 3 and 6 off by the law's steps to
    code3 and code6: one of them two steps low (about -4.4 %, code 5), the other one step high
    (about +2.2 %, code 8); the worst is the two steps, at level 3 or at level 6."""
    f3, f6 = 1 / trim_law.LAW[3][code3], 1 / trim_law.LAW[6][code6]
    settled = amps_of({1: 1.01, 2: 1.01, 3: 1.01 * f3, 4: 1.01, 5: 1.01, 6: 1.01 * f6, 7: 1.01})
    settle_folder(tmp_path, amps_of(), settled)
    post.settle(str(tmp_path))
    fig = figures(capsys)
    for n in range(1, 8):
        assert fig[f"p{n}_4ns_dbm"] == pytest.approx(10 * math.log10(0.1 * n), abs=0.01)
        assert fig[f"p{n}_settled_dbm"] == pytest.approx(fig[f"p{n}_4ns_dbm"] + fig[f"dp{n}_db"],
                                                         abs=1e-4)
    assert fig["dp1_db"] == pytest.approx(20 * math.log10(1.01), abs=0.002)
    assert fig["dp2_db"] == pytest.approx(20 * math.log10(1.01), abs=0.002)
    assert fig["dratio3_pct"] == pytest.approx(100 * (f3 - 1), abs=0.01)
    assert fig["dratio6_pct"] == pytest.approx(100 * (f6 - 1), abs=0.01)
    # the law's steps are about 2.2 % (the trim LSB): two steps down, one step up
    assert -5.0 < min(fig["dratio3_pct"], fig["dratio6_pct"]) < -4.0
    assert 1.8 < max(fig["dratio3_pct"], fig["dratio6_pct"]) < 2.6
    for n in (2, 4, 5, 7):
        assert fig[f"dratio{n}_pct"] == pytest.approx(0.0, abs=0.01)
        assert fig[f"code{n}_settled"] == 7
    assert fig["dratio_max_pct"] == pytest.approx(100 * (1 - min(f3, f6)), abs=0.01)
    assert (fig["code3_settled"], fig["code6_settled"]) == (code3, code6)
    assert all(fig[f"code{n}_4ns"] == 7 for n in range(2, 8))
    assert fig["dcode_max"] == 2
    assert fig["drift_settled_pct"] == pytest.approx(0.0, abs=0.01)
    assert fig["settled_change_pct"] == pytest.approx(0.0, abs=0.01)


def test_the_4ns_sweep_off_reads_the_opposite_sign(tmp_path, capsys):
    """Level 3 low by the law's steps to code 5 in the 4 ns sweep, the settled one exact: the
    settled ratio is higher (about +4.5 %), and the 4 ns code is 5."""
    settle_folder(tmp_path, amps_of({3: LOW3}), amps_of())
    post.settle(str(tmp_path))
    fig = figures(capsys)
    assert fig["dratio3_pct"] == pytest.approx(100 * (1 / LOW3 - 1), abs=0.01)
    assert 4.0 < fig["dratio3_pct"] < 5.0
    assert (fig["code3_4ns"], fig["code3_settled"], fig["dcode_max"]) == (5, 7, 2)
    assert fig["dp3_db"] == pytest.approx(-20 * math.log10(LOW3), abs=0.002)


def test_a_level_still_settling_reads_in_settled_change(tmp_path, capsys):
    """Level 4 1 % lower until 2 ns before its window: 1.01 % change over the last time
    constant; the read windows themselves are flat."""
    settle_folder(tmp_path, amps_of(), amps_of(), early={4: 0.99})
    post.settle(str(tmp_path))
    fig = figures(capsys)
    assert fig["settled_change_pct"] == pytest.approx(100 * (1 / 0.99 - 1), abs=0.01)
    assert fig["dratio_max_pct"] == pytest.approx(0.0, abs=0.01)


def test_missing_sweep_fails(tmp_path, capsys):
    settle_folder(tmp_path, amps_of(), amps_of())
    (tmp_path / "sweep_settled.txt").unlink()
    with pytest.raises(FileNotFoundError, match="sweep_settled"):
        post.settle(str(tmp_path))


def test_missing_reading_fails(tmp_path):
    settle_folder(tmp_path, amps_of(), amps_of())
    (tmp_path / "levels_4ns.csv").unlink()
    with pytest.raises(FileNotFoundError, match="levels_4ns"):
        post.settle(str(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    settle_folder(tmp_path, amps_of(), amps_of())
    shutil.copy(os.path.join(CASES, "settle_garbled.txt"), tmp_path / "sweep_settled.txt")
    with pytest.raises(ValueError, match="garbled"):
        post.settle(str(tmp_path))
    with pytest.raises(ValueError, match="garbled"):
        post.meter(str(tmp_path / "sweep_settled.txt"), str(tmp_path / "x.csv"),
                   *HOLDS["settled"])


def test_sweep_off_its_schedule_fails(tmp_path):
    """A settled sweep that ran on the 4 ns schedule (its deck's holds not taken)."""
    settle_folder(tmp_path, amps_of(), amps_of())
    sweep_file(tmp_path / "sweep_settled.txt", amps_of(), post.SWEEP_TL, post.SWEEP_T0)
    with pytest.raises((post.BenchError, ValueError)):
        post.settle(str(tmp_path))


def test_reading_not_of_its_sweep_fails(tmp_path):
    """The settled reading taken on the 4 ns windows is not the settled sweep's reading."""
    settle_folder(tmp_path, amps_of(), amps_of({5: 1.01}))
    shutil.copy(tmp_path / "levels_4ns.csv", tmp_path / "levels_settled.csv")
    with pytest.raises(post.BenchError, match="not the power meter's reading"):
        post.settle(str(tmp_path))


def test_refused_part_fails(tmp_path):
    """Level 4 below level 3 in the settled sweep: the procedure refuses it."""
    settle_folder(tmp_path, amps_of(), amps_of({4: 0.8}))
    with pytest.raises(post.BenchError, match="refused levels_settled.csv"):
        post.settle(str(tmp_path))
