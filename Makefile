# ammlevelpa: a 16.8 GHz transmit driver hard macro on IHP SG13G2.
#
#   make            build what the benches need (the decoder's Icarus image for d_cosim)
#   make typ        the whole driver, with carrier and code stream, at 27 C (levels and walk)
#   make corners    levels, walk, quiet and stab at the four locked corners
#   make mc         the trim bench's 20 mismatch seeds at typical
#   make test       the project's tests (pytest), then `signoff run` on every configuration
#                   in signoff/ (the sign-off; only a last line SIGNOFF PASS is signed off)
#   make layout     draw the attenuator array (layout/att_array.py), then DRC, LVS, extraction
#                   and its row (signoff/att_array.toml)
#   make model, make datasheet: not built yet (see signoff/pending)
#
# Simulations go through `signoff sim`, which supplies the kit's models at each corner; each
# run leaves its deck, log and figures under build/.

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG   = signoff/ammlevelpa.toml
CORNERS  = tt slow cold fast

.PHONY: all typ corners mc test pytest signoff model datasheet clean

all: decoder

typ: decoder
	$(SIGNOFF) sim $(CONFIG) levels --corner tt --out build/typ/levels
	$(SIGNOFF) sim $(CONFIG) walk --corner tt --out build/typ/walk

corners: decoder
	@set -e; for c in $(CORNERS); do for b in levels walk quiet stab; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out build/corners/$$b-$$c; done; done

mc:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --out build/mc/trim

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ but the locked limits it includes
signoff: decoder layout-gds
	@mkdir -p build; set -e; for f in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$f"; $(SIGNOFF) run $$f | tee build/signoff-$$(basename $$f .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$f .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "make: $$f did not pass or stand open"; exit 1; }; done

model datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 2

clean:
	rm -rf build

include logic/decoder.mk
include layout/layout.mk
