"""Command benches of ammlevelpa: the runs that need the trim procedure between simulations.

    python3 -m ammlevelpa.command BENCH        (BENCH: trim, levels, walk)

The sign-off tool runs this from the project's root, once for each corner (and, for trim, each
mismatch sample), with SIGNOFF_DIR (the run's folder), SIGNOFF_HEADER (the corner's model
libraries, temperature, seed and supply parameters) and SIGNOFF_NETLIST (the listed cells) set.
Each bench's deck lives in benches/ as a plain ngspice deck; this module writes the run's copy
of it: the header and the cells first, then the deck with its `.include cells/...` and
`.include benches/...` lines expanded in place and $ROOT set to the project's root, and runs
ngspice on it in the run's folder (one thread: the start-up file that the sign-off tool writes).

* trim: benches/trim.sp, one ngspice run: the untrimmed sweep at 27 C, 1.2 V, the trim procedure
  called from inside the run (so the sample keeps its mismatch), the four trimmed sweeps.
* levels: benches/trim_sweep.sp (levels 1..7 at 27 C, 1.2 V, code 7, this corner's process),
  the power meter's reading and the trim procedure (python3 -m ammlevelpa.trim), then
  benches/levels.sp at the corner with level 7's trimmed code as `.param c7t`. A part that the
  procedure refuses runs at code 7 and prints trim_refused = 1 (a row holds it at 0).
* walk: the same sweep and procedure, then benches/walk.sp at the corner twice: at the six
  trimmed codes (`.param c2t .. c7t`, trimmed = 1), then at code 7 (trimmed = 0).

Figures are printed by ammlevelpa/post.py from the files the decks write. Any failure (ngspice's
exit status or an error in its log, a missing file, the procedure refusing the part) prints a
message on stderr and exits non-zero, with no figure.
"""

import os
import re
import subprocess
import sys

from ammlevelpa import post

ROOT = post.ROOT
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
# ngspice's own words for a failed run (a timestep failure, an unknown model, a parse error)
NG_ERROR = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|"
                      r"timestep too small|unable to open input file|no such command|"
                      r"could not find a valid modelname|undefined parameter", re.I | re.M)


class CommandError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise CommandError(f"{name} is not set: run this through `signoff run` or `signoff sim`")
    return value


def expand(path, seen=()):
    """The deck at `path` (relative to the root) with its project includes expanded in place
    and $ROOT replaced by the project's root; the first line (the title) is dropped."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise CommandError(f"{path} includes itself")
    try:
        lines = open(full, encoding="ascii").read().split("\n")
    except OSError as exc:
        raise CommandError(f"cannot read {path}: {exc}") from None
    out = []
    for line in lines[1:]:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)) and not m.group(1).startswith("$"):
            out.append(f"* ---- {m.group(1)}, expanded")
            out.append(expand(m.group(1), seen + (full,)))
            out.append(f"* ---- end of {m.group(1)}")
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


def write_deck(folder, src, name, params=None):
    """Write the run's deck `name` in `folder` from benches/`src`; params override .param values
    (written after the deck's own, so they win)."""
    title = open(os.path.join(ROOT, src), encoding="ascii").readline().rstrip("\n")
    body = expand(src)
    lines = [title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    if params:
        # .param lines must come before .control; put them ahead of the body's control section
        head, sep, tail = body.partition("\n.control")
        body = head + "\n" + "\n".join(f".param {k}={v}" for k, v in params.items()) + sep + tail
    path = os.path.join(folder, name)
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n" + body + "\n")
    return path


def ngspice(folder, deck, log):
    """Run ngspice in batch mode; refuse a failed run."""
    environ = dict(os.environ)
    environ["PYTHONPATH"] = ROOT + (os.pathsep + environ["PYTHONPATH"]
                                    if environ.get("PYTHONPATH") else "")
    with open(os.path.join(folder, log), "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT, env=environ).returncode
    text = open(os.path.join(folder, log), errors="replace").read()
    bad = NG_ERROR.search(text)
    if rc != 0 or bad:
        why = f"exit status {rc}" if rc else f"'{bad.group(0).strip()}'"
        raise CommandError(f"ngspice {deck} failed ({why}); see {os.path.join(folder, log)}")


def trim_codes(folder, sweep="sweep0.txt"):
    """The power meter's reading of the untrimmed sweep, and the trim procedure on it, called as
    a user calls it: {N: code}."""
    post.meter(os.path.join(folder, sweep), os.path.join(folder, "levels.csv"))
    res = subprocess.run([sys.executable, "-m", "ammlevelpa.trim", "levels.csv"], cwd=folder,
                         capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=ROOT))
    if res.returncode != 0:
        raise CommandError("the trim procedure refused this part: " + res.stderr.strip())
    return post.parse_codes(res.stdout)


def run(bench):
    folder = env("SIGNOFF_DIR")
    if bench == "trim":
        ngspice(folder, write_deck(folder, "benches/trim.sp", "run.sp"), "run.log")
        post.trim(folder)
    elif bench in ("levels", "walk"):
        ngspice(folder, write_deck(folder, "benches/trim_sweep.sp", "sweep.sp"), "sweep.log")
        # a part that the procedure refuses runs untrimmed, and says so as a figure
        # (trim_refused, held by a row), so that the bench's other rows are still judged
        try:
            codes = trim_codes(folder)
            post.emit("trim_refused", 0)
        except CommandError as exc:
            sys.stderr.write(f"ammlevelpa.command {bench}: {exc}; the part runs untrimmed\n")
            codes = {n: 7 for n in range(2, 8)}
            post.emit("trim_refused", 1)
        with open(os.path.join(folder, "codes.txt"), "w") as fh:
            fh.write("".join(f"trim{n} = {codes[n]}\n" for n in range(2, 8)))
        params = {f"c{n}t": codes[n] for n in range(2, 8)}
        if bench == "levels":
            ngspice(folder, write_deck(folder, "benches/levels.sp", "run.sp", params), "run.log")
        else:
            # two runs: the co-simulated decoder does not come back after ngspice's reset
            for trimmed, name in ((1, "walk_trimmed.txt"), (0, "walk.txt")):
                deck = write_deck(folder, "benches/walk.sp", f"run{trimmed}.sp",
                                  dict(params, trimmed=trimmed))
                ngspice(folder, deck, f"run{trimmed}.log")
                os.replace(os.path.join(folder, "walk.txt"), os.path.join(folder, name))
        post.BENCHES[bench](folder)
    else:
        raise CommandError(f"no command bench {bench!r} (trim, levels, walk)")


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m ammlevelpa.command {trim|levels|walk}\n")
        return 2
    try:
        run(argv[1])
    except (CommandError, post.BenchError, ValueError, OSError) as exc:
        sys.stderr.write(f"ammlevelpa.command {argv[1]}: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
