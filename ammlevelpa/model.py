"""The ammlevelpa model: level amplitudes, level errors, trimmed yield and output noise.

The driver is cut at the attenuator node n2 (PD2's collector, PD3's input, L2, the array through
Catt). Block simulations at the corner (python3 -m ammlevelpa.command model) give, at each of the
model's five conditions k (CONDITIONS: the trim's 27 C, 1.2 V and the four checks):

  I_f      the front's drive: the carrier current that PD1 and PD2 push into n2 held at AC ground,
           -20 dBm in, large signal (benches/model_chain.sp, drive)
  Y_n      the node's own admittance with the array taken out: PD2's output, PD3's input, L2,
           wire load (benches/model_chain.sp, node)
  Y_b, Z_C, dY_E   the array behind Catt with every switch off, Catt's series impedance, and each
           element E's admittance when on, less its off admittance (benches/model_array.sp)
  G(A)     the gain after the node, output amplitude over node amplitude, at the node
           amplitudes of levels 1..7 (benches/model_chain.sp, gain): PD3 and the PA with their
           compression
  sigma_E  each element's conductance spread, its switch and resistor as sized, from the kit's
           mismatch model (an instance Monte Carlo, operating point; ammlevelpa/model.py
           mc_deck)

The equations (the level law: "Level law of the attenuator array", the project's document, and
"Multi-Level Amplitude Modulation of a 16.8-GHz Class-E Power Amplifier With Negative
Resistance Enhanced Power Gain for 400-Mbps Data Transmission", Section II-A: switched shunt
attenuators at a pre-driver's input set the level, a thermometer code adds or removes
switches):

  (1) elements on at level N, trim code c:  on(N, c) = {s_k : N <= k} + {t_N_b : bit b of c}
  (2) the array at n2:     Y_a(N, c) = 1 / ( 1 / (Y_b + sum_{E in on} dY_E (1 + d_E)) + Z_C )
  (3) the node voltage:    V_N = I_f / ( Y_n + Y_a(N, c) )
  (4) the output:          A_N = G(|V_N|) |V_N|, G interpolated in log-log between the levels'
                           points (the compression of PD3 and the PA)
  (5) the level error:     e_N = (A_N / A_1) / sqrt(N) - 1

d_E is element E's relative conductance error in a mismatch draw (0 for the nominal part). The
model leaves out, and says so: the mismatch of the stages (PD3's and the PA's currents), the
large-signal change of PD3's input admittance (Y_n is small signal), and the thermal and bias
memory between levels (every level is a steady state).

Trimmed yield: draws of d_E (normal, sigma_E, fixed seed, DRAWS draws); each draw's level powers
at condition 0 and code 7 go to the product's trim procedure (ammlevelpa.trim.trim_codes); the
draw passes when every |e_N| at its codes is within the specification's 6 % at all four check
conditions. A draw the procedure refuses fails.

Noise: the output noise density at 16.8 GHz of the whole chain at each level (ngspice .noise about
the operating point, without the carrier: ngspice has no periodic noise analysis, so the noise that
the carrier's large swing mixes in is not in it).
"""

import math
import re

import numpy as np

from ammlevelpa import measure as m
from ammlevelpa import trim

# The model's conditions: (temp C, vdd V); 0 is the trim's, 1..4 the specification's checks
CONDITIONS = ((27, 1.2), (0, 1.14), (85, 1.14), (0, 1.26), (85, 1.26))
ELEMENTS = tuple([f"s{k}" for k in range(1, 7)] +
                 [f"t{n}_{b}" for n in range(2, 8) for b in range(4)])
LEVELS = tuple(range(1, 8))
CODE_UNTRIMMED = trim.CODE_UNTRIMMED
RATIO_LIMIT_PCT = 6.0           # the specification's trimmed ratio row
DRAWS = 1000                    # mismatch draws for the yield (a count, not a time)
SEED = 20261221                 # fixed seed of the draws
# benches/model_chain.sp, gain run: level 1 from 0 to T0G, then levels 2..7 for TLG each
T0G = 2.5e-9
TLG = 2.0e-9
READ_CYCLES = 20                # carrier cycles read at the end of each slot or run
F0 = m.F0


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# reading block results
# ------------------------------------------------------------------------------------------------
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_printed(text, where):
    """Every 'name = number' line of an ngspice log: {name: float}. A garbled number fails."""
    out = {}
    for line in text.splitlines():
        mt = _LINE.match(line)
        if not mt:
            continue
        try:
            val = float(mt.group(2))
        except ValueError:
            raise ModelError(f"{where}: {mt.group(1)} is not a number: {mt.group(2)!r}")
        if not math.isfinite(val):
            raise ModelError(f"{where}: {mt.group(1)} is not finite: {mt.group(2)!r}")
        out[mt.group(1)] = val
    return out


def need(values, name, where):
    if name not in values:
        raise ModelError(f"{where}: no {name} (a block run missing or cut short)")
    return values[name]


class Array:
    """The array at one condition: Y_b, Z_C and dY_E (equation 2)."""

    def __init__(self, yb, zc, dy):
        missing = [e for e in ELEMENTS if e not in dy]
        if missing:
            raise ModelError(f"the array lacks elements {missing}")
        self.yb, self.zc, self.dy = complex(yb), complex(zc), {e: complex(dy[e]) for e in dy}

    @classmethod
    def from_values(cls, values, k, where):
        g = lambda n: need(values, n, where)
        yb = complex(g(f"yb_re_{k}"), g(f"yb_im_{k}"))
        zc = complex(g(f"zc_re_{k}"), g(f"zc_im_{k}"))
        dy = {e: complex(g(f"dy_re_{k}_{e}"), g(f"dy_im_{k}_{e}")) for e in ELEMENTS}
        return cls(yb, zc, dy)

    def y(self, level, codes, dev=None):
        """Y_a(N, c): equation 2 with the elements of equation 1; dev {E: d_E} or None."""
        yint = self.yb
        for e in on_set(level, codes):
            yint += self.dy[e] * (1.0 + (dev[e] if dev else 0.0))
        if yint == 0:
            return 0j                   # nothing behind Catt: the array draws no current
        return 1.0 / (1.0 / yint + self.zc)


def on_set(level, codes):
    """Equation 1: the elements on at a level; codes {N: trim code} for N = 2..7."""
    if level not in range(0, 8):
        raise ModelError(f"no level {level}")
    on = [f"s{k}" for k in range(1, 7) if level <= k]
    if 2 <= level <= 7:
        c = codes[level]
        if c not in range(16):
            raise ModelError(f"level {level}: trim code {c} outside 0..15")
        on += [f"t{level}_{b}" for b in range(4) if (c >> b) & 1]
    return on


class Gain:
    """G(A), the gain after the node at the levels' node amplitudes (equation 4)."""

    def __init__(self, amps_in, amps_out):
        a = np.asarray(amps_in, float)
        g = np.asarray(amps_out, float) / a
        if a.size < 2 or np.any(~np.isfinite(g)) or np.any(a <= 0) or np.any(g <= 0):
            raise ModelError("the gain run gave no usable points")
        order = np.argsort(a)
        self.la, self.lg = np.log(a[order]), np.log(g[order])
        if np.any(np.diff(self.la) <= 0):
            raise ModelError("the gain run's node amplitudes are not distinct")

    def __call__(self, a):
        """G at node amplitude a: linear in log-log, the end segments extended."""
        x = math.log(a)
        la, lg = self.la, self.lg
        i = int(np.clip(np.searchsorted(la, x) - 1, 0, la.size - 2))
        s = (lg[i + 1] - lg[i]) / (la[i + 1] - la[i])
        return math.exp(lg[i] + s * (x - la[i]))


class Condition:
    """The model at one condition: equations 2 to 4."""

    def __init__(self, i_f, y_n, array, gain=None):
        self.i_f, self.y_n, self.array, self.gain = abs(i_f), complex(y_n), array, gain

    def node(self, level, codes, dev=None):
        """|V_N|: equation 3."""
        return self.i_f / abs(self.y_n + self.array.y(level, codes, dev))

    def out(self, level, codes, dev=None):
        """A_N: equation 4."""
        if self.gain is None:
            raise ModelError("no gain after the node at this condition")
        v = self.node(level, codes, dev)
        return self.gain(v) * v


def untrimmed():
    return {n: CODE_UNTRIMMED for n in range(2, 8)}


def level_errors_pct(cond, codes, dev=None):
    """Equation 5 for N = 2..7, in %."""
    a1 = cond.out(1, codes, dev)
    return {n: 100.0 * (cond.out(n, codes, dev) / a1 / math.sqrt(n) - 1.0) for n in range(2, 8)}


def powers_dbm(cond, codes, dev=None):
    """Levels 1..7 as a power meter reads them (peak amplitude into 50 ohm), for the trim."""
    return {n: m.dbm_from_peak(cond.out(n, codes, dev)) for n in LEVELS}


def draw_deviations(sigmas, rng):
    return {e: float(rng.normal(0.0, sigmas[e])) for e in ELEMENTS}


def trimmed_worst_pct(conds, dev=None):
    """One part: trimmed at condition 0 by the product procedure, its worst |e_N| over the four
    checks. Returns (worst %, codes); raises trim.TrimError when the procedure refuses it."""
    # the model's levels are read as the benches read them (held 4 ns): a tester's reading of
    # the same part first (ammlevelpa.trim.tester_powers), then the product's procedure
    codes = trim.trim_codes(trim.tester_powers(powers_dbm(conds[0], untrimmed(), dev)))
    worst = 0.0
    for cond in conds[1:]:
        errs = level_errors_pct(cond, codes, dev)
        worst = max(worst, max(abs(x) for x in errs.values()))
    return worst, codes


def yield_run(conds, sigmas, draws=DRAWS, seed=SEED, limit=RATIO_LIMIT_PCT):
    """Trimmed yield over `draws` mismatch draws: (yield %, worst errors %, refused count,
    untrimmed errors % at condition 0)."""
    if draws < 1:
        raise ModelError("no draws")
    rng = np.random.default_rng(seed)
    worst, untrim, refused, passed = [], [], 0, 0
    for _ in range(draws):
        dev = draw_deviations(sigmas, rng)
        untrim.append(max(abs(x) for x in level_errors_pct(conds[0], untrimmed(), dev).values()))
        try:
            w, _ = trimmed_worst_pct(conds, dev)
        except trim.TrimError:
            refused += 1
            continue
        worst.append(w)
        if w <= limit:
            passed += 1
    return 100.0 * passed / draws, worst, refused, untrim


def noise_dbm_hz(onoise):
    """Output noise density (V/sqrt(Hz) across the 50 ohm load) as dBm/Hz into it."""
    if not (math.isfinite(onoise) and onoise > 0):
        raise ModelError(f"output noise density {onoise!r} is not a positive number")
    return 10.0 * math.log10(onoise ** 2 / m.R_LOAD / 1e-3)


# ------------------------------------------------------------------------------------------------
# block results from waveforms
# ------------------------------------------------------------------------------------------------
def tail_amplitude(t, v, t_end=None, cycles=READ_CYCLES):
    """Carrier amplitude over the last `cycles` whole cycles before t_end (default: the end)."""
    t_end = t[-1] if t_end is None else t_end
    return m.amplitude(t, v, F0, t_end - cycles / F0, t_end)


def gain_points(t, out, amps_in):
    """The gain run's output amplitude in each level's slot (last READ_CYCLES cycles)."""
    ends = [T0G + TLG * (n - 1) for n in LEVELS]
    if len(amps_in) != len(LEVELS):
        raise ModelError("the gain run needs seven node amplitudes")
    return [tail_amplitude(t, out, e) for e in ends]


# ------------------------------------------------------------------------------------------------
# element spreads: an instance Monte Carlo on the kit's mismatch model
# ------------------------------------------------------------------------------------------------
MC_COPIES = 100                 # instances of each element in the Monte Carlo (a count)
MC_VDS = 0.01                   # V across an element: the switch in its linear region
_MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(t[1-6]|g[2-7]_[0-3])\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos)\s+"
                  r"(.*)$", re.I)


def element_of_line(line):
    """The element whose switch's gate is the line: t_k is branch s_k, gN_b trim bit tN_b."""
    return "s" + line[1] if line.startswith("t") else "t" + line[1:]
_RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd)\s+(.*)$", re.I)


def elements_of(netlist_text):
    """Each element's switch and resistor lines of the att_array subcircuit: {E: (mos params,
    [rppd params])}. The switch is the nMOS whose gate is E's line (t_k for s_k, gN_b for tN_b:
    the lines drive the gates straight); its resistor hangs on s_E."""
    body = re.search(r"^\.subckt\s+att_array\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ModelError("the netlist has no att_array subcircuit")
    lines = body.group(0).replace("\n+", " ").splitlines()
    mos, res = {}, {}
    for line in lines:
        mt = _MOS.match(line.strip())
        if mt and element_of_line(mt.group(3)) in ELEMENTS:
            e = element_of_line(mt.group(3))
            if e in mos:
                raise ModelError(f"element {e} has more than one switch line")
            mos[e] = mt.group(7)
            continue
        rt = _RES.match(line.strip())
        if rt:
            for node in (rt.group(2), rt.group(3)):
                if node.startswith("s_") and node[2:] in ELEMENTS:
                    res.setdefault(node[2:], []).append(rt.group(6))
    missing = [e for e in ELEMENTS if e not in mos or e not in res]
    if missing:
        raise ModelError(f"att_array: no switch or resistor found for {missing}")
    return {e: (mos[e], res[e]) for e in ELEMENTS}


def mc_header(header_text):
    """The corner's model libraries with the kit's mismatch sections for MOS and resistors."""
    out = []
    for line in header_text.splitlines():
        if re.search(r"cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs)\s*$", line):
            line = line.rstrip() + "_mismatch"
        elif re.search(r"cornerRES\.lib\s+res_(typ|wcs|bcs)\s*$", line):
            line = line.rstrip() + "_mismatch"
        out.append(line)
    text = "\n".join(out)
    if "mos_" not in text or "_mismatch" not in text:
        raise ModelError("the corner's header names no MOS library to draw mismatch from")
    return text


def mc_deck(header_text, elements, vdd, copies=MC_COPIES):
    """An operating-point deck with `copies` instances of every element (its switch on, gate at
    vdd, in series with its resistor), each instance its own mismatch draw; one 0 V source per
    instance reads its current."""
    lines = ["* model: element conductance spreads, an instance Monte Carlo", mc_header(header_text),
             f"Vd d 0 {MC_VDS}", f"Vg g 0 {vdd}"]
    for e, (mos, ress) in elements.items():
        for j in range(copies):
            n = f"{e}_{j}"
            lines.append(f"VI_{n} d a_{n} 0")
            lines.append(f"XM_{n} a_{n} g s_{n} 0 sg13_lv_nmos {mos}")
            for r, params in enumerate(ress):
                lines.append(f"XR_{n}_{r} s_{n} 0 0 rppd {params}")
    lines += [".control", "set filetype=ascii", "op", "write mc.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mc_sigmas(raw_text, copies=MC_COPIES):
    """{E: relative sigma of the element's conductance} from the Monte Carlo's ASCII raw file."""
    if "Values:" not in raw_text:
        raise ModelError("the Monte Carlo wrote no values")
    head, vals = raw_text.split("Values:", 1)
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+$", head, re.M)
    nums = vals.split()[1:]
    cur = {}
    for idx, name in names:
        mt = re.match(r"i\(vi_(.+)_(\d+)\)$", name, re.I)
        if mt:
            cur.setdefault(mt.group(1), []).append(abs(float(nums[int(idx)])))
    out = {}
    for e in ELEMENTS:
        x = cur.get(e.lower(), [])
        if len(x) != copies:
            raise ModelError(f"Monte Carlo: {len(x)} instances of {e} read, {copies} expected")
        mean = float(np.mean(x))
        if not mean > 0:
            raise ModelError(f"Monte Carlo: element {e} draws no current")
        out[e] = float(np.std(x)) / mean
    return out


# ------------------------------------------------------------------------------------------------
# the model bench's figures
# ------------------------------------------------------------------------------------------------
def figure(name, value):
    print(m.figure(name, value))


def report(conds, here, a7_tran, noise_values, sigmas, draws=DRAWS, seed=SEED):
    """Print the model's figures: the main figure against the transistors at the corner's
    condition `here`, the nominal part's level errors, the yield over the draws, the noise."""
    cond = conds[here]
    a7 = cond.out(7, untrimmed())
    err = 20.0 * math.log10(a7 / a7_tran)
    figure("a7_model_v", a7)
    figure("a7_tran_v", a7_tran)
    figure("p7_model_dbm", m.dbm_from_peak(a7))
    figure("l7_err_signed_db", err)
    figure("l7_err_db", abs(err))
    # the nominal part (no mismatch) at the corner's condition, untrimmed
    for n, e in level_errors_pct(cond, untrimmed()).items():
        figure(f"err_l{n}_pct", e)
    # the nominal part trimmed at condition 0, checked at the four conditions
    try:
        w, codes = trimmed_worst_pct(conds)
        figure("nominal_trimmed_err_pct", w)
        for n in range(2, 8):
            figure(f"nominal_trim{n}", codes[n])
    except trim.TrimError as exc:
        raise ModelError(f"the trim procedure refuses the nominal part: {exc}") from None
    figure("sigma_min_pct", 100.0 * min(sigmas.values()))
    figure("sigma_max_pct", 100.0 * max(sigmas.values()))
    yld, worst, refused, untrim = yield_run(conds, sigmas, draws, seed)
    figure("draws", draws)
    figure("yield_pct", yld)
    figure("refused_draws", refused)
    if worst:
        figure("trimmed_err_p50_pct", float(np.percentile(worst, 50)))
        figure("trimmed_err_p99_pct", float(np.percentile(worst, 99)))
        figure("trimmed_err_max_pct", max(worst))
    figure("untrimmed_err_p50_pct", float(np.percentile(untrim, 50)))
    figure("untrimmed_err_p99_pct", float(np.percentile(untrim, 99)))
    # output noise density at each level, and level 7's carrier over it
    for n in range(8):
        figure(f"noise_l{n}_dbm_hz",
               noise_dbm_hz(need(noise_values, f"onoise_l{n}", "driver.log")))
    figure("cn_l7_dbc_hz", m.dbm_from_peak(a7_tran) - noise_dbm_hz(
        need(noise_values, "onoise_l7", "driver.log")))
