# -----------------------------------------------------------------------------
# Makefile  lepus-quad benches, sign-off and tests
# -----------------------------------------------------------------------------
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCK_BENCHES   := bias cp lpf park pfd ndiv pre16 duty div2 obuf qdet cmp blockchar noise
SIGNOFF_BENCHES := ring loop spur quad model pump logic

.PHONY: all loop loop-settle crossings test unit pending swap lock \
        $(addprefix sim-,$(BLOCK_BENCHES) $(SIGNOFF_BENCHES))

all: loop

# ---- main job: the loop bench at one corner
loop: sim-loop

$(addprefix sim-,$(SIGNOFF_BENCHES)): sim-%:
	signoff sim signoff/lepus_quad.toml $* --corner $(CORNER)

$(addprefix sim-,$(BLOCK_BENCHES)): sim-%:
	signoff sim benches/blocks.toml $* --corner $(CORNER)

# Whole transistor settle, outside CI (about 30 to 40 minutes a corner).
loop-settle:
	signoff sim benches/blocks.toml settle --corner $(CORNER)

# Every block bench at the four crossings of process, supply and temperature, outside CI.
CROSS_BENCHES := bias pfd cp park lpf duty div2 obuf ndiv pre16 qdet cmp quad
CROSSINGS     := ss_cold ff_hot_low ss_lowrc ff_highrc
crossings:
	@set -e; for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$b --corner $$c; done; done

swap:
	signoff sim benches/blocks.toml swap --corner tt

lock:
	signoff lock

# ---- CI: unit tests, sign-off of every configuration, open items
unit:
	python3 -m unittest discover -s tests/unit -t . -v

test: unit
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending: rows not met or not built yet"
	@grep -vE '^\s*(#|$$)' signoff/pending
