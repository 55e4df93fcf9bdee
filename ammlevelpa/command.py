"""Command benches of ammlevelpa: the runs that need the trim procedure between simulations.

    python3 -m ammlevelpa.command BENCH        (BENCH: trim, levels, walk, model)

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
  benches/levels.sp at the corner with level 7's trimmed code as `.param c7t` and the routed
  decoder's timing at the Liberty corner of the run's process (`.param dec_dly`, `dec_edge`:
  slow for ss, fast for ff, typical otherwise; cells/decoder_lines.sp), which decoder.txt in the
  run's folder keeps for the post script's windows; then benches/levels_idle.sp with the same
  part and timing: level 7 at the trimmed code as the first level after the operating point
  (the idle state), one of level 7's readings. A part that the
  procedure refuses runs at code 7 and prints trim_refused = 1 (a row holds it at 0).
* walk: the same sweep and procedure, then benches/walk.sp at the corner twice: at the six
  trimmed codes (`.param c2t .. c7t`, trimmed = 1), then at code 7 (trimmed = 0).
* settle: benches/trim_sweep.sp (each level held 4 ns) and benches/settle_sweep.sp (each held
  until settled, 30 ns) on the same part, the power meter's reading of each and the trim
  procedure on each (post.settle): how far the 4 ns holds move the ratios and codes.
* model: the model's block runs (benches/model_array.sp; benches/model_chain.sp with the
  array's instance taken out of the chain, once for the node and the drive at the model's five
  conditions, then once a condition for the gain after the node; benches/model_driver.sp at the
  corner), an instance Monte Carlo of the array's elements on the kit's mismatch model (a deck
  written here, ammlevelpa/model.py mc_deck), then the model's figures (ammlevelpa/model.py).

Figures are printed by ammlevelpa/post.py (ammlevelpa/model.py for the model) from the files
the decks write. Any failure (ngspice's
exit status or an error in its log, a missing file, the procedure refusing the part) prints a
message on stderr and exits non-zero, with no figure.
"""

import os
import re
import subprocess
import sys

from ammlevelpa import model, post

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


def write_deck(folder, src, name, params=None, drop=None):
    """Write the run's deck `name` in `folder` from benches/`src`; params override .param values
    (written after the deck's own, so they win); drop, a regular expression, comments out the
    lines it matches (the model bench takes the array's instance out of the chain)."""
    title = open(os.path.join(ROOT, src), encoding="ascii").readline().rstrip("\n")
    body = expand(src)
    if drop:
        body, n = re.subn(drop, lambda mt: "* taken out for this run: " + mt.group(0), body,
                          flags=re.M)
        if n != 1:
            raise CommandError(f"{src}: {n} lines match {drop!r}, one expected")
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
    # stdout and stderr apart: ngspice buffers the one and not the other, so in one file its
    # notes land inside printed lines ("yn_re_4 = 1.184Note: ...")
    with open(os.path.join(folder, log), "w") as out, \
            open(os.path.join(folder, log + ".err"), "w") as err:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err,
                            env=environ).returncode
    text = "\n".join(open(os.path.join(folder, f), errors="replace").read()
                     for f in (log, log + ".err"))
    bad = NG_ERROR.search(text)
    if rc != 0 or bad:
        why = f"exit status {rc}" if rc else f"'{bad.group(0).strip()}'"
        raise CommandError(f"ngspice {deck} failed ({why}); see {os.path.join(folder, log)}")


def trim_codes(folder, sweep="sweep0.txt"):
    """The power meter's reading of the untrimmed sweep (levels_4ns.csv), taken to a tester's
    reading of the part (levels held until settled: post.held, levels.csv), and the trim
    procedure on it, called as a user calls it: {N: code}."""
    # the 4 ns sweep's reading, then what a tester reads of the same part (held levels)
    post.meter(os.path.join(folder, sweep), os.path.join(folder, "levels_4ns.csv"))
    post.held(os.path.join(folder, "levels_4ns.csv"), os.path.join(folder, "levels.csv"))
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
        # the decoder's clock to its output cells' inputs and their edge at the Liberty corner
        # of this corner's process (cells/decoder_lines.sp); decoder.txt keeps it for the reader
        params.update(post.write_decoder(folder, env("SIGNOFF_PROCESS")))
        if bench == "levels":
            ngspice(folder, write_deck(folder, "benches/levels.sp", "run.sp", params), "run.log")
            # level 7 after a long idle: the first level 7 after the operating point
            ngspice(folder, write_deck(folder, "benches/levels_idle.sp", "idle.sp", params),
                    "idle.log")
        else:
            # two runs: the co-simulated decoder does not come back after ngspice's reset
            for trimmed, name in ((1, "walk_trimmed.txt"), (0, "walk.txt")):
                deck = write_deck(folder, "benches/walk.sp", f"run{trimmed}.sp",
                                  dict(params, trimmed=trimmed))
                ngspice(folder, deck, f"run{trimmed}.log")
                os.replace(os.path.join(folder, "walk.txt"), os.path.join(folder, name))
        post.BENCHES[bench](folder)
    elif bench == "model":
        run_model(folder)
    elif bench == "settle":
        run_settle(folder)
    else:
        raise CommandError(f"no command bench {bench!r} (trim, levels, walk, model)")


def run_settle(folder):
    """The settle bench (design review C3; design/settle.toml): a part of this corner's process
    without mismatch, at 27 C and 1.2 V, swept twice: benches/trim_sweep.sp as the levels bench
    runs it (each level held 4 ns, sweep_4ns.txt), then benches/settle_sweep.sp with every level
    held until settled (30 ns, sweep_settled.txt). The power meter's reading of each
    (levels_4ns.csv, levels_settled.csv), then the figures (post.settle), which call the trim
    procedure on each reading as a user calls it. Both sweeps are written at ngspice's own time
    points, as every bench's (benches/settle_sweep.sp says why)."""
    ngspice(folder, write_deck(folder, "benches/trim_sweep.sp", "sweep_4ns.sp"), "sweep_4ns.log")
    os.replace(os.path.join(folder, "sweep0.txt"), os.path.join(folder, "sweep_4ns.txt"))
    ngspice(folder, write_deck(folder, "benches/settle_sweep.sp", "sweep_settled.sp"),
            "sweep_settled.log")
    for _, sweep, csv, tl, t0 in post.SETTLE_RUNS:
        post.meter(os.path.join(folder, sweep), os.path.join(folder, csv), tl=tl, t0=t0)
    post.settle(folder)


XATT = r"^Xatt\s.*$"            # the array's instance in cells/ammlevelpa_rf.sp


def run_model(folder):
    """The model bench: the block runs at the model's five conditions, the whole chain at level 7
    at the corner, the element spreads, then the model (ammlevelpa/model.py) and its figures."""
    temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    try:
        here = [k for k, (tc, vc) in enumerate(model.CONDITIONS)
                if abs(tc - temp) < 1e-6 and abs(vc - vdd) < 1e-6][0]
    except IndexError:
        raise CommandError(f"the corner's {temp} C, {vdd} V is none of the model's conditions "
                           f"{model.CONDITIONS}") from None
    read = lambda name: open(os.path.join(folder, name), errors="replace").read()
    # the array's element admittances, the node, the drive
    ngspice(folder, write_deck(folder, "benches/model_array.sp", "array.sp"), "array.log")
    arr_v = model.read_printed(read("array.log"), "array.log")
    ngspice(folder, write_deck(folder, "benches/model_chain.sp", "chain.sp", {"run": 1},
                               drop=XATT), "chain.log")
    chain_v = model.read_printed(read("chain.log"), "chain.log")
    conds = []
    for k in range(len(model.CONDITIONS)):
        t, cols = post.read_named(os.path.join(folder, f"drive{k}"))
        i_f = model.tail_amplitude(t, post.col(cols, "i(vsx)", f"drive{k}"))
        y_n = complex(model.need(chain_v, f"yn_re_{k}", "chain.log"),
                      model.need(chain_v, f"yn_im_{k}", "chain.log"))
        conds.append(model.Condition(i_f, y_n, model.Array.from_values(arr_v, k, "array.log")))
    # the gain after the node at each condition's level amplitudes
    for k, (tc, vc) in enumerate(model.CONDITIONS):
        amps = [conds[k].node(n, model.untrimmed()) for n in model.LEVELS]
        params = {"run": 2, "tc": tc, "vdd": vc, "vddd": vc}
        params.update({f"a{n}": f"{a:.6g}" for n, a in zip(model.LEVELS, amps)})
        ngspice(folder, write_deck(folder, "benches/model_chain.sp", f"gain{k}.sp", params,
                                   drop=XATT), f"gain{k}.log")
        os.replace(os.path.join(folder, "gain.txt"), os.path.join(folder, f"gain{k}.txt"))
        t, cols = post.read_named(os.path.join(folder, f"gain{k}.txt"))
        out = model.gain_points(t, post.col(cols, "v(rf_out)", f"gain{k}.txt"), amps)
        conds[k].gain = model.Gain(amps, out)
    # the transistors' level 7 and the output noise, at the corner
    ngspice(folder, write_deck(folder, "benches/model_driver.sp", "driver.sp"), "driver.log")
    drv_v = model.read_printed(read("driver.log"), "driver.log")
    t, cols = post.read_named(os.path.join(folder, "driver.txt"))
    a7_tran = model.tail_amplitude(t, post.col(cols, "v(rf_out)", "driver.txt"))
    # element spreads: the array's elements as this run simulates them, the kit's mismatch
    elements = model.elements_of(open(env("SIGNOFF_NETLIST")).read())
    with open(os.path.join(folder, "mc.sp"), "w") as fh:
        fh.write(model.mc_deck(open(env("SIGNOFF_HEADER")).read(), elements, vdd))
    ngspice(folder, "mc.sp", "mc.log")
    sigmas = model.mc_sigmas(read("mc.raw"))
    model.report(conds, here, a7_tran, drv_v, sigmas)


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m ammlevelpa.command {trim|levels|walk|model}\n")
        return 2
    try:
        run(argv[1])
    except (CommandError, post.BenchError, model.ModelError, ValueError, OSError) as exc:
        sys.stderr.write(f"ammlevelpa.command {argv[1]}: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
