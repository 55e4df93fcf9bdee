"""The datasheet of ammlevelpa, generated from one sign-off run.

    python3 -m ammlevelpa.datasheet [RUN_FOLDER] [--out DIR] [--config TOML] [--pending FILE]
                                    [--mc DIR] [--crossings DIR] [--crossings-config TOML]

RUN_FOLDER is the folder that `signoff run signoff/ammlevelpa.toml` leaves (default
build/signoff/ammlevelpa). The command writes DIR/datasheet.md (default doc/) and its plots
DIR/*.png, and references the layout picture doc/att_array_layout.png that `make layout-png`
draws. Everything is read from files, nothing is simulated:

* the run: report.json (verdict, each row's worst figure, which are checked against the table
  here), spec/values.csv (every figure with its corner or sample), and each bench's run folder
  spec/BENCH/WHERE/ (its cells.spice says which blocks it simulated extracted and which as
  schematics; header.spice the corner's model sections, supply and temperature; command.log
  the figures a command bench printed; walk.txt the walk's transient);
* the configuration (signoff/ammlevelpa.toml and the locked limits it includes): each row's
  limit, unit and words; signoff/pending: why a row has no figure;
* the results of the make targets outside CI when they are there: build/mc/*.table.md (the
  tables of `python3 -m ammlevelpa.post mc`) and build/crossings/ (`make crossings`);
* the trim procedure, run on one seed's levels.csv as a user runs it, for the worked example.

Every figure must read as a finite number and agree wherever the run holds it twice (values.csv
against report.json, command.log against values.csv, the walk's figure against its transient);
anything missing or garbled stops the command with a message on stderr and a non-zero exit, and
nothing is written: every file is built in memory first, then written at the end.
"""

import argparse
import csv
import datetime
import glob
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure           # noqa: E402  (after the backend is chosen)

from ammlevelpa import measure as m            # noqa: E402
from ammlevelpa import post                    # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
FIG_SIZE = (6.4, 4.0)                          # inches at 100 dpi: 640 x 400 px
FIG_DPI = 100
LAYOUT_PNG = "att_array_layout.png"            # drawn by make layout-png, never here
WALK_CORNERS = ("tt", "slow")                  # the walk's envelope is plotted at these
PLOT_CORNERS = ("tt", "slow", "cold", "fast")  # the locked corners, in the plots' order
MODEL_BENCHES = ("model",)                    # benches whose figures come from the model
# benches that simulate no circuit: what their figures come from
LOGIC_SOURCES = {"decoder_sim": "logic simulation (Icarus), no circuit",
                 "decoder_flow": "the routed decoder (OpenROAD flow, slow and fast Liberty)"}
COLORS = {"tt": "tab:blue", "slow": "tab:red", "cold": "tab:cyan", "fast": "tab:orange"}

# The IP's pins (architecture, "Blocks and ports"); checked against cells/ammlevelpa.sp.
PINS = (
    ("rf_in", "in", "16.8 GHz carrier, -20 dBm from 50 ohm"),
    ("rf_out", "out", "the levels into 50 ohm"),
    ("vcc", "supply", "1.14..1.26 V: the RF chain and its bias"),
    ("vddd", "supply", "1.14..1.26 V, follows vcc: the decoder, whose output cells drive the "
                       "switches' gates; 50 mV of vddd above vcc moves the levels by about "
                       "-0.5 % and A7/A1 by +0.45 % (tt, design review D5)"),
    ("gnd", "ground", ""),
    ("iref", "in", "100 uA reference current from outside into the pin"),
    ("clk", "in", "400 MHz clock of the decoder"),
    ("rst_n", "in", "asynchronous reset, active low, to level 0; released between a falling "
                    "and a rising edge of clk, as the decoder flow's constraints assume. After "
                    "vcc and vddd come up, or come back after a power-down, the levels are wrong "
                    "until the bias settles, about 60 ns (design review B4; bias_dc's t_start_ns, "
                    "the last of the four stage currents to come within 2 % of its final value "
                    "after a 100 ps supply ramp: 51-61 ns at the locked corners, CI run of "
                    "73756b4): hold rst_n low, or send level 0, for that time before the first "
                    "data chip"),
    ("code[2:0]", "in", "level 0..7 (level N amplitude proportional to sqrt(N), level 0 off); "
                        "sampled on clk's rising edge, latency two clocks. It may change within "
                        "half a clock after that edge and must come from logic clocked in "
                        "balance with the decoder (the benches change it on the falling edge)"),
    ("trim[23:0]", "in", "static trim pins: trim[(N-2)*4 + b] is bit b of level N's 4-bit "
                         "code, N = 2..7; untrimmed: 7 on every level"),
)


# the sign-off tool's verdicts (signoff help)
VERDICTS = {"PASS": ": every check passed, or had nothing to judge",
            "OPEN": ": not signed off; all that failed stands in signoff/pending",
            "FAIL": ": a check failed that is not pending",
            "PARTIAL": ": some checks were left out of the run"}


class DatasheetError(Exception):
    """A file cannot be read or does not agree with the others; the message says which."""


# ----------------------------------------------------------------------------------------------
# Small readers
# ----------------------------------------------------------------------------------------------

def _number(text, where):
    """A finite float from text, or DatasheetError naming where it was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def _read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file ({what})")
    with open(path, encoding="utf-8") as fh:
        return fh.read()


def read_values(path):
    """The run's spec/values.csv: a list of dicts row, where, value (float), unit, netlist."""
    text = _read_text(path, "the run's figures, written by signoff run")
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise DatasheetError(f"{path}: empty file")
    head = [h.strip() for h in rows[0]]
    missing = [c for c in VALUES_COLUMNS if c not in head]
    if missing:
        raise DatasheetError(f"{path}:1: no column {', '.join(missing)} in the header "
                             f"{','.join(head)!r}; expected {','.join(VALUES_COLUMNS)}")
    out = []
    for num, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(head):
            raise DatasheetError(f"{path}:{num}: {len(fields)} fields, the header has "
                                 f"{len(head)}")
        rec = dict(zip(head, (f.strip() for f in fields)))
        if not rec["row"] or not rec["where"]:
            raise DatasheetError(f"{path}:{num}: a figure without its row or corner")
        rec["value"] = _number(rec["value"], f"{path}:{num} ({rec['row']} at {rec['where']})")
        out.append(rec)
    if not out:
        raise DatasheetError(f"{path}: a header and no figures")
    return out


def read_figures(path):
    """The figures a bench printed, lines ``name = number``: {name: value}. A name printed twice
    must read the same both times."""
    figs = {}
    for num, line in enumerate(_read_text(path, "a bench's printed figures").splitlines(), 1):
        mt = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not mt:
            continue
        value = _number(mt.group(2), f"{path}:{num} ({mt.group(1)})")
        if mt.group(1) in figs and figs[mt.group(1)] != value:
            raise DatasheetError(f"{path}:{num}: {mt.group(1)} printed twice, "
                                 f"{figs[mt.group(1)]} and {value}")
        figs[mt.group(1)] = value
    return figs


def need(figs, name, path):
    if name not in figs:
        raise DatasheetError(f"{path}: no figure {name}")
    return figs[name]


def read_pending(path):
    """signoff/pending: {key: text}, one row a line, '#' comments."""
    rows = {}
    for line in _read_text(path, "the pending list").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, text = line.strip().partition(" ")
        rows[key] = text.strip()
    return rows


def read_report(path):
    """report.json of the run: verdict, figures and the spec check's items."""
    try:
        report = json.loads(_read_text(path, "the run's report"))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON: {exc}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def read_config(path, root=ROOT):
    """A sign-off configuration with its includes: (corners, rows).

    rows is {name: dict of the [[spec]] keys plus 'locked' (from a *.limits.toml file)},
    in the files' order (included first); corners a list of the [[corner]] tables.
    """
    corners, rows = [], {}

    def load(p, seen):
        full = os.path.abspath(p if not seen else os.path.join(root, p))
        if full in seen:
            raise DatasheetError(f"{p}: includes itself")
        try:
            with open(full, "rb") as fh:
                conf = tomllib.load(fh)
        except FileNotFoundError:
            raise DatasheetError(f"{full}: no such configuration") from None
        except tomllib.TOMLDecodeError as exc:
            raise DatasheetError(f"{full}: not TOML: {exc}") from None
        if "include" in conf:
            load(conf["include"], seen + (full,))
        corners.extend(conf.get("corner", []))
        for spec in conf.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{full}: a [[spec]] without name or figure")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{full}: row {spec['name']} has no min or max")
            rows[spec["name"]] = dict(spec, locked=full.endswith(".limits.toml"))

    load(path, ())
    return corners, rows


# ----------------------------------------------------------------------------------------------
# Rows: the worst figure of each, its margin and its source
# ----------------------------------------------------------------------------------------------

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def margin_of(row, value):
    """Distance of a value inside the row's limit (negative: outside), in the row's unit."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst_of(row, figures):
    """The worst of a row's figures [(where, value), ...]: (value, where, margin). The worst is
    the figure with the least margin (the lowest for a min row, the highest for a max row);
    a tie goes to the first in the file."""
    if not figures:
        raise DatasheetError(f"row {row['name']}: no figures")
    where, value = min(figures, key=lambda f: margin_of(row, f[1]))
    return value, where, margin_of(row, value)


def bench_folder(run, bench, where):
    return os.path.join(run, "spec", bench, where.replace(" ", "_"))


def cells_of(path):
    """What a bench simulated, from its run folder's cells.spice: (extracted, schematic), the
    cells the sign-off tool wrote as extracted and those it wrote as schematics."""
    text = _read_text(path, "the cells a bench simulated, written by signoff")
    subckts = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    extracted = re.findall(r"^\* (\w+), extracted by the project\s*$", text, re.M)
    named = [c for c in re.findall(r"^\* (\w+)\s*$", text, re.M) if c in subckts]
    missing = [c for c in extracted if c not in subckts]
    if missing:
        raise DatasheetError(f"{path}: {missing[0]} is said to be extracted but has no .subckt")
    return (tuple(sorted(set(extracted))),
            tuple(sorted(c for c in set(named) if c not in extracted)))


def source_label(extracted, schematic):
    if extracted and schematic:
        return f"{', '.join(extracted)} extracted, other blocks schematic"
    if extracted:
        return "extracted"
    if schematic:
        return "schematic"
    return "logic simulation, no circuit"


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def held_at(figures, all_corners):
    wheres = [w for w, _ in figures]
    samples = [re.fullmatch(r"(\w+) sample (\d+)", w) for w in wheres]
    if all(samples):
        corners = sorted({s.group(1) for s in samples})
        return f"{len(wheres)} seeds at {', '.join(corners)}"
    if len(wheres) > 1 and set(wheres) == set(all_corners):
        return "every corner"
    return ", ".join(wheres)


def pending_reason(row, pending):
    """Why a row has no figure: its own pending row NAME:spec:ROW, else the pending row that
    names it."""
    for key, text in pending.items():
        if key.endswith(f":spec:{row}"):
            return text
    for key, text in pending.items():
        if re.search(rf"\b{re.escape(row)}\b", text):
            return f"{text} (signoff/pending, {key})"
    raise DatasheetError(f"row {row} has no figure in the run and no reason in the pending list")


def results(run, rows, corners, pending, report=None, values=None):
    """One entry a row, in the configuration's order: the row's keys plus figures, worst,
    where, margin, held, status, source (or reason when it has no figure).

    With a report (report.json), each worst figure and each limit must agree with it."""
    if values is None:
        values = read_values(os.path.join(run, "spec", "values.csv"))
    unknown = sorted({v["row"] for v in values} - set(rows))
    if unknown:
        raise DatasheetError(f"{run}/spec/values.csv: rows {', '.join(unknown)} are not in the "
                             "configuration")
    corner_names = [c["name"] for c in corners]
    out = []
    for name, row in rows.items():
        figs = [(v["where"], v["value"]) for v in values if v["row"] == name]
        entry = dict(row, figures=figs, netlists=sorted({v["netlist"] for v in values
                                                          if v["row"] == name}))
        if not figs:
            entry["reason"] = pending_reason(name, pending)
            entry["status"] = "not measured"
            out.append(entry)
            continue
        units = {v["unit"] for v in values if v["row"] == name}
        if units != {row.get("unit", "")}:
            raise DatasheetError(f"row {name}: unit {sorted(units)} in values.csv, "
                                 f"{row.get('unit', '')!r} in the configuration")
        worst, where, margin = worst_of(row, figs)
        entry.update(worst=worst, where=where, margin=margin, held=held_at(figs, corner_names),
                     status="met" if margin >= 0 else "missed")
        if report is not None:
            check_report(report, name, row, worst, entry["status"])
        found = {cells_of(os.path.join(bench_folder(run, bench_of(row), w), "cells.spice"))
                 for w, _ in figs}
        if len(found) != 1:
            raise DatasheetError(f"row {name}: its run folders simulated different cells: "
                                 f"{sorted(found)}")
        entry["cells"] = found.pop()
        entry["source"] = source_label(*entry["cells"])
        if bench_of(row) in MODEL_BENCHES:
            entry["source"] = f"model, against transistors ({entry['source']})"
        if bench_of(row) in LOGIC_SOURCES and entry["cells"] == ((), ()):
            entry["source"] = LOGIC_SOURCES[bench_of(row)]
        out.append(entry)
    return out


def check_report(report, name, row, worst, status):
    """The worst figure, limit and verdict of a row as report.json holds them."""
    key = f"spec.{name}"
    if key not in report["figures"]:
        raise DatasheetError(f"report.json holds no figure {key}, values.csv holds {worst:g}")
    got = report["figures"][key]
    if not math.isclose(got, worst, rel_tol=1e-6, abs_tol=1e-12):
        raise DatasheetError(f"row {name}: worst figure {worst:g} from values.csv, "
                             f"{got:g} in report.json")
    for item in report["checks"].get("spec", {}).get("items", []):
        if item.get("name") != name:
            continue
        for kind, bound in re.findall(r"\((at least|at most) ([-+0-9.eE]+)\)", item["text"]):
            want = row.get("min" if kind == "at least" else "max")
            if want is None or not math.isclose(float(bound), want, rel_tol=1e-9):
                raise DatasheetError(f"row {name}: report.json judged it {kind} {bound}, the "
                                     f"configuration says {limit_text(row)}")
        if (item["status"] == "pass") != (status == "met"):
            raise DatasheetError(f"row {name}: report.json says {item['status']}, the margin "
                                 f"here says {status}")


# ----------------------------------------------------------------------------------------------
# The run's corners, as simulated
# ----------------------------------------------------------------------------------------------

def corner_header(run, corner):
    """The model sections, temperature and supplies of a corner from its runs' header.spice
    (every bench that wrote one at that corner must agree)."""
    paths = sorted(glob.glob(os.path.join(run, "spec", "*", corner["name"], "header.spice")))
    if not paths:
        raise DatasheetError(f"{run}/spec/*/{corner['name']}: no run wrote a header.spice")
    texts = {_read_text(p, "a corner's header") for p in paths}
    if len(texts) != 1:
        raise DatasheetError(f"the runs at {corner['name']} have different headers: {paths}")
    text = texts.pop()
    libs = dict(re.findall(r"^\.lib\s+\S*corner(\w+)\.lib\s+(\w+)", text, re.M))
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    got = {"libs": libs, "temp": _number(temp.group(1) if temp else None, paths[0] + " .temp"),
           "vdd": _number(params.get("vdd"), paths[0] + " vdd"),
           "vddd": _number(params.get("vddd"), paths[0] + " vddd")}
    for key in ("vdd", "temp"):
        if not math.isclose(got[key], float(corner[key])):
            raise DatasheetError(f"{paths[0]}: {key} {got[key]:g}, the configuration's corner "
                                 f"{corner['name']} says {corner[key]}")
    for lib in ("MOSlv", "RES", "CAP", "HBT"):
        if lib not in libs:
            raise DatasheetError(f"{paths[0]}: no corner{lib}.lib section")
    return got


# ----------------------------------------------------------------------------------------------
# Plots (in memory; written at the end)
# ----------------------------------------------------------------------------------------------

def _png(fig):
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=FIG_DPI, metadata={"Software": None})
    return buf.getvalue()


def _figure(ncols=1):
    fig = Figure(figsize=FIG_SIZE, dpi=FIG_DPI, layout="constrained")
    return fig, fig.subplots(1, ncols)


def levels_figures(run, corners):
    """{corner: {p0_dbm..p7_dbm, ...}} from the levels bench's command.log at each corner."""
    out = {}
    for c in corners:
        path = os.path.join(bench_folder(run, "levels", c), "command.log")
        figs = read_figures(path)
        for n in range(8):
            need(figs, f"p{n}_dbm", path)
        out[c] = figs
    return out


def plot_levels(levels):
    """Output amplitude of levels 0..7 at code 7 at each corner, with sqrt(N) times level 1."""
    fig, ax = _figure()
    n = np.arange(8)
    for c, figs in levels.items():
        amp = np.array([1e3 * math.sqrt(2 * m.R_LOAD * m.dbm_to_w(figs[f"p{k}_dbm"]))
                        for k in n])
        ax.plot(n, amp, "o", color=COLORS.get(c), label=c)
        ax.plot(n, amp[1] * np.sqrt(n), "-", lw=0.8, color=COLORS.get(c))
    ax.set_xlabel("level N (code), every trim code at 7")
    ax.set_ylabel("output amplitude (mV peak into 50 ohm)")
    ax.set_title("Levels at each corner; lines: sqrt(N) x level 1", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(title="corner", fontsize=8)
    return _png(fig)


def walk_envelope(run, corner):
    """The untrimmed walk's envelope (walk.txt) at a corner, read and cut as the walk bench's
    figures are (ammlevelpa.post.walk): (tenv, env, windows, amps). Its chip error must be the
    figure the bench printed."""
    folder = bench_folder(run, "walk", corner)
    path, t, cols, _, win, amps = post.read_chips(folder, "walk.txt", post.WALK_EDGES, post.WALK)
    out = post.col(cols, "v(rf_out)", path)
    tenv, env = m.envelope(t, out, m.F0, t0=win[0][0] - 1e-9, t1=t[-1])
    log = os.path.join(folder, "command.log")
    printed = need(read_figures(log), "chip_err_pct", log)
    mine = m.chip_err_pct(post.WALK, amps)
    if not math.isclose(mine, printed, rel_tol=1e-4):
        raise DatasheetError(f"{path}: chip error {mine:.6g} % read here, {printed:.6g} % "
                             f"printed in {log}: not the same transient")
    return tenv, env, win, amps


def plot_walk(walks):
    fig, ax = _figure()
    for c, (tenv, env, win, amps) in walks.items():
        ax.plot(1e9 * tenv, 1e3 * env, lw=0.9, color=COLORS.get(c), label=f"{c}: envelope")
        ref = np.mean([a for a, n in zip(amps, post.WALK) if n == 1])
        for (a, b), n in zip(win, post.WALK):
            ax.plot([1e9 * a, 1e9 * b], [1e3 * ref * math.sqrt(n)] * 2, "k-", lw=1.6)
    ax.plot([], [], "k-", lw=1.6, label="sqrt(N) x level 1, reading windows")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("envelope (mV peak)")
    ax.set_title("16-chip walk 0 7 0 1 2 3 4 5 6 7 5 3 1 6 2 4, untrimmed", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower center")
    return _png(fig)


def trim_samples(run, values):
    """{seed: (corner, untrimmed %, trimmed % worst of four conditions)} from the trim bench's
    sample folders, each checked against values.csv."""
    table = {}
    for path in glob.glob(os.path.join(run, "spec", "trim", "*_sample_*", "command.log")):
        folder = os.path.basename(os.path.dirname(path))
        mt = re.fullmatch(r"(\w+?)_sample_(\d+)", folder)
        if not mt or int(mt.group(2)) in table:
            raise DatasheetError(f"{path}: not one sample folder CORNER_sample_SEED a seed")
        corner, seed = mt.groups()
        figs = read_figures(path)
        table[int(seed)] = (corner, need(figs, "untrimmed_err_pct", path),
                            need(figs, "ratio_err_pct", path))
    if not table:
        raise DatasheetError(f"{run}/spec/trim: no sample folders of the trim bench")
    for v in values:
        mt = re.fullmatch(r"(\w+) sample (\d+)", v["where"])
        if not mt or v["row"] not in ("ratio_trimmed", "ratio_untrimmed"):
            continue
        got = table.get(int(mt.group(2)))
        if got is None:
            raise DatasheetError(f"values.csv holds {v['row']} of {v['where']}, whose run "
                                 "folder is not there")
        mine = got[2] if v["row"] == "ratio_trimmed" else got[1]
        if not math.isclose(mine, v["value"], rel_tol=1e-5):
            raise DatasheetError(f"{v['row']} of {v['where']}: {v['value']:g} in values.csv, "
                                 f"{mine:g} in its command.log")
    return dict(sorted(table.items()))


def plot_trim(samples, rows):
    fig, ax = _figure()
    seeds = np.array(list(samples))
    unt = np.array([s[1] for s in samples.values()])
    trm = np.array([s[2] for s in samples.values()])
    ax.bar(seeds - 0.2, unt, 0.4, color="0.65", label="untrimmed, 27 C, 1.2 V")
    ax.bar(seeds + 0.2, trm, 0.4, color="tab:blue",
           label="trimmed, worst of 1.14/1.26 V x 0/85 C")
    for name, color in (("ratio_untrimmed", "0.4"), ("ratio_trimmed", "tab:blue")):
        row = rows.get(name)
        if row and "max" in row:
            ax.axhline(row["max"], color=color, ls="--", lw=1,
                       label=f"{name} limit{' (stretch)' if row.get('stretch') else ''}")
    corners = sorted({s[0] for s in samples.values()})
    ax.set_xlabel(f"mismatch seed ({', '.join(corners)} process)")
    ax.set_ylabel("worst |A_N / A_1 / sqrt(N) - 1| (%)")
    ax.set_title("Level ratio error over the trim bench's seeds", fontsize=10)
    ax.set_xticks(seeds)
    ax.tick_params(axis="x", labelsize=7)
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=7, loc="upper left")
    return _png(fig)


L7_FIGURES = (("levels.pout7_dbm", "pout7_dbm", "level-7 power (dBm)"),
              ("levels.vcpk7_v", "vcpk7_v", "peak collector (V)"),
              ("levels.pae7_pct", "pae7_pct", "PAE (%)"))


def level7(levels, values, rows):
    """Level 7's power, collector peak and PAE at each corner from the levels logs, each the
    figure values.csv holds for its row."""
    by_figure = {r["figure"]: r for r in rows.values()}
    out = {}
    for figure, name, _ in L7_FIGURES:
        row = by_figure.get(figure)
        if row is None:
            raise DatasheetError(f"no row of the configuration judges {figure}")
        for c, figs in levels.items():
            got = need(figs, name, f"levels at {c}")
            held = [v["value"] for v in values if v["row"] == row["name"] and v["where"] == c]
            if not held or not math.isclose(held[0], got, rel_tol=1e-5):
                raise DatasheetError(f"{row['name']} at {c}: {got:g} in the levels log, "
                                     f"{held} in values.csv")
        out[figure] = ([levels[c][name] for c in levels], row)
    return out


def plot_level7(l7, corners):
    fig, axes = _figure(3)
    x = np.arange(len(corners))
    for ax, (figure, _, label) in zip(axes, L7_FIGURES):
        vals, row = l7[figure]
        ax.bar(x, vals, 0.6, color=[COLORS.get(c, "0.5") for c in corners])
        for key in ("min", "max"):
            if key in row:
                ax.axhline(row[key], color="k", ls="--", lw=1)
                ax.text(x[-1] + 0.3, row[key], f"{key} {row[key]:g}", fontsize=7,
                        ha="right", va="bottom")
        lo = min(vals + [row.get("min", min(vals)), row.get("max", min(vals))])
        hi = max(vals + [row.get("min", max(vals)), row.get("max", max(vals))])
        ax.set_ylim(lo - 0.25 * (hi - lo) if figure != "levels.pae7_pct" else 0, hi + 0.15 *
                    (hi - lo))
        ax.set_xticks(x, corners, fontsize=8)
        ax.set_title(label, fontsize=9)
        ax.grid(alpha=0.3, axis="y")
    fig.suptitle("Level 7 at the corners (worst of its five readings)", fontsize=10)
    return _png(fig)


# ----------------------------------------------------------------------------------------------
# The trim procedure's worked example, the make targets outside CI, the drawn array
# ----------------------------------------------------------------------------------------------

def trim_example(run, entries):
    """The seed with the largest untrimmed ratio error: its levels.csv, the trim procedure's
    answer to it (run here as a user runs it), checked against the codes its run used."""
    row = next((e for e in entries if e["name"] == "ratio_untrimmed" and "worst" in e), None)
    if row is None:
        raise DatasheetError("no figures of ratio_untrimmed: no seed for the trim example")
    folder = bench_folder(run, "trim", row["where"])
    csv_path = os.path.join(folder, "levels.csv")
    levels_csv = _read_text(csv_path, "the seed's power meter reading")
    res = subprocess.run([sys.executable, "-m", "ammlevelpa.trim", csv_path], cwd=ROOT,
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=ROOT))
    if res.returncode != 0:
        raise DatasheetError(f"the trim procedure refused {csv_path}: {res.stderr.strip()}")
    codes = post.parse_codes(res.stdout)
    log = os.path.join(folder, "command.log")
    figs = read_figures(log)
    used = {n: int(need(figs, f"trim{n}", log)) for n in range(2, 8)}
    if used != codes:
        raise DatasheetError(f"the trim procedure gives {codes} for {csv_path} today; the run "
                             f"used {used} ({log})")
    return {"where": row["where"], "csv": levels_csv.strip(), "out": res.stdout.strip(),
            "untrimmed": need(figs, "untrimmed_err_pct", log),
            "trimmed": need(figs, "ratio_err_pct", log), "codes": codes}


def read_md_table(path):
    """A markdown table: (header, rows of cells)."""
    lines = [ln.strip() for ln in _read_text(path, "a table").splitlines() if ln.strip()]
    if len(lines) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: not a markdown table")
    split = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines]
    head, body = split[0], split[2:]
    for num, cells in enumerate(body, start=3):
        if len(cells) != len(head):
            raise DatasheetError(f"{path}:{num}: {len(cells)} cells, the header has {len(head)}")
    return head, body


MC_SUMMARY = (("trim7", "level-7 code", "range"),
              ("untrimmed_err_pct", "untrimmed error, worst (%)", "max"),
              ("ratio_err_pct", "trimmed error, worst (%)", "max"),
              ("p7 dBm (min)", "level 7, least (dBm)", "min"),
              ("vcpk7 V (max)", "collector peak, highest (V)", "max"),
              ("pae7 % (min)", "PAE, least (%)", "min"))


def mc_summaries(folder, samples):
    """[(name, file time, seeds, {column: text}, table text, same)] of folder/*.table.md; same
    is True when the table holds this run's trim seeds (each seed's two errors agree to the
    table's two decimals)."""
    out = []
    for path in sorted(glob.glob(os.path.join(folder, "*.table.md"))):
        head, body = read_md_table(path)
        cols = {}
        for col, _, how in MC_SUMMARY:
            if col not in head:
                raise DatasheetError(f"{path}: no column {col!r}")
            vals = [_number(r[head.index(col)], f"{path} ({col}, seed {r[0]})") for r in body]
            if how == "range":
                cols[col] = f"{min(vals):g}..{max(vals):g}"
            else:
                cols[col] = f"{(max if how == 'max' else min)(vals):.3g}"
        mine = {int(_number(r[0], f"{path} (seed)")): (
            _number(r[head.index("untrimmed_err_pct")], path),
            _number(r[head.index("ratio_err_pct")], path)) for r in body}
        same = set(mine) == set(samples) and all(
            abs(mine[k][0] - samples[k][1]) <= 0.006 and abs(mine[k][1] - samples[k][2]) <= 0.006
            for k in mine)
        out.append((os.path.basename(path)[:-len(".table.md")], _mtime(path), len(body), cols,
                    _read_text(path, "a table").strip(), same))
    return out


def _mtime(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc) \
        .strftime("%Y-%m-%d %H:%M UTC")


def drawn_array(run):
    """The drawn array's own sign-off beside the run (build/signoff/att_array), if there."""
    path = os.path.join(os.path.dirname(os.path.abspath(run)), "att_array", "report.json")
    if not os.path.isfile(path):
        return None
    report = read_report(path)
    items = []
    for check in ("drc", "lvs", "pex", "spec", "faults"):
        for item in report["checks"].get(check, {}).get("items", []):
            text = item["text"] if len(item["text"]) < 120 else item["text"][:117] + "..."
            items.append((check, item["name"], item["status"], text))
    return os.path.relpath(path), report["verdict"], report["figures"], items


def pins_check(path):
    """The pins table against the .subckt ammlevelpa line of cells/ammlevelpa.sp."""
    text = _read_text(path, "the IP's netlist")
    mt = re.search(r"^\.subckt\s+ammlevelpa\s+(.*?)(?=^[^+])", text, re.M | re.I | re.S)
    if not mt:
        raise DatasheetError(f"{path}: no .subckt ammlevelpa")
    ports = mt.group(1).replace("\n+", " ").split()
    want = []
    for pin, _, _ in PINS:
        bus = re.fullmatch(r"(\w+)\[(\d+):0\]", pin)
        want += [f"{bus.group(1)}{k}" for k in range(int(bus.group(2)) + 1)] if bus else [pin]
    if ports != want:
        raise DatasheetError(f"{path}: ports {' '.join(ports)}; the datasheet's pins table "
                             f"says {' '.join(want)}")


# ----------------------------------------------------------------------------------------------
# The page
# ----------------------------------------------------------------------------------------------

def fmt(x, digits=5):
    return f"{x:.{digits}g}"


def row_table(entries):
    lines = ["| row | what it holds | limit | worst | unit | where | margin | held at | source "
             "| status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for e in entries:
        name = e["name"] + (" (stretch)" if e.get("stretch") else "")
        unit = e.get("unit", "")
        if "worst" in e:
            lines.append(f"| {name} | {e.get('about', '')} | {limit_text(e)} | "
                         f"{fmt(e['worst'])} | {unit} | {e['where']} | {e['margin']:+.4g} | "
                         f"{e['held']} | {e['source']} | {e['status']} |")
        else:
            lines.append(f"| {name} | {e.get('about', '')} | {limit_text(e)} | | {unit} | | | "
                         f"| | not measured: {e['reason']} |")
    return "\n".join(lines)


def std_cells_included(run):
    """Whether the run's benches had the kit's standard cells as transistors: every header.spice
    of the run includes sg13g2_stdcell's SPICE view."""
    heads = glob.glob(os.path.join(run, "spec", "*", "*", "header.spice"))
    return bool(heads) and all("sg13g2_stdcell.spice" in _read_text(h, "a run's header")
                               for h in heads)


def sources_text(entries, values_path, std_cells=False):
    """Which blocks each bench simulated, and what the run's netlist column says."""
    by_bench = {}
    for e in entries:
        if "cells" in e:
            by_bench.setdefault(e["cells"], set()).add(bench_of(e))
    lines = []
    for (extracted, schematic), benches in sorted(by_bench.items(), key=lambda kv: sorted(kv[1])):
        parts = []
        if extracted:
            parts.append(f"extracted: {', '.join(extracted)}")
        if schematic:
            parts.append(f"schematic: {', '.join(schematic)}")
        lines.append(f"- {', '.join(sorted(benches))}: "
                     + ("; ".join(parts) if parts else "no cells (the decoder's logic: its "
                                                       "Icarus bench and its OpenROAD flow)"))
    said = {}
    for e in entries:
        for n in e.get("netlists", []):
            said.setdefault((n, e.get("source", "")), []).append(e["name"])
    table = ["| netlist column of values.csv | what the benches simulated (cells.spice) | rows |",
             "|---|---|---|"]
    table += [f"| {n} | {src} | {', '.join(names)} |" for (n, src), names in sorted(said.items())]
    if std_cells:
        lines.append("- every bench that drives the decoder's lines: the decoder's output cells "
                     "(cells/decoder_lines.sp) as the kit's transistor netlists of "
                     "sg13g2_stdcell, which each run's header.spice includes (the "
                     "configuration's [spice] include); a plain deck's cells.spice also lists "
                     "the ones it uses")
    return ("Source, from each bench's cells.spice in the run (the sign-off tool writes there "
            "the cells it gave the bench, and marks the extracted ones):\n\n" + "\n".join(lines)
            + f"\n\nWhat the netlist column of {values_path} says, against what the benches "
            "simulated; the Source column above is taken from the cells.spice files, not from "
            "that column:\n\n" + "\n".join(table))


def corners_table(corners, headers):
    lines = ["| corner | MOS | resistors | capacitors | HBT | vcc (V) | vddd (V) | temperature "
             "(C) |", "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        h = headers[c["name"]]
        lib = h["libs"]
        lines.append(f"| {c['name']} | {lib['MOSlv']} | {lib['RES']} | {lib['CAP']} | "
                     f"{lib['HBT']} | {h['vdd']:g} | {h['vddd']:g} | {h['temp']:g} |")
    return "\n".join(lines)


def page(d):
    """doc/datasheet.md from the collected data d."""
    rep = d["report"]
    entries = d["entries"]
    locked = [e for e in entries if e["locked"]]
    own = [e for e in entries if not e["locked"]]
    measured = [e for e in entries if "worst" in e]
    missed = [e["name"] for e in measured if e["status"] == "missed"]
    absent = [e["name"] for e in entries if "worst" not in e]
    sources = sources_text(entries, "the run's spec/values.csv", std_cells_included(d["run"]))
    trim_dir = d["trim"]["where"].replace(" ", "_")
    return f"""# ammlevelpa: datasheet

Generated: edit ammlevelpa/datasheet.py, not this file.

- Command: `{d['command']}` (`make datasheet` runs it on build/signoff/ammlevelpa).
- Run: `{d['run']}`, left by `signoff run {d['config']}` (signoff {rep.get('version', '?')}).
- Verdict of that run (report.json): **{rep['verdict']}**{VERDICTS.get(rep['verdict'], '')}.
- Date: {d['run_time']}.
- Commit: {d['commit']}

## What it is

ammlevelpa is a hard macro for IHP SG13G2: a 16.8 GHz transmit driver that turns a constant
-20 dBm carrier into seven amplitude levels plus an off level at 400 Mchip/s into 50 ohm, for a
multi-level ASK link. Level N's amplitude is proportional to sqrt(N), so that a square-law
detector at the receiver sees equal power steps. Three common-emitter npn13G2 pre-drivers and a
class-AB common-emitter output stage; the level is set by a thermometer-coded array of nMOS
shunt switches (each an rppd branch in series with a switch) at the base of the third
pre-driver, with a gated 4-bit trim cell on each of levels 2..7. A registered SystemVerilog
decoder turns the 3-bit code into the array's lines; a part is trimmed once at 27 C, 1.2 V by
the trim procedure below.

## Pins

Checked against the `.subckt ammlevelpa` line of cells/ammlevelpa.sp.

| pin | direction | what it is |
|---|---|---|
""" + "\n".join(f"| {p} | {k} | {w} |" for p, k, w in PINS) + f"""

## Conditions

The locked corners, as the run simulated them (model sections, supplies and temperature from
the run folders' header.spice; the MOS section named is that of the low-voltage devices):

{corners_table(d['corners'], d['headers'])}

## Results

Every row of {d['config']} (the locked rows of the specification, then the project's own). The
worst figure is the one with the least margin over the corners or seeds that the row holds;
the margin is its distance inside the limit, in the row's unit (negative: outside). Figures
are the run's spec/values.csv, each worst figure checked against report.json.

### Locked rows

{row_table(locked)}

### The project's own rows

{row_table(own)}

{len(measured)} rows measured, {'all met' if not missed else 'missed: ' + ', '.join(missed)};
{'not measured: ' + ', '.join(absent) + ' (the reason in each row, from signoff/pending)'
 if absent else 'every row measured'}. A stretch row is printed and gates nothing.

{sources}

## Curves

All from the run's bench folders; nothing here is simulated again.

![Levels at each corner](levels.png)

Output amplitude of each level with every trim code at 7 (untrimmed), at each corner, from the
levels bench's p0_dbm..p7_dbm (spec/levels/CORNER/command.log); the line of each corner is
sqrt(N) times its own level 1.

![The walk's envelope](walk_envelope.png)

The envelope (ammlevelpa.measure.envelope: I/Q with the known carrier, one-cycle average) of the
walk at {' and '.join(d['walk_corners'])}, untrimmed (spec/walk/CORNER/walk.txt; its chip error
read again here agrees with the printed chip_err_pct). Black: sqrt(N) times the mean of the
level-1 chips over each chip's reading window (the last 40 % of the chip, placed by the
decoder's latency).

![Trimmed and untrimmed ratio errors](trim_ratio_errors.png)

The worst level ratio error of each mismatch seed of the trim bench (spec/trim/*_sample_*/
command.log): untrimmed at 27 C, 1.2 V, and after one trim at 27 C, 1.2 V, the worst of the
four conditions 1.14 / 1.26 V at 0 / 85 C.

![Level 7 at the corners](level7.png)

Level 7 from the levels bench: output power and PAE at the worst of its five readings (code 7
after level 6, the trimmed code, each right after level 0, and the trimmed code as the first
level after the operating point, the idle state), and the highest collector voltage of any HBT
over the run.

## Layout

![The attenuator array as drawn]({d['layout_link']})

The attenuator array, the drawn core ({LAYOUT_PNG}, drawn by `make layout-png`; not redrawn
here). """ + d["array_text"] + f"""

## Trim procedure

    python -m ammlevelpa.trim levels.csv

levels.csv has the header `level,power_dbm` and one row for each level 1..7: the power of the
level held until the power meter settles, every trim code at the untrimmed 7, read at 27 C and
1.2 V. The procedure prints six lines `trimN = CODE` (N = 2..7, CODE 0..15), to be applied to
the static pins as trim[(N-2)*4 + b] = bit b of CODE. It prints a message on stderr and exits
non-zero for a file it cannot use, a part out of the trim range, or a part whose powers do not
rise with the level, which it refuses even where every level lies inside the trim range. It
aims each ratio read on held levels at sqrt(N) h_N, where h_N carries the measured difference
between a level held until settled and the same level 4 ns into a rising sweep, as the part is
used (ammlevelpa/held_law.py, from `make settle`; up to 0.7 % at the fast process).

Worked example: the seed of the run's trim bench with the largest untrimmed ratio error
({d['trim']['where']}). The bench reads each level held 4 ns (levels_4ns.csv) and gives the
procedure what a tester reads of the same part, each level plus the measured held difference
(spec/trim/{trim_dir}/levels.csv):

```
{d['trim']['csv']}
```

The procedure, run on that file when this datasheet was generated, prints:

```
{d['trim']['out']}
```

the codes the run used for that seed. Its worst ratio error went from
{d['trim']['untrimmed']:.2f} % untrimmed (27 C, 1.2 V) to {d['trim']['trimmed']:.2f} % trimmed
(worst of 1.14 / 1.26 V at 0 / 85 C).

## Outside CI

""" + d["mc_text"] + "\n\n" + d["crossings_text"] + "\n"


def mc_text(summaries, folder):
    if not summaries:
        return (f"`make mc`: not run for this datasheet (no {folder}/*.table.md was found).")
    lines = [f"`make mc` (the trim bench's 20 mismatch seeds a process: each seed trimmed at "
             f"27 C, 1.2 V, then read at 1.14 / 1.26 V and 0 / 85 C), from the tables "
             f"{folder}/NAME.table.md (`python3 -m ammlevelpa.post mc`), over the seeds:", "",
             "| table | file time | seeds | " + " | ".join(t for _, t, _ in MC_SUMMARY) + " |",
             "|" + "---|" * (3 + len(MC_SUMMARY))]
    for name, when, seeds, cols, _, _ in summaries:
        lines.append(f"| {name} | {when} | {seeds} | "
                     + " | ".join(cols[c] for c, _, _ in MC_SUMMARY) + " |")
    same = [s[0] for s in summaries if s[5]]
    if same:
        lines += ["", f"{', '.join(same)}: the same seeds as this run's trim bench (each seed's "
                  "untrimmed and trimmed errors agree to the table's two decimals)."]
    for name, _, _, _, table, _ in summaries:
        lines += ["", f"<details><summary>{name}: each seed</summary>", "", table, "",
                  "</details>"]
    return "\n".join(lines)


def crossings_text(cross, folder, pending):
    if cross is None:
        return (f"`make crossings`: not run for this datasheet (no {folder}/spec/values.csv "
                "was found).")
    entries, corners, when, headers = cross
    rows = [e for e in entries if "worst" in e]
    lines = [f"`make crossings` (the crossings of the ranges outside the locked corners, "
             f"{folder}, values.csv file time {when}), every row measured there:", "",
             "| crossing | MOS | resistors | capacitors | HBT | vcc (V) | temperature (C) |",
             "|---|---|---|---|---|---|---|"]
    for c in corners:
        h = headers.get(c["name"])
        if h:
            lib = h["libs"]
            lines.append(f"| {c['name']} | {lib['MOSlv']} | {lib['RES']} | {lib['CAP']} | "
                         f"{lib['HBT']} | {h['vdd']:g} | {h['temp']:g} |")
    lines += ["", "| row | limit | worst | unit | where | margin | source | status |",
              "|---|---|---|---|---|---|---|---|"]
    for e in rows:
        status = e["status"]
        if e.get("corners"):
            status = (f"printed, not judged: the row holds at {', '.join(e['corners'])} only "
                      f"({status} against its limit)")
        lines.append(f"| {e['name']} | {limit_text(e)} | {fmt(e['worst'])} | "
                     f"{e.get('unit', '')} | {e['where']} | {e['margin']:+.4g} | {e['source']} "
                     f"| {status} |")
    missed = [e["name"] for e in rows if e["status"] == "missed" and not e.get("corners")]
    listed = [k for k in pending if "crossing" in k]
    lines += ["", "Missed at the crossings: " + (", ".join(missed) if missed else "none") + ". "
              + ("signoff/pending's rows on the crossings: " + ", ".join(listed) if listed else
                 "signoff/pending has no row on the crossings") + ". Rows whose benches the "
              "crossings do not run are not shown."]
    return "\n".join(lines)


def array_text(arr):
    if arr is None:
        return "Its own sign-off (build/signoff/att_array) was not found beside the run."
    path, verdict, figures, items = arr
    lines = [f"Its own sign-off ({path}): verdict **{verdict}**, area "
             f"{figures.get('att_array.area_um2', float('nan')):.0f} um2."
             if "att_array.area_um2" in figures else
             f"Its own sign-off ({path}): verdict **{verdict}**.", "",
             "| check | item | status | result |", "|---|---|---|---|"]
    lines += [f"| {c} | {n} | {s} | {t.replace('|', '/')} |" for c, n, s, t in items]
    return "\n".join(lines)


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------

def run_date(report, path):
    for key in ("date", "started", "finished"):
        if report.get(key):
            return f"{report[key]} (report.json)"
    return f"report.json records none; its file time is {_mtime(path)}"


def _commit(run):
    try:
        top = subprocess.run(["git", "-C", run, "rev-parse", "--show-toplevel", "HEAD"],
                             capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        top = None
    if top is None or top.returncode != 0:
        return "not known (the run's folder is in no git clone)"
    head = top.stdout.split()[-1]
    return (f"{head[:12]}, checked out in the clone that holds the run when this was "
            "generated; the run itself records no commit.")


def collect(args):
    run = args.run
    report = read_report(os.path.join(run, "report.json"))
    corners, rows = read_config(args.config)
    pending = read_pending(args.pending)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    entries = results(run, rows, corners, pending, report, values)
    pins_check(os.path.join(ROOT, "cells", "ammlevelpa.sp"))
    names = [c["name"] for c in corners]
    plot_corners = [c for c in PLOT_CORNERS if c in names]
    if len(plot_corners) != len(names):
        raise DatasheetError(f"the configuration's corners {names} are not {list(PLOT_CORNERS)}")
    headers = {c["name"]: corner_header(run, c) for c in corners}
    levels = levels_figures(run, plot_corners)
    walks = {c: walk_envelope(run, c) for c in WALK_CORNERS}
    samples = trim_samples(run, values)
    pngs = {"levels.png": plot_levels(levels), "walk_envelope.png": plot_walk(walks),
            "trim_ratio_errors.png": plot_trim(samples, rows),
            "level7.png": plot_level7(level7(levels, values, rows), plot_corners)}
    layout = os.path.join(ROOT, "doc", LAYOUT_PNG)
    if not os.path.isfile(layout):
        raise DatasheetError(f"{layout}: no layout picture (make layout-png draws it)")

    summaries = mc_summaries(args.mc, samples) if os.path.isdir(args.mc) else []
    cross = None
    if os.path.isfile(os.path.join(args.crossings, "spec", "values.csv")):
        ccorners, crows = read_config(args.crossings_config)
        ccorners = [c for c in ccorners if c["name"] not in names]
        cent = crossing_results(args.crossings, crows, ccorners)
        cheaders = {c["name"]: corner_header(args.crossings, c) for c in ccorners}
        cross = (cent, ccorners, _mtime(os.path.join(args.crossings, "spec", "values.csv")),
                 cheaders)
    d = {"report": report, "entries": entries, "corners": corners, "headers": headers,
         "run": run, "config": args.config, "command": args.command,
         "run_time": run_date(report, os.path.join(run, "report.json")), "commit": _commit(run),
         "walk_corners": WALK_CORNERS, "trim": trim_example(run, entries),
         "layout_link": os.path.relpath(layout, args.out),
         "array_text": array_text(drawn_array(run)),
         "mc_text": mc_text(summaries, args.mc),
         "crossings_text": crossings_text(cross, args.crossings, pending)}
    return page(d), pngs


def crossing_results(folder, rows, corners):
    """The rows measured at the crossings (no report there: signoff sim)."""
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    there = {v["row"] for v in values}
    return results(folder, {k: r for k, r in rows.items() if k in there}, corners, {},
                   values=values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m ammlevelpa.datasheet",
                                     description="Write the datasheet from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/ammlevelpa",
                        help="the run folder of signoff run signoff/ammlevelpa.toml")
    parser.add_argument("--out", default="doc", help="where datasheet.md and its plots go")
    parser.add_argument("--config", default="signoff/ammlevelpa.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--mc", default="build/mc", help="make mc's *.table.md")
    parser.add_argument("--crossings", default="build/crossings", help="make crossings' run")
    parser.add_argument("--crossings-config", default="design/crossings.toml")
    args = parser.parse_args(argv)
    args.command = "python3 -m ammlevelpa.datasheet " + " ".join(argv)
    try:
        text, pngs = collect(args)
    except (DatasheetError, post.BenchError, ValueError, OSError) as exc:
        sys.stderr.write(f"ammlevelpa.datasheet: {exc}\nnothing written\n")
        return 1
    os.makedirs(args.out, exist_ok=True)
    for name, data in pngs.items():
        with open(os.path.join(args.out, name), "wb") as fh:
            fh.write(data)
    with open(os.path.join(args.out, "datasheet.md"), "w", encoding="utf-8") as fh:
        fh.write(text)
    print(f"wrote {os.path.join(args.out, 'datasheet.md')} and "
          f"{', '.join(sorted(pngs))} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
