"""Trim procedure: six trim codes from the seven level powers of a measured part, in one pass.

    python3 -m ammlevelpa.trim levels.csv

levels.csv is the header line ``level,power_dbm`` (case ignored) and one row for each level
1..7 (in any order): the power in dBm of the held level, read by a power meter, with every
level at its untrimmed trim code 7. The procedure prints six lines ``trimN = CODE`` (N = 2..7,
CODE 0..15) on stdout, and nothing else.

The method (architecture, "Level coding"). The aim is A_N / A_1 = sqrt(N), equal power steps
for a square-law detector. Level 1 has no trim and is the reference. The measured amplitude
ratio at code 7 is

    r_N = 10 ^ ((P_N - P_1) / 20)

and level N's trim code is the c that brings the trimmed ratio r_N law(N, c) closest to sqrt(N)
in log (in percent):

    trimN = argmin over c of | ln( r_N law(N, c) / sqrt(N) ) |

law(N, c) = A_N(c) / A_N(7) is level N's own relative amplitude at code c, taken from the level
law of the attenuator array at the output ("Level law of the attenuator array"), held in
ammlevelpa.trim_law as LAW. Each level's trim bits act on that level alone, so each code is
found by itself and no iteration with the part is needed. The law is inverted as it is, not
assumed flat: its steps run from about 2.5 % of the level at code 0 to 1.9 % at code 15.

Edge rule. Inside the range the chosen code leaves at most half of the local step. Beyond an
end code the same is allowed: a needed correction beyond code 0 (or code 15) by at most half of
that end's step (code 0 to 1, or 14 to 15, in log) takes the end code; beyond that the level is
out of the trim range and the procedure fails, naming every such level and by how much it
misses. The powers are checked to rise with the level first, so a level far enough off to pass
its neighbour is refused as not rising.

Bad input stops with a message on stderr, exit status 1 (2 for a wrong command line) and
nothing on stdout: a missing file, a missing or wrong header, a missing, repeated or unknown
level, a value that is not a plain finite number (text, nan, inf, an empty field), a row with
more or fewer than two fields, powers that do not rise with the level, a level out of the trim
range, or a law table that is not six levels of 16 finite positive values, strictly falling
with the code, 1.0 at code 7.
"""

import math
import os
import re
import sys

import numpy as np

LEVELS = tuple(range(1, 8))         # level 1 is the reference; it has no trim
TRIMMED = tuple(range(2, 8))        # levels with a 4-bit trim code
CODES = 16                          # trim codes 0..15
CODE_UNTRIMMED = 7                  # the state every level is measured in
HEADER = ("level", "power_dbm")
LAW_TOL = 1e-9                      # how far the table's code-7 value may sit from 1.0

_INT = re.compile(r"[0-9]+")
_NUMBER = re.compile(r"[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?")


class TrimError(Exception):
    """The input or the law table does not allow a trim; the message says why."""


# ----------------------------------------------------------------------------------------------
# The law table
# ----------------------------------------------------------------------------------------------

def check_law(law):
    """Check a law table {N: 16 values} and return it as {N: float array of 16}.

    Six levels N = 2..7, each 16 finite positive values for codes 0..15, strictly falling with
    the code, 1.0 at code 7 (within LAW_TOL). Raises TrimError naming what is wrong.
    """
    if not isinstance(law, dict):
        raise TrimError(f"law table: not a dict of levels but {type(law).__name__}")
    if set(law) != set(TRIMMED):
        raise TrimError(f"law table: levels {sorted(law, key=repr)}, expected {list(TRIMMED)}")
    checked = {}
    for n in TRIMMED:
        try:
            values = np.array([float(v) for v in law[n]], dtype=float)
        except (TypeError, ValueError):
            raise TrimError(f"law table: level {n} is not a sequence of numbers") from None
        if values.shape != (CODES,):
            raise TrimError(f"law table: level {n} has {values.size} values, expected {CODES}")
        if not np.all(np.isfinite(values)):
            raise TrimError(f"law table: level {n} holds a NaN or inf")
        if np.any(values <= 0):
            raise TrimError(f"law table: level {n} holds a value at or below zero")
        rising = np.nonzero(np.diff(values) >= 0)[0]
        if rising.size:
            c = int(rising[0])
            raise TrimError(f"law table: level {n} does not fall from code {c} to {c + 1} "
                            f"({values[c]:.6g} to {values[c + 1]:.6g})")
        if abs(values[CODE_UNTRIMMED] - 1.0) > LAW_TOL:
            raise TrimError(f"law table: level {n} reads {values[CODE_UNTRIMMED]:.9g} at code "
                            f"{CODE_UNTRIMMED}, expected 1.0")
        checked[n] = values
    return checked


def load_law():
    """The law table of ammlevelpa.trim_law, checked."""
    try:
        from ammlevelpa import trim_law
    except Exception as exc:        # a missing or broken table module must stop the trim
        raise TrimError(f"law table: cannot load ammlevelpa.trim_law: {exc}") from None
    if not hasattr(trim_law, "LAW"):
        raise TrimError("law table: ammlevelpa.trim_law holds no LAW")
    return check_law(trim_law.LAW)


# ----------------------------------------------------------------------------------------------
# Reading the level powers
# ----------------------------------------------------------------------------------------------

def read_levels(path):
    """Read levels.csv; return {level: power in dBm} for levels 1..7.

    Raises FileNotFoundError for a missing file and TrimError naming the file and line for
    anything else that is not the header line and one plain finite power for each level 1..7.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such level file")
    try:
        with open(path, encoding="utf-8-sig") as fh:
            lines = fh.read().splitlines()
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TrimError(f"{path}: empty file; expected the header line {','.join(HEADER)}")
    head = tuple(field.strip().lower() for field in lines[0].split(","))
    if head != HEADER:
        raise TrimError(f"{path}:1: header {lines[0].strip()[:60]!r}, expected "
                        f"{','.join(HEADER)!r}")

    powers = {}
    for num, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2:
            raise TrimError(f"{path}:{num}: {len(fields)} fields, expected 2 "
                            f"({','.join(HEADER)}): {line.strip()[:60]!r}")
        level, power = fields
        if not _INT.fullmatch(level):
            raise TrimError(f"{path}:{num}: level {level!r} is not a whole number")
        n = int(level)
        if n not in LEVELS:
            raise TrimError(f"{path}:{num}: level {n} is outside 1..7")
        if n in powers:
            raise TrimError(f"{path}:{num}: level {n} is given twice")
        if not _NUMBER.fullmatch(power):
            raise TrimError(f"{path}:{num}: power of level {n} is not a finite number: "
                            f"{power!r}")
        value = float(power)
        if not math.isfinite(value):           # a plain number too large for a float
            raise TrimError(f"{path}:{num}: power of level {n} is not finite: {power!r}")
        powers[n] = value
    missing = [n for n in LEVELS if n not in powers]
    if missing:
        raise TrimError(f"{path}: level{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(map(str, missing))} missing; need one row for each of 1..7")
    return powers


# ----------------------------------------------------------------------------------------------
# The trim
# ----------------------------------------------------------------------------------------------

def ratios(powers):
    """Measured amplitude ratios at code 7: r_N = 10^((P_N - P_1)/20), N = 2..7.

    Checks first that the powers rise with the level (P_1 < P_2 < ... < P_7).
    """
    for n in LEVELS[1:]:
        if not powers[n] > powers[n - 1]:
            raise TrimError(f"powers do not rise with the level: level {n} reads "
                            f"{powers[n]:.3f} dBm, level {n - 1} {powers[n - 1]:.3f} dBm")
    return {n: 10 ** ((powers[n] - powers[1]) / 20) for n in TRIMMED}


def reach(law_n):
    """The range of corrections law(N, c) the edge rule accepts: (lowest, highest).

    Half of the end's step in log beyond each end code: law(15) sqrt(law(15)/law(14)) and
    law(0) sqrt(law(0)/law(1)).
    """
    return (law_n[-1] * math.sqrt(law_n[-1] / law_n[-2]),
            law_n[0] * math.sqrt(law_n[0] / law_n[1]))


def code_for(n, r_n, law_n):
    """Level N's trim code: the c that brings r_N law(N, c) closest to sqrt(N) in log.

    Raises TrimError naming the level when the needed correction sqrt(N) / r_N lies beyond the
    edge rule's reach.
    """
    need = math.sqrt(n) / r_n                   # the correction law(N, c) that would be exact
    lowest, highest = reach(law_n)
    error = 100 * (r_n / math.sqrt(n) - 1)      # untrimmed ratio error against sqrt(N), %
    if need > highest:
        raise TrimError(
            f"level {n} is {-error:.1f} % low against sqrt({n}) and needs "
            f"{100 * (need - 1):+.1f} %; code 0 raises it by at most "
            f"{100 * (law_n[0] - 1):.1f} % (out of range past {100 * (highest - 1):.1f} %, "
            f"half of code 0's step beyond it)")
    if need < lowest:
        raise TrimError(
            f"level {n} is {error:.1f} % high against sqrt({n}) and needs "
            f"{100 * (need - 1):+.1f} %; code 15 lowers it by at most "
            f"{100 * (1 - law_n[-1]):.1f} % (out of range past {100 * (1 - lowest):.1f} %, "
            f"half of code 15's step beyond it)")
    miss = np.abs(np.log(r_n * law_n / math.sqrt(n)))
    return int(np.argmin(miss))                 # an exact tie goes to the lower code


def trim_codes(powers, law=None):
    """Trim codes {N: code} for N = 2..7 from the level powers {N: dBm} at code 7.

    law is a table {N: 16 values} (checked here); by default ammlevelpa.trim_law's. Every
    level out of the trim range is named in one TrimError.
    """
    law = load_law() if law is None else check_law(law)
    r = ratios(powers)
    codes, problems = {}, []
    for n in TRIMMED:
        try:
            codes[n] = code_for(n, r[n], law[n])
        except TrimError as exc:
            problems.append(str(exc))
    if problems:
        raise TrimError("out of the trim range: " + "; ".join(problems))
    return codes


def main(argv=None, law=None):
    """Command line: read the file, print the six codes; return the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 -m ammlevelpa.trim LEVELS.csv\n"
              "  LEVELS.csv: header level,power_dbm and levels 1..7 in dBm at trim code 7",
              file=sys.stderr)
        return 2
    try:
        codes = trim_codes(read_levels(argv[0]), law)
    except (TrimError, FileNotFoundError) as exc:
        print(f"ammlevelpa.trim: {exc}", file=sys.stderr)
        return 1
    print("\n".join(f"trim{n} = {codes[n]}" for n in TRIMMED))
    return 0


if __name__ == "__main__":
    sys.exit(main())
