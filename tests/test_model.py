"""Tests of the model (ammlevelpa/model.py): its equations on a hand-worked array, its fits on
synthetic blocks with known parameters, and block results that are missing or garbled."""

import math

import numpy as np
import pytest

from ammlevelpa import model as M


def two_element_array(zc=0j):
    """Every element's admittance zero but the branch s1 (10 mS) and level 2's trim bit 0
    (2 mS): a two-element array."""
    dy = {e: 0j for e in M.ELEMENTS}
    dy["s1"] = 10e-3
    dy["t2_0"] = 2e-3
    return M.Array(0j, zc, dy)


def test_on_set_is_the_thermometer_code_with_the_active_levels_trim():
    assert M.on_set(7, M.untrimmed()) == ["t7_0", "t7_1", "t7_2"]
    assert M.on_set(1, M.untrimmed()) == ["s1", "s2", "s3", "s4", "s5", "s6"]
    codes = {**M.untrimmed(), 3: 8}
    assert M.on_set(3, codes) == ["s3", "s4", "s5", "s6", "t3_3"]
    assert M.on_set(0, M.untrimmed())[:1] == ["s1"]
    with pytest.raises(M.ModelError):
        M.on_set(2, {**M.untrimmed(), 2: 16})
    with pytest.raises(M.ModelError):
        M.on_set(8, M.untrimmed())


def test_equations_on_a_hand_worked_two_element_array():
    # I_f = 1 mA into 10 mS of node: level 1 adds s1's 10 mS (50 mV), level 2 at code 7 adds
    # trim bit 0's 2 mS (83.33 mV); a flat gain of 4 after the node
    gain = M.Gain([0.01, 1.0], [0.04, 4.0])
    cond = M.Condition(1e-3, 10e-3, two_element_array(), gain)
    assert cond.node(1, M.untrimmed()) == pytest.approx(0.05, rel=1e-12)
    assert cond.node(2, M.untrimmed()) == pytest.approx(1e-3 / 12e-3, rel=1e-12)
    assert cond.out(2, M.untrimmed()) == pytest.approx(4e-3 / 12e-3, rel=1e-12)
    err = M.level_errors_pct(cond, M.untrimmed())[2]
    assert err == pytest.approx(100 * ((20.0 / 12.0) / math.sqrt(2) - 1), rel=1e-9)
    # level 2 at code 6 (bit 0 off): no element on, the node alone
    assert cond.node(2, {**M.untrimmed(), 2: 6}) == pytest.approx(0.1, rel=1e-12)


def test_catt_in_series_and_a_conductance_draw():
    # Catt's -4 ohm in series with s1's 10 mS: 1 / (100 - 4j) S
    arr = two_element_array(zc=-4j)
    y = arr.y(1, M.untrimmed())
    assert y == pytest.approx(1 / (100 - 4j), rel=1e-12)
    # s1 drawn 1 % high: its conductance 10.1 mS
    dev = {e: 0.0 for e in M.ELEMENTS}
    dev["s1"] = 0.01
    assert arr.y(1, M.untrimmed(), dev) == pytest.approx(1 / (1 / 10.1e-3 - 4j), rel=1e-12)


def test_gain_fit_recovers_a_known_compression_law():
    # a synthetic block: out = 5 a^0.9 (a power law, so log-log is exact between and beyond)
    a = np.array([0.06, 0.085, 0.105, 0.12, 0.14, 0.15, 0.165])
    g = M.Gain(a, 5 * a ** 0.9)
    for x in (0.05, 0.07, 0.1, 0.16, 0.2):
        assert g(x) * x == pytest.approx(5 * x ** 0.9, rel=1e-12)
    # the order of the points does not matter
    g2 = M.Gain(a[::-1], (5 * a ** 0.9)[::-1])
    assert g2(0.11) == pytest.approx(g(0.11), rel=1e-12)


def test_gain_refuses_bad_points():
    with pytest.raises(M.ModelError):
        M.Gain([0.1], [0.5])
    with pytest.raises(M.ModelError):
        M.Gain([0.1, 0.1], [0.5, 0.5])
    with pytest.raises(M.ModelError):
        M.Gain([0.1, 0.2], [0.5, float("nan")])


def test_tail_and_gain_points_read_a_known_stepped_carrier():
    # a carrier stepping 0.1, 0.2, ... 0.7 V at the gain run's slot times
    t = np.arange(0, M.T0G + 6 * M.TLG, 1e-12)
    amp = np.select([t < M.T0G + M.TLG * k for k in range(7)], [0.1 * (k + 1) for k in range(7)],
                    0.7)
    v = amp * np.sin(2 * np.pi * M.F0 * t + 0.3)
    got = M.gain_points(t, v, [1] * 7)
    assert got == pytest.approx([0.1 * (k + 1) for k in range(7)], rel=2e-3)


def test_read_printed_and_need():
    vals = M.read_printed("yb_re_0 = 9.5e-04\nnoise here\nzc_im_0 = -4.26\n", "log")
    assert vals == {"yb_re_0": 9.5e-4, "zc_im_0": -4.26}
    with pytest.raises(M.ModelError, match="not a number"):
        M.read_printed("yb_re_0 = 9.5e-0x4\n", "log")
    with pytest.raises(M.ModelError, match="not finite"):
        M.read_printed("yb_re_0 = nan\n", "log")
    with pytest.raises(M.ModelError, match="no yb_im_0"):
        M.Array.from_values(vals, 0, "log")


def test_noise_density_in_dbm_per_hz():
    # 1 nV/sqrt(Hz) across 50 ohm: 2e-20 W/Hz = -166.99 dBm/Hz
    assert M.noise_dbm_hz(1e-9) == pytest.approx(10 * math.log10(1e-18 / 50 / 1e-3), abs=1e-9)
    with pytest.raises(M.ModelError):
        M.noise_dbm_hz(0.0)


def synthetic_conditions(scale=1.0):
    """Five conditions whose law gives sqrt(N) exactly at code 7, a flat gain; `scale`
    multiplies every element at the four checks only. Node 5 mS; level 1 at 50 mV; each
    level's trim bit b is 0.2 mS * 2^b (code 7: 1.4 mS on levels 2..7); the branches s_k
    (on for levels <= k) make up the rest: V_N = I_f / (g_n + G_N) = sqrt(N) * 50 mV."""
    g_n, v1, g_trim7 = 5e-3, 0.05, 1.4e-3
    i_f = math.sqrt(7) * v1 * (g_n + g_trim7)            # level 7: the trim bits alone
    total = {n: i_f / (math.sqrt(n) * v1) - g_n for n in range(1, 8)}
    dy = {f"t{n}_{b}": 0.2e-3 * 2 ** b for n in range(2, 8) for b in range(4)}
    for k in range(2, 7):
        dy[f"s{k}"] = total[k] - total[k + 1]
    dy["s1"] = total[1] - (total[2] - g_trim7)
    conds = []
    for k in range(5):
        f = 1.0 if k == 0 else scale
        conds.append(M.Condition(i_f, g_n, M.Array(0j, 0j, {e: v * f for e, v in dy.items()}),
                                 M.Gain([0.01, 1], [0.04, 4])))
    return conds


def test_yield_with_no_spread_passes_or_fails_on_the_check_conditions():
    conds = synthetic_conditions()
    sig = {e: 0.0 for e in M.ELEMENTS}
    yld, worst, refused, _ = M.yield_run(conds, sig, draws=5, seed=1)
    assert (yld, refused) == (100.0, 0)
    # every element 30 % weaker at the checks: the ratios move by far more than 6 %
    yld, worst, refused, _ = M.yield_run(synthetic_conditions(scale=0.7), sig, draws=5, seed=1)
    assert yld == 0.0 and min(worst) > 6.0
    with pytest.raises(M.ModelError):
        M.yield_run(conds, sig, draws=0)


def test_element_lines_and_monte_carlo_reading():
    # each switch's gate is its element's line (t_k for s_k, gN_b for tN_b), as drawn
    lines = [".subckt att_array att t1 gnd"]
    for e in M.ELEMENTS:
        line = "t" + e[1] if e.startswith("s") else "g" + e[1:]
        lines.append(f"XM{e} na {line} s_{e} gnd sg13_lv_nmos w=0.15u l=0.13u m=4")
        lines.append(f"XR{e} s_{e} gnd gnd rppd w=2u l=1u b=0")
    lines.append(".ends")
    el = M.elements_of("\n".join(lines))
    assert el["t7_3"] == ("w=0.15u l=0.13u m=4", ["w=2u l=1u b=0"])
    with pytest.raises(M.ModelError, match="no switch or resistor"):
        M.elements_of("\n".join(l for l in lines if " t3 " not in l))
    with pytest.raises(M.ModelError, match="no att_array"):
        M.elements_of("* nothing\n")
    # an ASCII raw file: two copies of each element, currents 1.0 and 1.2 mA (sigma 1/11)
    names, vals, i = [], [], 0
    for e in M.ELEMENTS:
        for j, cur in enumerate((-1.0e-3, -1.2e-3)):
            names.append(f"\t{i}\ti(vi_{e}_{j})\tcurrent")
            vals.append(cur)
            i += 1
    raw = "Variables:\n" + "\n".join(names) + "\nValues:\n 0\t" + "\n\t".join(map(str, vals))
    sig = M.mc_sigmas(raw, copies=2)
    assert sig["s1"] == pytest.approx(0.1e-3 / 1.1e-3, rel=1e-9)
    with pytest.raises(M.ModelError, match="expected"):
        M.mc_sigmas(raw, copies=3)
    with pytest.raises(M.ModelError, match="no values"):
        M.mc_sigmas("Variables:\n")


def test_mc_header_asks_for_the_kits_mismatch_sections():
    hdr = (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n"
           ".lib /k/cornerHBT.lib hbt_wcs\n")
    out = M.mc_header(hdr)
    assert "mos_ss_mismatch" in out and "res_wcs_mismatch" in out and "hbt_wcs\n" in out + "\n"
    with pytest.raises(M.ModelError):
        M.mc_header(".lib /k/cornerHBT.lib hbt_typ\n")
