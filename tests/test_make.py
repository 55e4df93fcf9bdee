"""Every make target that simulates builds what its benches need, from a clean tree.

A fresh clone has no build/: the driver's benches simulate the attenuator array's extracted
netlist (build/extracted/att_array_merged.spice) and the co-simulated decoder's Icarus image
(build/logic/decoder.vvp). For each target that simulates, make's dry run on a copy of the
tracked files (no build/) must name the array's drawing (layout/att_array.py) and its extraction
(`signoff extract`) before its first simulation (`signoff sim` or `signoff run`), and the targets
that run the decoder must name its image's build before it too.
"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# target: does it run the co-simulated decoder (levels or walk, the sign-off)
SIMULATING = {"typ": True, "corners": True, "mc": True, "crossings": True, "model": True,
              "settle": False, "signoff": True, "test": True}


def tracked_copy(dest):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        src = os.path.join(ROOT, f)
        if not os.path.isfile(src):
            continue
        os.makedirs(os.path.join(dest, os.path.dirname(f)), exist_ok=True)
        shutil.copy2(src, os.path.join(dest, f))
    assert not os.path.exists(os.path.join(dest, "build"))


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    dest = str(tmp_path_factory.mktemp("clone"))
    tracked_copy(dest)
    return dest


def dry_run(tree, target):
    res = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert res.returncode == 0, f"make -n {target}: {res.stderr}"
    return res.stdout.splitlines()


def first(lines, pattern):
    for k, line in enumerate(lines):
        if re.search(pattern, line):
            return k
    return None


@pytest.mark.parametrize("target", sorted(SIMULATING))
def test_target_builds_the_array_and_decoder_before_simulating(clean_tree, target):
    lines = dry_run(clean_tree, target)
    sim = first(lines, r"\bsignoff (sim|run)\b|\$\(SIGNOFF\) (sim|run)")
    assert sim is not None, f"make -n {target} runs no simulation:\n" + "\n".join(lines)
    draw = first(lines, r"layout/att_array\.py")
    extract = first(lines, r"\bsignoff extract\b")
    assert draw is not None and draw < sim, f"{target}: the array is not drawn before line {sim}"
    assert extract is not None and draw < extract < sim, \
        f"{target}: the array is not extracted before its first simulation"
    if SIMULATING[target]:
        vvp = first(lines, r"iverilog .*-s decoder_cosim")
        assert vvp is not None and vvp < sim, f"{target}: the decoder is not built before"


def test_the_check_sees_a_target_that_skips_the_extraction(clean_tree, tmp_path):
    """The check itself: a Makefile whose typ target does not depend on the array fails it."""
    tree = str(tmp_path / "tree")
    shutil.copytree(clean_tree, tree)
    mk = os.path.join(tree, "Makefile")
    text = open(mk).read().replace("\ntyp: decoder layout-extract\n", "\ntyp: decoder\n")
    open(mk, "w").write(text)
    lines = dry_run(tree, "typ")
    sim = first(lines, r"\bsignoff (sim|run)\b")
    assert first(lines, r"\bsignoff extract\b") is None and sim is not None
