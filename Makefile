# ammlevelpa: a 16.8 GHz transmit driver hard macro on IHP SG13G2.
#
#   make            build what the benches need: the decoder's Icarus image for d_cosim, and the
#                   attenuator array drawn and extracted (its netlist, which the benches simulate)
#   make typ        the whole driver, with carrier and code stream, at 27 C (levels and walk)
#   make corners    levels, walk, quiet and stab at the four locked corners
#   make mc         the trim bench's 20 mismatch seeds at typical, and 20 each of ss and ff
#   make crossings  the crossings of the ranges outside the locked corners, once
#   make settle     the trim procedure's input held 4 ns against held until settled, once, at
#                   tt, slow and fast (design/settle.toml)
#   make test       the project's tests (pytest) beside `signoff run` on every configuration
#                   in signoff/ (the sign-off; only a last line SIGNOFF PASS is signed off)
#   make layout     draw the attenuator array (layout/att_array.py), then DRC, LVS, extraction
#                   and its row (signoff/att_array.toml)
#   make model      the model bench (ammlevelpa/model.py) at the four locked corners
#   make datasheet  doc/datasheet.md and its plots from the last `signoff run` (build/signoff/
#                   ammlevelpa); on a clean clone it runs the sign-off first
#   make flow       the decoder through the kit's stock OpenROAD flow (flow/), into build/flow
#
# Simulations go through `signoff sim`, which supplies the kit's models at each corner; each
# run leaves its deck, log and figures under build/. Every target that simulates builds what its
# benches need first: the decoder's Icarus image (decoder) and the attenuator array drawn and
# extracted (layout-extract, layout/layout.mk), whose extracted netlist every driver bench
# simulates.

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG   = signoff/ammlevelpa.toml
CORNERS  = tt slow cold fast

.PHONY: all typ corners mc crossings settle test pytest signoff model datasheet flow clean

all: decoder layout-extract

# levels and walk side by side (one ngspice thread each), then their figures against the rows
typ: decoder layout-extract
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) levels walk --corner tt -j 2 --out build/typ > build/typ.log 2>&1 \
	  || { tail -n 20 build/typ.log; exit 1; }
	@cat build/typ/spec/table.md

# the benches of every row at the four locked corners, 8 simulations at a time
corners: decoder layout-extract
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) levels walk quiet stab --corner tt,slow,cold,fast -j 8 \
	  --out build/corners > build/corners.log 2>&1 || { tail -n 20 build/corners.log; exit 1; }
	@cat build/corners/spec/table.md

# the trim bench's 20 mismatch seeds at typical (as in CI), and 20 seeds each of the ss and ff
# processes (the trim bench at the slow and fast corners: it trims at 27 C, 1.2 V and checks at
# 1.14 / 1.26 V, 0 / 85 C, so the corner gives the process); one table for each
mc: decoder layout-extract
	@mkdir -p build; set -e; for c in tt slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$c --samples 20 -j 8 --out build/mc/$$c \
	    > build/mc-$$c.log 2>&1 || { tail -n 20 build/mc-$$c.log; exit 1; }; \
	  $(PYTHON) -m ammlevelpa.post mc build/mc/$$c/spec/trim | tee build/mc/$$c.table.md; done

# crossings of the ranges outside the locked corners (design/crossings.toml), run once: fast
# and hot at the low supply, the earlier pairings of devices and passives (the sense that
# partly cancels in the gain), and the mixed MOS corners against the HBTs; slow and cold (ss,
# 1.14 V, 0 C) is the locked corner cold, which CI runs
CROSSINGS = fast_hot_low,ss_wcs,ff_bcs,fs_slow,sf_fast
crossings: decoder layout-extract
	@mkdir -p build
	$(SIGNOFF) sim design/crossings.toml levels stab bias_dc law \
	  --corner $(CROSSINGS) -j 8 --out build/crossings \
	  > build/crossings.log 2>&1 || { tail -n 20 build/crossings.log; exit 1; }
	@cat build/crossings/spec/table.md

# the trim sweep of a nominal part at 27 C, 1.2 V with each level held 4 ns (as every bench reads
# the procedure's input) against held until settled (30 ns, as a tester reads it), at the three
# processes of the trim bench (design/settle.toml; design review C3), run once: about 18 minutes,
# the three corners side by side, one ngspice thread each (the sweeps drive the lines from
# sources: no decoder). No row judges the bench: its figures follow the table, four a line.
settle: layout-extract
	@mkdir -p build
	$(SIGNOFF) sim design/settle.toml settle --corner tt,slow,fast -j 3 --out build/settle \
	  > build/settle.log 2>&1 || { tail -n 20 build/settle.log; exit 1; }
	$(PYTHON) design/held_law.py --check
	@cat build/settle/spec/table.md
	@for c in tt slow fast; do echo "== $$c"; \
	  grep -h ' = ' build/settle/spec/settle/$$c/command.log | paste - - - -; done

# pytest beside the sign-off (it takes one core for about two minutes), both after the builds
# they share; its log is printed at the end, and either failing fails the target
test: decoder layout-extract
	@mkdir -p build; $(MAKE) -s pytest > build/pytest.log 2>&1 & p=$$!; \
	  $(MAKE) -s signoff; s=$$?; wait $$p; t=$$?; \
	  echo "== pytest"; cat build/pytest.log; \
	  [ $$t -eq 0 ] || { echo "make test: pytest failed"; exit 1; }; exit $$s

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ but the locked limits it includes
# every configuration at once (the array's alone takes about a minute beside the driver's), each
# into its log, printed in turn when all have ended
signoff: decoder layout-extract
	@mkdir -p build; cfgs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	  for f in $$cfgs; do $(SIGNOFF) run $$f > build/signoff-$$(basename $$f .toml).log 2>&1 & done; \
	  wait; bad=0; for f in $$cfgs; do log=build/signoff-$$(basename $$f .toml).log; \
	  echo "== signoff run $$f"; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "make: $$f did not pass or stand open"; bad=1; }; done; exit $$bad

# the model bench at the four corners, side by side (one ngspice thread each)
model: decoder layout-extract
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,cold,fast -j 4 --out build/model \
	  > build/model.log 2>&1 || { tail -n 20 build/model.log; exit 1; }
	@cat build/model/spec/table.md

# the decoder through the kit's stock OpenROAD flow into build/flow, with its figures
flow:
	$(MAKE) -s -f flow/flow.mk decoder_flow

# the datasheet from the last sign-off run (make test leaves it); without one, the sign-off runs
build/signoff/ammlevelpa/report.json:
	@echo "make datasheet: no sign-off run in build/signoff/ammlevelpa; running it first" >&2
	$(MAKE) signoff

datasheet: build/signoff/ammlevelpa/report.json
	$(PYTHON) -m ammlevelpa.datasheet build/signoff/ammlevelpa

clean:
	rm -rf build

include logic/decoder.mk
include layout/layout.mk
