"""Tests of ammlevelpa/post.py: the benches' figures from synthetic transients with known answers.

The synthetic files follow the decks' layout (wr_singlescale, wr_vecnames) and schedules; the
answers are known by construction. Each reader must also refuse a file that does not follow
its deck: a missing file, a missing vector, a code pin off the schedule.
"""

import math

import numpy as np
import pytest

from ammlevelpa import post

F0 = post.F0


def write_named(path, t, cols):
    names = ["time"] + list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        data = np.column_stack([t] + [cols[n] for n in cols])
        np.savetxt(fh, data, fmt="%.12e")


def code_pins(t, changes, vdd):
    """Code pins for a list of (time, code) changes, from code 0."""
    pins = []
    for b in range(3):
        v = np.zeros_like(t)
        for tc, c in changes:
            v[t >= tc] = vdd * ((c >> b) & 1)
        pins.append(v)
    return pins


def walk_file(path, chip_amp, codes=None, drop=None):
    """A walk transient: chip k's amplitude steps when its lines change (ideal steps)."""
    codes = post.WALK if codes is None else codes
    vdd = 1.2
    t = np.arange(0, 47.7e-9, 1e-12)
    env = np.zeros_like(t)
    for k in range(len(codes)):
        env[t >= post.WALK_EDGES[k] + post.LATENCY] = chip_amp[k]
    env[t >= post.WALK_EDGES[-1] + post.LATENCY] = 0.0
    cols = {"v(rf_out)": env * np.sin(2 * np.pi * F0 * t), "v(vcc)": np.full_like(t, vdd)}
    changes = [(3.75e-9 + 2.5e-9 * k, c) for k, c in enumerate(codes)] + [(43.75e-9, 0)]
    for b, v in enumerate(code_pins(t, changes, vdd)):
        cols[f"v(code{b})"] = v
    for n in ("n1", "n2", "n3", "xpa.c"):
        cols[f"v(xdut.xrf.{n})"] = vdd + 0.1 * np.sin(2 * np.pi * F0 * t)
    cols["v(xdut.xrf.xpa.c)"] = vdd + 0.3 * np.sin(2 * np.pi * F0 * t)
    if drop:
        del cols[drop]
    write_named(path, t, cols)


def test_walk_known_chip_error_and_steps(tmp_path, capsys):
    amps = [0.1 * math.sqrt(n) for n in post.WALK]
    amps[post.WALK.index(4)] = 0.21            # level 4 at 2.1 x level 1: 5.0 % error
    walk_file(tmp_path / "walk.txt", amps)
    post.walk(str(tmp_path))
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["chip_err_pct"]) == pytest.approx(5.0, abs=0.05)
    # an ideal step reads one carrier cycle of demodulation ramp: 0.8 / f0 = 47.6 ps (within
    # 6 ps: the step falls at an arbitrary carrier phase)
    assert float(fig["t1090_ps"]) == pytest.approx(0.8 / F0 * 1e12, abs=6)
    assert float(fig["vcpk_walk_v"]) == pytest.approx(1.5, abs=1e-3)
    assert float(fig["chip1_mv"]) == pytest.approx(100 * math.sqrt(7), rel=2e-3)


def test_walk_refuses_codes_off_schedule(tmp_path):
    codes = list(post.WALK)
    codes[5], codes[6] = codes[6], codes[5]     # two chips swapped in the deck
    amps = [0.1 * math.sqrt(n) for n in codes]
    walk_file(tmp_path / "walk.txt", amps, codes=codes)
    with pytest.raises(post.BenchError, match="schedule"):
        post.walk(str(tmp_path))


def test_walk_refuses_missing_vector_and_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.walk(str(tmp_path))
    walk_file(tmp_path / "walk.txt", [0.1 * math.sqrt(n) for n in post.WALK], drop="v(rf_out)")
    with pytest.raises(post.BenchError, match="no vector"):
        post.walk(str(tmp_path))


def test_trim_ratios_both_ways(tmp_path, capsys):
    """Levels 1..7 with level 3 3 % high and level 6 4 % low: the worst is 4 %, in either order."""
    vdd = 1.2
    t = np.arange(0, 13.5e-9 + 0.5e-12, 1e-12)
    env = np.full_like(t, 0.5)
    err = {3: 1.03, 6: 0.96}
    t1 = np.zeros_like(t)
    t6 = np.zeros_like(t)
    for k, n in enumerate(range(1, 8)):
        sel = t >= post.TRIM_CHANGES[k]
        env[sel] = 0.1 * math.sqrt(n) * err.get(n, 1.0)
        t1[sel] = vdd * (n <= 1)
        t6[sel] = vdd * (n <= 6)
    cols = {"v(rf_out)": env * np.sin(2 * np.pi * F0 * t), "v(vcc)": np.full_like(t, vdd),
            "v(t1)": t1, "v(t6)": t6}
    write_named(tmp_path / "trim.txt", t, cols)
    post.trim(str(tmp_path))
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["untrimmed_err_pct"]) == pytest.approx(4.0, abs=0.05)
    assert float(fig["ratio3"]) == pytest.approx(1.03 * math.sqrt(3), rel=2e-3)


def test_mu_factor_known_two_ports():
    # a matched 6 dB attenuator: S11 = S22 = 0, S21 = S12 = 0.5: mu = 1 / 0.25 = 4
    assert post.mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)
    # an input reflecting more than it receives is not stable: mu < 1 (here negative)
    assert post.mu_factor(1.2, 0.1, 0.1, 0) < 0
    # a unilateral amplifier with |S22| = 0.5: mu = 1 / |S22| = 2
    assert post.mu_factor(0.3, 0.0, 5.0, 0.5) == pytest.approx(2.0)


def test_sparams_of_a_series_resistor_and_port_order():
    """A series R between the ports: S11 = S22 = R/(R+100), S21 = S12 = 100/(R+100)."""
    r = 50.0
    f = np.array([1e9, 2e9])
    i = 1.0 / (100 + r)
    # block 0 of one block: odd port driven (va), even port driven (vb)
    va = np.array([[1 - 50 * i, 50 * i]] * 2, dtype=complex)
    vb = np.array([[50 * i, 1 - 50 * i]] * 2, dtype=complex)
    s11, s12, s21, s22 = post.sparams(f, va, f, vb, 0)
    assert s11[0] == pytest.approx(r / (r + 100))
    assert s21[0] == pytest.approx(100 / (r + 100))
    assert s12[0] == pytest.approx(100 / (r + 100))
    assert s22[0] == pytest.approx(r / (r + 100))
    # a port-2 voltage read as port 1 (sweeps swapped) gives another, wrong answer
    s11x = post.sparams(f, vb, f, va, 0)[0]
    assert s11x[0] != pytest.approx(r / (r + 100))


def test_read_ac_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.read_ac(str(tmp_path / "none.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e9 0.1 0.2 1e9 0.3\n" * 12)
    with pytest.raises(post.BenchError):
        post.read_ac(str(bad), 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("1e9 nan 0.2 1e9 0.3 0.1\n" * 12)
    with pytest.raises(post.BenchError):
        post.read_ac(str(nan), 2)


def test_inductor_value_read_from_cells():
    # the emitter inductor of pd2 and the PA's choke, as drawn in cells/
    assert 1e-10 < post.inductor_l("pd2", "XLe") < 5e-9
    assert 1e-10 < post.inductor_l("pa", "XLch") < 5e-9
    with pytest.raises(post.BenchError):
        post.inductor_l("pd2", "XLnone")


def test_levels_known_figures(tmp_path, capsys):
    """A levels transient with known amplitudes, currents and peaks in every slot."""
    vdd = 1.2
    t = np.arange(0, 62.7e-9 + 0.5e-12, 1e-12)
    w = 2 * np.pi * F0
    env = np.zeros_like(t)
    amp_main = {n: 0.1 * math.sqrt(n) for n in range(1, 8)}
    amp_main[0] = 0.001                                 # level 0: 40 dB below level 1
    for k, n in enumerate(post.LEVELS_CODES):
        a = amp_main[n] if k in post.LEVELS_MAIN else 0.98 * amp_main[n]   # trim 8: 2 % LSB
        env[t >= post.LEVELS_EDGES[k] + post.LATENCY] = a
    changes = [(post.LEVELS_EDGES[k] - 1.25e-9, c) for k, c in enumerate(post.LEVELS_CODES)]
    changes.append((post.LEVELS_EDGES[-1] - 1.25e-9, 0))
    cols = {"v(rf_out)": env * np.sin(w * t), "v(vcc)": np.full_like(t, vdd),
            "i(vcc)": np.full_like(t, -0.040), "i(vddd)": np.full_like(t, -0.001)}
    for b, v in enumerate(code_pins(t, changes, vdd)):
        cols[f"v(code{b})"] = v
    for n in ("n1", "n2", "n3"):
        cols[f"v(xdut.xrf.{n})"] = vdd + 0.1 * np.sin(w * t)
    cols["v(xdut.xrf.xpa.c)"] = 1.1 + 0.35 * np.sin(w * t)   # peak 1.45 V
    lch = post.inductor_l("pa", "XLch")
    cols["v(xdut.xrf.xpa.vf)"] = np.full_like(t, 1.1 + 0.020 * post.ind_r(lch))   # 20 mA
    for stage, _, _ in post.STAGES:
        le = post.inductor_l(stage, "XLe")
        # 2 mA DC and a 0.5 mA current swing (25 %) through the emitter inductor
        ve = 0.002 * post.ind_r(le) + 0.0005 * post.ind_z(le) * np.sin(w * t)
        cols[f"v(xdut.xrf.x{stage}.e)"] = ve
    write_named(tmp_path / "levels.txt", t, cols)
    post.levels(str(tmp_path))
    fig = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert fig["off_db"] == pytest.approx(40.0, abs=0.05)
    assert fig["pout7_dbm"] == pytest.approx(10 * math.log10(0.07 / 100 / 1e-3), abs=0.02)
    assert fig["untrimmed_err_pct"] == pytest.approx(0.0, abs=0.05)
    for n in range(2, 8):
        assert fig[f"lsb{n}_pct"] == pytest.approx(2.0, abs=0.05)
    assert fig["vcpk7_v"] == pytest.approx(1.45, abs=1e-3)
    assert fig["pdc7_mw"] == pytest.approx(1.2 * 41, rel=1e-3)
    assert fig["pae7_pct"] == pytest.approx(100 * (0.7e-3 - 1e-5) / 49.2e-3, rel=2e-3)
    assert fig["i_pa_ma"] == pytest.approx(20.0, rel=1e-3)
    assert fig["choke_drop_mv"] == pytest.approx(100.0, abs=0.1)
    for stage, _, _ in post.STAGES:
        assert fig[f"i_{stage}_ma"] == pytest.approx(2.0, rel=1e-3)
        assert fig[f"iswing_{stage}_pct"] == pytest.approx(25.0, rel=5e-3)
