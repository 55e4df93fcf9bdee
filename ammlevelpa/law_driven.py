"""Command bench law_driven: the drawn array's whole-state level ratios on the attenuator node as
the chain drives it (benches/law_driven.sp says what it simulates and prints).

    python3 -m ammlevelpa.law_driven

The sign-off tool runs this from the project's root at each corner its row holds, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set (ammlevelpa/command.py). It writes the run's
deck from benches/law_driven.sp with the array's instance taken out of the chain
(cells/ammlevelpa_rf.sp, its Xatt line) and p2..p7 set to the predistortion that the generated
section of cells/att_array.sp states (the factors the array was sized for), runs ngspice once
(one thread) and prints the deck's figures. A failed run, a missing figure or a cell that states
no predistortion prints a message on stderr and exits non-zero, with no figure.
"""

import os
import re
import sys

from ammlevelpa import command, model
from ammlevelpa import measure as m

DECK = "benches/law_driven.sp"
CELL = os.path.join(command.ROOT, "cells", "att_array.sp")
FIGURES = (["node_g_ms", "node_c_ff", "node_b_l7_ms"] +
           [f"err_l{n}_pct" for n in range(2, 8)] +
           ["err_max_pct", "l2_tuned_nh", "err_max_tuned_pct"])


def predistortion():
    """{N: p_N} from the generated section of cells/att_array.sp."""
    text = open(CELL, encoding="ascii").read()
    line = re.search(r"^\* Predistortion p_N, N = 2\.\.7:((?:\s+[0-9.]+){6})\s*$", text, re.M)
    if not line:
        raise command.CommandError("cells/att_array.sp states no predistortion line")
    return dict(zip(range(2, 8), line.group(1).split()))


def run():
    folder = command.env("SIGNOFF_DIR")
    params = {f"p{n}": p for n, p in predistortion().items()}
    deck = command.write_deck(folder, DECK, "run.sp", params, drop=command.XATT)
    command.ngspice(folder, deck, "run.log")
    text = open(os.path.join(folder, "run.log"), errors="replace").read()
    values = model.read_printed(text, "run.log")
    for name in FIGURES:
        print(m.figure(name, model.need(values, name, "run.log")))


def main():
    try:
        run()
    except (command.CommandError, model.ModelError, ValueError, OSError) as exc:
        sys.stderr.write(f"ammlevelpa.law_driven: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
