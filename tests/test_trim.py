"""Tests of ammlevelpa.trim: level powers with known codes in, the same codes out.

A part whose level N reads sqrt(N) / law(N, c) against level 1 at code 7 must get code c back.
The cases/trim_*.csv files are of two kinds:

* built from the law table (the codes, skew and 20-log cases): made by the BUILT table below,
  P_1 = -1.52 dBm and P_N = P_1 + 20 log10(ratio_N), four decimals, from the table that
  design/trim_law.py generates. When that table is generated again,
  test_built_cases_match_the_law_table fails, and ``PYTHONPATH=. python3 tests/test_trim.py``
  (from the project's top folder) writes them again; then check the expected codes by hand;
* hand-written faults: a missing, repeated or unknown level, a level or power that is text,
  nan, inf, a number too large for a float, an empty field, a wrong or missing header, an
  extra column, a row of one field, an empty file, powers not rising, and a level beyond
  code 0's or code 15's reach.

Every failing case is run as a user runs it (python3 -m ammlevelpa.trim FILE, in a subprocess)
and must give a non-zero exit, a message on stderr and nothing on stdout; the same files are
also read by the functions directly. The cases are tight enough to catch a sign error (8 %
high must give a code above 7) and 10 log in place of 20 log (trim_20log.csv gives level 2 a
different code, and pushes the other levels out of range).
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ammlevelpa import trim
from ammlevelpa.trim_law import LAW

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
P1_DBM = -1.52                      # level 1 at code 7 in the built cases


# ---------------------------------------------------------------------------------------------
# Cases built from the law
# ---------------------------------------------------------------------------------------------

def at_codes(codes):
    """Ratios A_N/A_1 at code 7 of a part that needs these codes: sqrt(N) / law(N, c)."""
    return {n: math.sqrt(n) / LAW[n][c] for n, c in codes.items()}


def skewed(share):
    """Ratios of a part with every level off sqrt(N) by the same share (0.08: 8 % high)."""
    return {n: (1 + share) * math.sqrt(n) for n in trim.TRIMMED}


def every(code):
    return {n: code for n in trim.TRIMMED}


# a mix with both end codes; the powers still rise with the level
MIX = {2: 0, 3: 10, 4: 4, 5: 13, 6: 9, 7: 15}

# file: (ratios A_N/A_1 at code 7, expected codes)
BUILT = {
    "trim_codes_7.csv": (at_codes(every(7)), every(7)),
    "trim_codes_1.csv": (at_codes(every(1)), every(1)),
    "trim_codes_14.csv": (at_codes(every(14)), every(14)),
    "trim_codes_mix.csv": (at_codes(MIX), MIX),
    # 8 % high needs law 1/1.08 = 0.9259: code 11 (level 2: 0.9211, 0.52 % off) before 10
    # (0.9398, 1.50 %); 8 % low needs 1/0.92 = 1.0870: code 3 (1.0951, 0.75 % off) before 4
    # (1.0703, 1.54 %); the other levels' laws give the same codes
    "trim_skew_up.csv": (skewed(0.08), every(11)),
    "trim_skew_down.csv": (skewed(-0.08), every(3)),
    # level 2 at 1.25 (11.6 % low; 1.938 dB over level 1): 20 log gives code 2 (law 1.1225
    # against the needed 1.1314); 10 log would read 1.5625 and give code 12 (0.9037 against
    # 0.9051), and would put levels 3..7 (read as N against sqrt(N)) out of range
    "trim_20log.csv": ({**at_codes(every(7)), 2: 1.25}, {**every(7), 2: 2}),
}


def powers_of(ratios):
    return {1: P1_DBM, **{n: P1_DBM + 20 * math.log10(r) for n, r in ratios.items()}}


def write_built():
    for name, (ratios, _) in BUILT.items():
        powers = powers_of(ratios)
        with open(CASES / name, "w") as fh:
            fh.write("level,power_dbm\n")
            fh.writelines(f"{n},{powers[n]:.4f}\n" for n in trim.LEVELS)


def run_cli(*args):
    """python3 -m ammlevelpa.trim ARGS, as a user runs it, from the project's top folder."""
    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "ammlevelpa.trim", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_codes(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 6, stdout
    codes = {}
    for line, n in zip(lines, trim.TRIMMED):
        name, eq, value = line.split(" ")
        assert (name, eq) == (f"trim{n}", "=") and value.isdigit(), line
        codes[n] = int(value)
    return codes


def assert_refused(proc, *words):
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert proc.stderr.strip()
    for word in words:
        assert word in proc.stderr, proc.stderr


# ---------------------------------------------------------------------------------------------
# Known codes
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(BUILT))
def test_built_cases_match_the_law_table(name):
    want = powers_of(BUILT[name][0])
    got = trim.read_levels(CASES / name)
    for n in trim.LEVELS:
        assert got[n] == pytest.approx(want[n], abs=6e-5), (
            f"{name} was built from another law table: write the built cases again "
            "(PYTHONPATH=. python3 tests/test_trim.py) and check their expected codes")


@pytest.mark.parametrize("name", sorted(BUILT))
def test_known_codes_from_the_command_line(name):
    proc = run_cli(CASES / name)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    assert parse_codes(proc.stdout) == BUILT[name][1]


@pytest.mark.parametrize("name", sorted(BUILT))
def test_known_codes_direct(name):
    assert trim.trim_codes(trim.read_levels(CASES / name)) == BUILT[name][1]


def test_skew_sign():
    """A part reading high needs a higher code (more shunt), one reading low a lower one."""
    up = trim.trim_codes(trim.read_levels(CASES / "trim_skew_up.csv"))
    down = trim.trim_codes(trim.read_levels(CASES / "trim_skew_down.csv"))
    assert all(up[n] > 7 > down[n] for n in trim.TRIMMED)


def test_ratio_is_20_log():
    powers = {n: 6.0206 * (n - 1) / 6 for n in trim.LEVELS}      # 1.0034 dB a level
    r = trim.ratios(powers)
    assert r[7] == pytest.approx(2.0, rel=1e-5)                     # 6.0206 dB: 2 x, not 4 x
    assert r[4] == pytest.approx(math.sqrt(2), rel=1e-5)            # 3.0103 dB: sqrt(2) x


def test_every_code_comes_back_at_every_level():
    law = trim.load_law()
    for n in trim.TRIMMED:
        for c in range(trim.CODES):
            assert trim.code_for(n, at_codes({n: c})[n], law[n]) == c


def test_chosen_code_is_nearest_in_log_and_within_half_a_step():
    """Over the whole range, finely: no other code is nearer sqrt(N), and the residue is at
    most half of the larger step next to the chosen code."""
    law = trim.load_law()
    for n in trim.TRIMMED:
        lowest, highest = trim.reach(law[n])
        # the reach's own ends, 1e-12 inside (sqrt(N) / r does not give `need` back exactly)
        for need in np.geomspace(lowest * (1 + 1e-12), highest * (1 - 1e-12), 2001):
            r = math.sqrt(n) / need
            c = trim.code_for(n, r, law[n])
            miss = [abs(math.log(r * law[n][k] / math.sqrt(n))) for k in range(trim.CODES)]
            assert miss[c] == min(miss)
            steps = [math.log(law[n][k] / law[n][k + 1]) for k in (c - 1, c) if 0 <= k < 15]
            assert miss[c] <= max(steps) / 2 + 1e-12


def test_codes_are_found_per_level():
    """A level's code does not depend on the other levels' powers."""
    base = trim.trim_codes(powers_of(at_codes(MIX)))
    moved = powers_of({**at_codes(MIX), 6: math.sqrt(6) / LAW[6][12]})
    assert trim.trim_codes(moved) == {**base, 6: 12}


# ---------------------------------------------------------------------------------------------
# Edge rule
# ---------------------------------------------------------------------------------------------

def half_step_past(law_n, end, share):
    """The correction law(N, c) needed `share` of the end's log step past code 0 or 15."""
    if end == 0:
        return law_n[0] * (law_n[0] / law_n[1]) ** share
    return law_n[15] * (law_n[15] / law_n[14]) ** share


@pytest.mark.parametrize("end", [0, 15])
def test_edge_rule(end):
    law = trim.load_law()
    for n in trim.TRIMMED:
        inside = math.sqrt(n) / half_step_past(law[n], end, 0.45)
        assert trim.code_for(n, inside, law[n]) == end
        outside = math.sqrt(n) / half_step_past(law[n], end, 0.55)
        with pytest.raises(trim.TrimError, match=rf"level {n} .*code {end}"):
            trim.code_for(n, outside, law[n])


def test_out_of_range_names_every_level():
    ratios = {**at_codes(every(7)), 2: 0.80 * math.sqrt(2), 7: 1.20 * math.sqrt(7)}
    powers = powers_of(ratios)
    aim = trim.held_aim(powers, trim.load_held())
    with pytest.raises(trim.TrimError) as exc:
        trim.trim_codes(powers)
    text = str(exc.value)
    low = 100 * (1 - 0.80 / aim[2])             # against the held aim sqrt(N) h_N
    high = 100 * (1.20 / aim[7] - 1)
    assert f"level 2 is {low:.1f} % low against its aim sqrt(2) x {aim[2]:.4f}" in text
    assert f"level 7 is {high:.1f} % high against its aim sqrt(7) x {aim[7]:.4f}" in text
    assert "code 0" in text and "code 15" in text
    assert not any(f"level {n}" in text for n in (3, 4, 5, 6))


# ---------------------------------------------------------------------------------------------
# Held levels: the aim sqrt(N) h_N and the 4 ns reading taken to a tester's
# ---------------------------------------------------------------------------------------------

# a held table with known answers: at P7 = 5 dBm level 7 reads 1 % (0.0864 dB) higher held than
# at 4 ns against level 1, at 9 dBm 1 % lower; the other levels as level 1
HELD_TEST = (("low", 5.0, {1: 0.02, 2: 0.02, 3: 0.02, 4: 0.02, 5: 0.02, 6: 0.02,
                           7: 0.02 + 20 * math.log10(1.01)}),
             ("high", 9.0, {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.05, 6: 0.05,
                            7: 0.05 + 20 * math.log10(0.99)}))


def held_part(code7, p7_shift, factor):
    """Held powers of a part needing code code7 on level 7 (code 7 elsewhere) at 4 ns, with its
    level 7 read `factor` higher on held levels, all powers shifted so that P7 sits where asked."""
    powers = powers_of({**at_codes(every(7)), 7: math.sqrt(7) / LAW[7][code7] * factor})
    return {n: p + p7_shift - powers[7] for n, p in powers.items()}


def test_held_aim_takes_the_measured_difference_both_ways():
    """A part whose level 7 needs code 9 read at 4 ns; held it reads 1 % higher at the low
    point and 1 % lower at the high one. With the held aim it gets code 9 at both; without the
    aim (a table of zeros) the 1 % moves it half a step (about 2 %), to the neighbour toward
    which the reading moved: 10 when it reads high, 8 when low."""
    zero = (("a", 0.0, {n: 0.0 for n in trim.LEVELS}), ("b", 20.0, {n: 0.0 for n in trim.LEVELS}))
    for p7, factor in ((5.0, 1.01), (9.0, 0.99)):
        part = held_part(9, p7, factor)
        step = LAW[7][9] / LAW[7][10] if factor > 1 else LAW[7][8] / LAW[7][9]
        # the 1 % must lie beyond half the local step for the test to tell the two apart
        assert abs(math.log(factor)) > 0.5 * math.log(step) - 0.003
        assert trim.trim_codes(part, held=HELD_TEST)[7] == 9
        bare = trim.trim_codes(part, held=zero)[7]
        assert bare == (10 if factor > 1 else 8) or abs(math.log(factor)) < 0.5 * math.log(step)


def test_held_table_is_interpolated_in_p7_and_held_at_its_ends():
    rows = trim.check_held(HELD_TEST)
    mid = trim.held_dp(rows, 7.0)
    assert mid[1] == pytest.approx(0.035)
    assert mid[7] == pytest.approx(0.035 + 10 * math.log10(1.01 * 0.99))
    assert trim.held_dp(rows, 2.0)[7] == pytest.approx(HELD_TEST[0][2][7])     # below: the end
    assert trim.held_dp(rows, 12.0)[7] == pytest.approx(HELD_TEST[1][2][7])    # above: the end
    # on the 4 ns axis each point sits at P7 - dp_7
    at = HELD_TEST[1][1] - HELD_TEST[1][2][7]
    assert trim.held_dp(rows, at, axis="4ns")[1] == pytest.approx(0.05)


def test_tester_powers_inverts_the_aim():
    """A 4 ns reading taken to a tester's and trimmed gives the codes that the 4 ns reading gets
    with no held correction: the benches' codes are the tester's."""
    zero = (("a", 0.0, {n: 0.0 for n in trim.LEVELS}), ("b", 20.0, {n: 0.0 for n in trim.LEVELS}))
    for codes in (every(7), MIX, every(3)):
        p4 = powers_of(at_codes(codes))
        held = trim.tester_powers(p4, HELD_TEST)
        assert held[7] - p4[7] == pytest.approx(trim.held_dp(trim.check_held(HELD_TEST), p4[7],
                                                             axis="4ns")[7])
        assert trim.trim_codes(held, held=HELD_TEST) == trim.trim_codes(p4, held=zero) == codes


@pytest.mark.parametrize("bad, words", [
    ((("a", 5.0, {1: 0.0}),), "point"),
    ((("a", 5.0, {n: 0.0 for n in range(1, 8)}),), "at least 2"),
    ((("a", 5.0, {n: 0.0 for n in range(1, 8)}), ("b", 4.0, {n: 0.0 for n in range(1, 8)})),
     "rise"),
    ((("a", 5.0, {**{n: 0.0 for n in range(1, 8)}, 3: float("nan")}),
      ("b", 6.0, {n: 0.0 for n in range(1, 8)})), "NaN"),
    ((("a", 5.0, {**{n: 0.0 for n in range(1, 8)}, 3: 2.0}),
      ("b", 6.0, {n: 0.0 for n in range(1, 8)})), "beyond 1 dB"),
    ("garbled", "point"),
])
def test_a_bad_held_table_is_refused(bad, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.trim_codes(powers_of(at_codes(every(7))), held=bad)


def test_the_committed_held_table_is_sound():
    rows = trim.load_held()
    assert len(rows) >= 2


# ---------------------------------------------------------------------------------------------
# Refused input
# ---------------------------------------------------------------------------------------------

# hand-written fault files: the words the message must hold
FAULTS = {
    "trim_missing_level.csv": ["level 4 missing"],
    "trim_repeated_level.csv": ["level 3 is given twice"],
    "trim_level_8.csv": ["level 8 is outside 1..7"],
    "trim_level_text.csv": ["level 'two' is not a whole number"],
    "trim_text.csv": ["power of level 5", "'about 3'"],
    "trim_nan.csv": ["power of level 6", "'nan'"],
    "trim_inf.csv": ["power of level 2", "'inf'"],
    "trim_overflow.csv": ["power of level 7 is not finite", "'1e999'"],
    "trim_empty_field.csv": ["power of level 4", "''"],
    "trim_wrong_header.csv": ["header", "level,power_dbm"],
    "trim_no_header.csv": ["header", "level,power_dbm"],
    "trim_extra_column.csv": [":5: 3 fields, expected 2"],
    "trim_short_row.csv": [":3: 1 fields, expected 2"],
    "trim_empty.csv": ["empty file"],
    "trim_not_rising.csv": ["do not rise", "level 5"],
    # the misses are read against each level's held aim sqrt(N) h_N (ammlevelpa.held_law), so
    # the words, not the figures, which move with the generated table
    "trim_beyond_code0.csv": ["level 5 is", "% low against its aim sqrt(5)", "code 0 raises"],
    "trim_beyond_code15.csv": ["level 3 is", "% high against its aim sqrt(3)", "code 15 lowers"],
}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_fault_refused_from_the_command_line(name):
    assert (CASES / name).is_file()
    assert_refused(run_cli(CASES / name), *FAULTS[name])


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_fault_refused_direct(name, capsys):
    with pytest.raises(trim.TrimError) as exc:
        trim.trim_codes(trim.read_levels(CASES / name))
    for word in FAULTS[name]:
        assert word in str(exc.value)
    assert trim.main([str(CASES / name)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and FAULTS[name][0] in out.err


def test_missing_file(tmp_path):
    missing = tmp_path / "levels.csv"
    assert_refused(run_cli(missing), "no such level file")
    with pytest.raises(FileNotFoundError):
        trim.read_levels(missing)


@pytest.mark.parametrize("args", [[], ["a.csv", "b.csv"], ["--help"]])
def test_command_line_usage(args):
    proc = run_cli(*args)
    assert proc.returncode == 2
    assert proc.stdout == "" and "usage" in proc.stderr


def test_equal_powers_do_not_rise():
    powers = powers_of(at_codes(every(7)))
    powers[6] = powers[5]
    with pytest.raises(trim.TrimError, match="level 6"):
        trim.trim_codes(powers)


# ---------------------------------------------------------------------------------------------
# The law table
# ---------------------------------------------------------------------------------------------

def test_law_table_loads():
    law = trim.load_law()
    assert sorted(law) == list(trim.TRIMMED)
    assert all(law[n][7] == 1.0 and law[n].shape == (16,) for n in law)


def spoil(n, **change):
    law = {k: list(v) for k, v in LAW.items()}
    for code, value in change.items():
        law[n][int(code[1:])] = value
    return law


BAD_LAWS = {
    "five levels": ({k: v for k, v in LAW.items() if k != 4}, "levels"),
    "level 1 added": ({**LAW, 1: LAW[2]}, "levels"),
    "15 values": ({**LAW, 5: LAW[5][:15]}, "level 5 has 15 values"),
    "17 values": ({**LAW, 5: LAW[5] + (0.5,)}, "level 5 has 17 values"),
    "text": ({**LAW, 3: "falling"}, "level 3 is not a sequence of numbers"),
    "nan": (spoil(6, c3=float("nan")), "level 6 holds a NaN"),
    "inf": (spoil(6, c0=float("inf")), "level 6 holds a NaN or inf"),
    "zero": (spoil(2, c15=0.0), "level 2 holds a value at or below zero"),
    "negative": (spoil(2, c15=-0.85), "level 2 holds a value at or below zero"),
    "flat": (spoil(7, c10=LAW[7][9]), "level 7 does not fall from code 9 to 10"),
    "rising": (spoil(4, c1=1.5), "level 4 does not fall from code 0 to 1"),
    "not 1 at code 7": ({n: tuple(v * 1.01 for v in LAW[n]) for n in LAW},
                        "level 2 reads 1.01 at code 7"),
    "not a dict": (list(LAW.values()), "not a dict"),
}


@pytest.mark.parametrize("what", sorted(BAD_LAWS))
def test_bad_law_table_refused(what, capsys):
    law, words = BAD_LAWS[what]
    with pytest.raises(trim.TrimError, match="law table") as exc:
        trim.check_law(law)
    assert words in str(exc.value)
    assert trim.main([str(CASES / "trim_codes_7.csv")], law=law) == 1
    out = capsys.readouterr()
    assert out.out == "" and words in out.err


if __name__ == "__main__":
    write_built()
