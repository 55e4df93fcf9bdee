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
# the decoder's clock-to-line delay the synthetic whole-driver runs are built with (decoder.txt)
LINE_DELAY = 600e-12
LATENCY = post.T_CLK + LINE_DELAY


def write_decoder(folder, delay=LINE_DELAY):
    """The run's decoder timing, as ammlevelpa.command writes it (post.write_decoder)."""
    (folder / "decoder.txt").write_text(f"liberty = typ\nline_delay_ps = {delay * 1e12:.1f}\n")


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


def trim_pin_cols(t, codes, vdd):
    """The 24 static trim pins for the codes {N: code}."""
    return {f"v(trim{(n - 2) * 4 + b})": np.full_like(t, vdd * ((codes[n] >> b) & 1))
            for n in range(2, 8) for b in range(4)}


def walk_file(path, chip_amp, codes=None, drop=None, trims=None, latency=LATENCY):
    """A walk transient: chip k's amplitude steps when its lines change (ideal steps)."""
    codes = post.WALK if codes is None else codes
    vdd = 1.2
    t = np.arange(0, 48.5e-9, 1e-12)
    env = np.zeros_like(t)
    for k in range(len(codes)):
        env[t >= post.WALK_EDGES[k] + latency] = chip_amp[k]
    env[t >= post.WALK_EDGES[-1] + latency] = 0.0
    cols = {"v(rf_out)": env * np.sin(2 * np.pi * F0 * t), "v(vcc)": np.full_like(t, vdd)}
    changes = [(3.75e-9 + 2.5e-9 * k, c) for k, c in enumerate(codes)] + [(43.75e-9, 0)]
    for b, v in enumerate(code_pins(t, changes, vdd)):
        cols[f"v(code{b})"] = v
    for n in ("n1", "n2", "n3", "xpa.c"):
        cols[f"v(xdut.xrf.{n})"] = vdd + 0.1 * np.sin(2 * np.pi * F0 * t)
    cols["v(xdut.xrf.xpa.c)"] = vdd + 0.3 * np.sin(2 * np.pi * F0 * t)
    cols.update(trim_pin_cols(t, trims or {n: 7 for n in range(2, 8)}, vdd))
    if drop:
        del cols[drop]
    write_named(path, t, cols)


def write_codes(folder, codes):
    (folder / "codes.txt").write_text("".join(f"trim{n} = {codes[n]}\n" for n in range(2, 8)))


def walk_folder(folder, amps, trimmed_amps=None, codes=None, trims=None, drop=None,
                delay=LINE_DELAY):
    """Both walks of the walk bench, the part's codes (codes.txt) and the decoder's timing."""
    trims = trims or {2: 5, 3: 9, 4: 7, 5: 0, 6: 15, 7: 3}
    write_codes(folder, trims)
    write_decoder(folder, delay)
    latency = post.T_CLK + delay
    walk_file(folder / "walk.txt", amps, codes=codes, drop=drop, latency=latency)
    walk_file(folder / "walk_trimmed.txt", trimmed_amps or amps, codes=codes, trims=trims,
              latency=latency)


def test_walk_known_chip_error_and_steps(tmp_path, capsys):
    amps = [0.1 * math.sqrt(n) for n in post.WALK]
    amps[post.WALK.index(4)] = 0.21            # level 4 at 2.1 x level 1: 5.0 % error
    trimmed = [0.1 * math.sqrt(n) for n in post.WALK]
    trimmed[post.WALK.index(6)] = 0.1 * math.sqrt(6) * 0.97    # level 6 3 % low, trimmed walk
    walk_folder(tmp_path, amps, trimmed)
    post.walk(str(tmp_path))
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["chip_err_pct"]) == pytest.approx(5.0, abs=0.05)
    assert float(fig["chip_err_trimmed_pct"]) == pytest.approx(3.0, abs=0.05)
    assert float(fig["chip3_drift_pct"]) == pytest.approx(0.0, abs=0.02)     # ideal steps
    assert fig["trim5"] == "0"
    # an ideal step reads one carrier cycle of demodulation ramp: 0.8 / f0 = 47.6 ps, within
    # 8 ps: the step falls at an arbitrary carrier phase, and over twelve phases of one cycle
    # a 0.1 to 0.2 V step reads 39.6 to 53.4 ps (measure.envelope and t1090, 1 ps samples)
    assert float(fig["t1090_ps"]) == pytest.approx(0.8 / F0 * 1e12, abs=8)
    assert float(fig["vcpk_walk_v"]) == pytest.approx(1.5, abs=1e-3)
    assert float(fig["chip1_mv"]) == pytest.approx(100 * math.sqrt(7), rel=2e-3)


def test_walk_refuses_codes_off_schedule(tmp_path):
    codes = list(post.WALK)
    codes[5], codes[6] = codes[6], codes[5]     # two chips swapped in the deck
    amps = [0.1 * math.sqrt(n) for n in codes]
    walk_folder(tmp_path, amps, codes=codes)
    with pytest.raises(post.BenchError, match="schedule"):
        post.walk(str(tmp_path))


def test_walk_refuses_trim_pins_off_the_codes(tmp_path):
    """The trimmed walk must run at the codes the procedure gave (codes.txt)."""
    amps = [0.1 * math.sqrt(n) for n in post.WALK]
    walk_folder(tmp_path, amps)
    write_codes(tmp_path, {2: 5, 3: 9, 4: 7, 5: 1, 6: 15, 7: 3})      # level 5: 1, pins say 0
    with pytest.raises(post.BenchError, match="level 5"):
        post.walk(str(tmp_path))


def test_walk_refuses_missing_vector_and_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.walk(str(tmp_path))
    walk_folder(tmp_path, [0.1 * math.sqrt(n) for n in post.WALK], drop="v(rf_out)")
    with pytest.raises(post.BenchError, match="no vector"):
        post.walk(str(tmp_path))
    (tmp_path / "codes.txt").unlink()
    with pytest.raises(FileNotFoundError, match="codes"):
        post.walk(str(tmp_path))


def test_walk_windows_follow_the_decoder_delay(tmp_path, capsys):
    """A run built with the slow Liberty's 942 ps clock-to-line delay reads its known chip error
    with that delay in decoder.txt; a run built with 600 ps read as 942 ps places each window
    342 ps late, into the next chip, where the step reader finds the levels wrong and fails."""
    amps = [0.1 * math.sqrt(n) for n in post.WALK]
    amps[post.WALK.index(4)] = 0.21            # 5.0 % error
    walk_folder(tmp_path, amps, delay=942e-12)
    post.walk(str(tmp_path))
    fig = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(fig["chip_err_pct"]) == pytest.approx(5.0, abs=0.05)
    walk_folder(tmp_path, amps, delay=600e-12)
    write_decoder(tmp_path, 942e-12)
    with pytest.raises(ValueError, match="t_from misplaced"):
        post.walk(str(tmp_path))


def test_decoder_timing_refuses_missing_or_garbled_file(tmp_path):
    with pytest.raises(post.BenchError, match="no decoder timing"):
        post.decoder_timing(str(tmp_path))
    (tmp_path / "decoder.txt").write_text("liberty = typ\nline_delay_ps = soon\n")
    with pytest.raises(post.BenchError, match="line_delay_ps"):
        post.decoder_timing(str(tmp_path))
    (tmp_path / "decoder.txt").write_text("liberty = typ\nline_delay_ps = 600000\n")
    with pytest.raises(post.BenchError, match="out of range"):
        post.decoder_timing(str(tmp_path))


def test_write_decoder_takes_the_process_liberty_corner(tmp_path):
    par = post.line_params()
    for process, side in (("ss", "slow"), ("ff", "fast"), ("tt", "typ"), ("fs", "typ")):
        deck = post.write_decoder(str(tmp_path), process)
        assert float(deck["dec_dly"].rstrip("p")) == pytest.approx(
            1e12 * par[f"dec_in_dly_{side}"], abs=0.1)
        latency, _ = post.decoder_timing(str(tmp_path))
        assert latency == pytest.approx(post.T_CLK + par[f"dec_line_dly_{side}"], abs=1e-13)
    # the slow corner's decoder is the slowest, the fast one's the quickest
    assert par["dec_line_dly_slow"] > par["dec_line_dly_typ"] > par["dec_line_dly_fast"]
    with pytest.raises(post.BenchError, match="nokit"):
        post.write_decoder(str(tmp_path), "nokit")


def test_line_params_refuse_a_file_without_its_section(tmp_path):
    bad = tmp_path / "decoder_lines.sp"
    bad.write_text("* no generated section\n.param dec_in_dly_typ = 1p\n")
    with pytest.raises(post.BenchError, match="generated section"):
        post.line_params(str(bad))
    text = open(post.LINES_SP).read().replace("dec_in_edge_slow", "dec_in_edge_slowx")
    bad.write_text(text)
    with pytest.raises(post.BenchError, match="dec_in_edge_slow"):
        post.line_params(str(bad))


def sweep_file(path, amps, codes=None, vdd=1.2, drop=None, tl=None):
    """A sweep transient (benches/sweep.sp): level n at amps[n] in its slot, lines and trim bits
    by the schedule (later levels held tl), 40 mA from the supply, collectors 0.3 V about vdd."""
    codes = codes or {n: 7 for n in range(2, 8)}
    t = np.arange(0, post.sweep_slot(7, tl)[1] + 0.5e-12, 1e-12)
    w = 2 * np.pi * F0
    env = np.zeros_like(t)
    cols = {f"v(t{k})": np.zeros_like(t) for k in range(1, 7)}
    cols.update({f"v(g{i})": np.zeros_like(t) for i in range(24)})
    for n in range(1, 8):
        a, b = post.sweep_slot(n, tl)
        sel = (t >= a) & (t < b) if n < 7 else t >= a
        env[sel] = amps[n]
        for k in range(n, 7):
            cols[f"v(t{k})"][sel] = vdd
        if n >= 2:
            for bit in range(4):
                cols[f"v(g{(n - 2) * 4 + bit})"][sel] = vdd * ((codes[n] >> bit) & 1)
    cols["v(rf_out)"] = env * np.sin(w * t)
    cols["v(vcc)"] = np.full_like(t, vdd)
    cols["i(vcc)"] = np.full_like(t, -0.040)
    for c in post.COLLECTORS:
        cols[c] = vdd + 0.3 * np.sin(w * t)
    if drop:
        del cols[drop]
    write_named(path, t, cols)


def ideal_amps(err=None):
    return {n: 0.1 * math.sqrt(n) * (err or {}).get(n, 1.0) for n in range(1, 8)}


def trim_folder(folder, errs):
    """The trim bench's files: an exact untrimmed part (every code 7), the meter's reading of
    it, that reading taken to a tester's (held levels), and the four trimmed sweeps with the
    given ratio errors {condition: {N: factor}}."""
    sweep_file(folder / "sweep0.txt", ideal_amps())
    post.meter(str(folder / "sweep0.txt"), str(folder / "levels_4ns.csv"))
    post.held(str(folder / "levels_4ns.csv"), str(folder / "levels.csv"))
    for k, (vdd, _) in enumerate(post.TRIM_CONDITIONS, start=1):
        sweep_file(folder / f"sweep{k}.txt", ideal_amps(errs.get(k)), vdd=vdd,
                   tl=post.SWEEP_TL_CHECK)


def figures(capsys):
    return {k: float(v) for k, v in (line.split(" = ") for line in
                                      capsys.readouterr().out.splitlines())}


def test_meter_writes_the_procedures_input(tmp_path):
    """Total power of each held level: a 0.1 sqrt(N) V sine reads (0.1 sqrt N)^2 / 100 W."""
    sweep_file(tmp_path / "sweep0.txt", ideal_amps())
    post.meter(str(tmp_path / "sweep0.txt"), str(tmp_path / "levels.csv"))
    rows = (tmp_path / "levels.csv").read_text().split()
    assert rows[0] == "level,power_dbm"
    for n in range(1, 8):
        lev, dbm = rows[n].split(",")
        assert int(lev) == n
        assert float(dbm) == pytest.approx(10 * math.log10(0.01 * n / 100 / 1e-3), abs=0.01)


@pytest.mark.parametrize("order", [(3, 6), (6, 3)])
def test_trim_worst_error_over_conditions_both_orders(tmp_path, capsys, order):
    """Level 3 3 % high at one condition, level 6 4 % low at another: the worst is 4 %, in
    either order of the conditions."""
    errs = {1: {order[0]: 1.03 if order[0] == 3 else 0.96},
            4: {order[1]: 1.03 if order[1] == 3 else 0.96}}
    trim_folder(tmp_path, errs)
    post.trim(str(tmp_path))
    fig = figures(capsys)
    assert fig["ratio_err_pct"] == pytest.approx(4.0, abs=0.05)
    assert fig["untrimmed_err_pct"] == pytest.approx(0.0, abs=0.05)
    assert all(fig[f"trim{n}"] == 7 for n in range(2, 8))
    assert fig["p7_114v_0c_dbm"] == pytest.approx(10 * math.log10(0.07 / 100 / 1e-3), abs=0.02)
    assert fig["vcpk7_126v_85c_v"] == pytest.approx(1.26 + 0.3, abs=1e-3)
    assert fig["drift_pct"] == pytest.approx(0.0, abs=0.02)


def test_trim_refuses_a_sweep_off_the_procedures_codes(tmp_path):
    """The trimmed sweeps must run at the codes the procedure gives for levels.csv."""
    trim_folder(tmp_path, {})
    sweep_file(tmp_path / "sweep2.txt", ideal_amps(), codes={2: 7, 3: 7, 4: 8, 5: 7, 6: 7, 7: 7},
               vdd=1.14, tl=post.SWEEP_TL_CHECK)
    with pytest.raises(post.BenchError, match="g8"):
        post.trim(str(tmp_path))


def test_trim_refuses_a_levels_file_that_is_not_the_sweeps_reading(tmp_path):
    trim_folder(tmp_path, {})
    text = (tmp_path / "levels_4ns.csv").read_text().replace("7,", "7,1", 1)
    (tmp_path / "levels_4ns.csv").write_text(text)
    with pytest.raises(post.BenchError, match="not the power meter"):
        post.trim(str(tmp_path))


def test_trim_refuses_a_procedure_input_that_is_not_the_held_reading(tmp_path):
    """levels.csv must be the 4 ns reading taken to a tester's: the raw reading given to the
    procedure in its place (the held step left out) is refused."""
    trim_folder(tmp_path, {})
    (tmp_path / "levels.csv").write_text((tmp_path / "levels_4ns.csv").read_text())
    with pytest.raises(post.BenchError, match="not the held reading"):
        post.trim(str(tmp_path))


def test_held_reading_adds_the_tables_difference(tmp_path):
    """The held step adds each level's dp_N at the reading's level-7 power; a missing or garbled
    reading fails."""
    from ammlevelpa import trim
    csv4 = tmp_path / "levels_4ns.csv"
    csv4.write_text("level,power_dbm\n" + "".join(f"{n},{-1 + 1.5 * n:.6f}\n" for n in range(1, 8)))
    post.held(str(csv4), str(tmp_path / "levels.csv"))
    got = trim.read_levels(tmp_path / "levels.csv")
    dp = trim.held_dp(trim.load_held(), -1 + 1.5 * 7, axis="4ns")
    for n in range(1, 8):
        assert got[n] - (-1 + 1.5 * n) == pytest.approx(dp[n], abs=2e-6)
    with pytest.raises(FileNotFoundError):
        post.held(str(tmp_path / "none.csv"), str(tmp_path / "x.csv"))
    csv4.write_text("level,power_dbm\n1,abc\n")
    with pytest.raises(post.BenchError, match="not a finite number"):
        post.held(str(csv4), str(tmp_path / "x.csv"))


def test_trim_refuses_missing_sweep_and_supply_off_schedule(tmp_path):
    trim_folder(tmp_path, {})
    (tmp_path / "sweep3.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.trim(str(tmp_path))
    sweep_file(tmp_path / "sweep3.txt", ideal_amps(), vdd=1.14,      # 1.26 V in the schedule
               tl=post.SWEEP_TL_CHECK)
    with pytest.raises(post.BenchError, match="supply"):
        post.trim(str(tmp_path))


def test_parse_codes_refuses_garbled_output():
    assert post.parse_codes("trim2 = 3\ntrim3 = 0\ntrim4 = 15\ntrim5 = 7\ntrim6 = 1\n"
                            "trim7 = 9\n") == {2: 3, 3: 0, 4: 15, 5: 7, 6: 1, 7: 9}
    for bad in ("", "trim2 = 3\n", "trim2 = 16\ntrim3 = 0\ntrim4 = 1\ntrim5 = 7\ntrim6 = 1\n"
                "trim7 = 9", "trim2 = 3\ntrim2 = 0\ntrim4 = 1\ntrim5 = 7\ntrim6 = 1\ntrim7 = 9",
                "trim2 = x\ntrim3 = 0\ntrim4 = 1\ntrim5 = 7\ntrim6 = 1\ntrim7 = 9"):
        with pytest.raises(post.BenchError):
            post.parse_codes(bad)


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


def idle_file(path, c7t, amp, vdd=1.2):
    """benches/levels_idle.sp's transient: level 7 at the trimmed code after the reset, held two
    clocks (sampled at 2.5 and 5 ns), then level 0; 40 mA from vcc, 1 mA from vddd."""
    t = np.arange(0, 11.5e-9 + 0.5e-12, 1e-12)
    w = 2 * np.pi * F0
    env = np.zeros_like(t)
    env[t >= post.IDLE_EDGES[0] + LATENCY] = amp
    env[t >= post.IDLE_EDGES[1] + LATENCY] = 0.001
    cols = {"v(rf_out)": env * np.sin(w * t), "v(vcc)": np.full_like(t, vdd),
            "i(vcc)": np.full_like(t, -0.040), "i(vddd)": np.full_like(t, -0.001)}
    for b, v in enumerate(code_pins(t, [(0.0, 7), (6.25e-9, 0)], vdd)):
        cols[f"v(code{b})"] = v
    for b in range(4):
        cols[f"v(trim{20 + b})"] = np.full_like(t, vdd * ((c7t >> b) & 1))
    for n in ("n1", "n2", "n3"):
        cols[f"v(xdut.xrf.{n})"] = vdd + 0.1 * np.sin(w * t)
    cols["v(xdut.xrf.xpa.c)"] = 1.1 + 0.34 * np.sin(w * t)   # peak 1.44 V
    write_named(path, t, cols)


def levels_folder(folder, c7t=4, peak_at=None, after0=1.0, idle=1.05):
    """A levels transient with known amplitudes, currents and peaks in every slot, the first
    level 7 after the operating point (levels_idle.txt, at `idle` times level 7's code-7
    amplitude), the part's codes (codes.txt), the decoder's timing and its trim sweep
    (sweep0.txt, an exact part)."""
    vdd = 1.2
    t = np.arange(0, 79e-9 + 0.5e-12, 1e-12)
    w = 2 * np.pi * F0
    env = np.zeros_like(t)
    amp_main = {n: 0.1 * math.sqrt(n) for n in range(1, 8)}
    amp_main[0] = 0.001                                 # level 0: 40 dB below level 1
    trim7 = {12: 7, 13: 8, 14: c7t, 16: c7t, 18: 7}
    for k, n in enumerate(post.LEVELS_CODES):
        if k in post.LEVELS_TRIM8.values():
            a = 0.98 * amp_main[n]                      # trim 8: 2 % LSB
        elif k in (14, 16):
            a = 1.05 * amp_main[n]                      # the trimmed code: 5 % up
        else:
            a = amp_main[n]
        if k in (16, 18):
            a *= after0                                 # level 7 right after level 0
        env[t >= post.LEVELS_EDGES[k] + LATENCY] = a
    env[t >= post.LEVELS_EDGES[-1] + LATENCY] = amp_main[0]
    changes = [(post.LEVELS_EDGES[k] - 1.25e-9, c) for k, c in enumerate(post.LEVELS_CODES)]
    changes.append((post.LEVELS_EDGES[-1] - 1.25e-9, 0))
    cols = {"v(rf_out)": env * np.sin(w * t), "v(vcc)": np.full_like(t, vdd),
            "i(vcc)": np.full_like(t, -0.040), "i(vddd)": np.full_like(t, -0.001)}
    for b, v in enumerate(code_pins(t, changes, vdd)):
        cols[f"v(code{b})"] = v
    for b in range(4):
        v = np.zeros_like(t)
        for k, c in trim7.items():
            v[t >= post.LEVELS_EDGES[k] - 1.25e-9] = vdd * ((c >> b) & 1)
        cols[f"v(trim{20 + b})"] = v
    for n in ("n1", "n2", "n3"):
        cols[f"v(xdut.xrf.{n})"] = vdd + 0.1 * np.sin(w * t)
    cols["v(xdut.xrf.xpa.c)"] = 1.1 + 0.35 * np.sin(w * t)   # peak 1.45 V
    if peak_at is not None:                                   # a 1.52 V spike at one time
        cols["v(xdut.xrf.xpa.c)"][np.argmin(np.abs(t - peak_at))] = 1.52
    lch = post.inductor_l("pa", "XLch")
    cols["v(xdut.xrf.xpa.vf)"] = np.full_like(t, 1.1 + 0.020 * post.ind_r(lch))   # 20 mA
    for stage, _, _ in post.STAGES:
        le = post.inductor_l(stage, "XLe")
        # 2 mA DC and a 0.5 mA current swing (25 %) through the emitter inductor
        ve = 0.002 * post.ind_r(le) + 0.0005 * post.ind_z(le) * np.sin(w * t)
        cols[f"v(xdut.xrf.x{stage}.e)"] = ve
    write_named(folder / "levels.txt", t, cols)
    write_codes(folder, {2: 7, 3: 7, 4: 7, 5: 7, 6: 7, 7: c7t})
    write_decoder(folder)
    idle_file(folder / "levels_idle.txt", c7t, idle * amp_main[7])
    sweep_file(folder / "sweep0.txt", ideal_amps())


def test_levels_known_figures(tmp_path, capsys):
    levels_folder(tmp_path)
    post.levels(str(tmp_path))
    fig = figures(capsys)
    assert fig["off_db"] == pytest.approx(40.0, abs=0.05)
    p7 = 10 * math.log10(0.07 / 100 / 1e-3)
    assert fig["p7_code7_dbm"] == pytest.approx(p7, abs=0.02)
    assert fig["p7_trimmed_dbm"] == pytest.approx(p7 + 20 * math.log10(1.05), abs=0.02)
    assert fig["pout7_dbm"] == pytest.approx(p7, abs=0.02)          # the worst of the five
    assert fig["untrimmed_err_pct"] == pytest.approx(0.0, abs=0.05)
    assert fig["sweep_ratio_diff_pct"] == pytest.approx(0.0, abs=0.05)
    for n in range(2, 8):
        assert fig[f"lsb{n}_pct"] == pytest.approx(2.0, abs=0.05)
    assert fig["vcpk7_v"] == pytest.approx(1.45, abs=1e-3)
    # vcc and vddd simulated, the decoder's own power from the flow's report
    logic = post.line_params()["dec_logic_mw_typ"]
    assert fig["pdc7_mw"] == pytest.approx(1.2 * 41 + logic, rel=1e-3)
    assert fig["pdc7_cells_mw"] == pytest.approx(1.2, rel=1e-3)
    assert fig["pdc7_logic_mw"] == pytest.approx(logic, rel=1e-6)
    assert fig["p7_trimmed_idle_dbm"] == pytest.approx(p7 + 20 * math.log10(1.05), abs=0.02)
    assert fig["pae7_pct"] == pytest.approx(100 * (0.7e-3 - 1e-5) / 49.2e-3, rel=3e-3)
    assert fig["i_pa_ma"] == pytest.approx(20.0, rel=1e-3)
    assert fig["choke_drop_mv"] == pytest.approx(100.0, abs=0.1)
    for stage, _, _ in post.STAGES:
        assert fig[f"i_{stage}_ma"] == pytest.approx(2.0, rel=1e-3)
        assert fig[f"iswing_{stage}_pct"] == pytest.approx(25.0, rel=5e-3)


def test_levels_judges_level7_at_its_worst_reading(tmp_path, capsys):
    """Level 7 3 % low right after level 0: power and PAE are those of that reading; a spike
    between windows (at a 7-to-0 step) sets the collector peak."""
    levels_folder(tmp_path, after0=0.97, peak_at=67.8e-9)
    post.levels(str(tmp_path))
    fig = figures(capsys)
    p7 = 10 * math.log10(0.07 / 100 / 1e-3)
    assert fig["pout7_dbm"] == pytest.approx(p7 + 20 * math.log10(0.97), abs=0.02)
    assert fig["pae7_pct"] == pytest.approx(100 * (0.7e-3 * 0.97 ** 2 - 1e-5) / 49.2e-3,
                                            rel=3e-3)
    assert fig["vcpk7_v"] == pytest.approx(1.52, abs=1e-6)
    assert fig["vcpk7_code7_v"] == pytest.approx(1.45, abs=1e-3)


def test_levels_judges_level7_after_idle_when_it_is_the_worst(tmp_path, capsys):
    """The other order: the first level 7 after the operating point 4 % low, after-0 readings
    as the code-7 reading; power and PAE are the idle reading's."""
    levels_folder(tmp_path, idle=0.96)
    post.levels(str(tmp_path))
    fig = figures(capsys)
    p7 = 10 * math.log10(0.07 / 100 / 1e-3)
    assert fig["pout7_dbm"] == pytest.approx(p7 + 20 * math.log10(0.96), abs=0.02)
    assert fig["pae7_pct"] == pytest.approx(100 * (0.7e-3 * 0.96 ** 2 - 1e-5) / 49.2e-3,
                                            rel=3e-3)


def test_levels_refuses_a_missing_idle_run_or_its_trim_pins_off_the_code(tmp_path):
    levels_folder(tmp_path, c7t=4)
    idle_file(tmp_path / "levels_idle.txt", 5, 0.7)
    with pytest.raises(post.BenchError, match="trim pins"):
        post.levels(str(tmp_path))
    (tmp_path / "levels_idle.txt").unlink()
    with pytest.raises(FileNotFoundError, match="levels_idle"):
        post.levels(str(tmp_path))


def test_levels_refuses_trim_pins_off_the_codes(tmp_path):
    levels_folder(tmp_path, c7t=4)
    write_codes(tmp_path, {2: 7, 3: 7, 4: 7, 5: 7, 6: 7, 7: 5})
    with pytest.raises(post.BenchError, match="trim pins"):
        post.levels(str(tmp_path))
