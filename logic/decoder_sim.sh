#!/bin/sh
# decoder_sim: runs the decoder's self-checking bench (logic/decoder_tb.sv), compiled
# by logic/decoder.mk, and prints its two figures, exactly:
#   failures = N
#   unknown_outputs = N
# It exits non-zero, and prints no figure, when the bench cannot run: no vvp, a
# missing or unloadable compiled bench, a simulator error, a bench that stopped
# before its end (watchdog), or a figure missing or printed twice.
# Usage: sh logic/decoder_sim.sh BUILD/decoder_tb.vvp
# The simulator's full output goes to decoder_sim.log in $SIGNOFF_DIR when that is
# set, otherwise beside the compiled bench.
set -u

vvp_file=${1:?usage: decoder_sim.sh COMPILED_BENCH}
VVP=${VVP:-vvp}

fail() {
    echo "decoder_sim: $*" >&2
    exit 1
}

command -v "$VVP" >/dev/null 2>&1 || fail "simulator $VVP not found"
[ -f "$vvp_file" ] || fail "compiled bench $vvp_file not found"

log_dir=${SIGNOFF_DIR:-$(dirname "$vvp_file")}
mkdir -p "$log_dir" || fail "cannot make $log_dir"
log=$log_dir/decoder_sim.log

"$VVP" -n "$vvp_file" >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
    tail -n 20 "$log" >&2
    fail "vvp exited with status $rc"
fi

grep -qx 'decoder_tb: end of bench' "$log" || {
    tail -n 20 "$log" >&2
    fail "the bench did not reach its end"
}

n_f=$(grep -c '^failures = [0-9][0-9]*$' "$log")
n_u=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log")
[ "$n_f" -eq 1 ] && [ "$n_u" -eq 1 ] || fail "expected one line of each figure in $log"

grep '^decoder_tb: mismatch' "$log" >&2
grep '^failures = [0-9][0-9]*$' "$log"
grep '^unknown_outputs = [0-9][0-9]*$' "$log"
