# lepus-quad. `make` runs the main job: the whole transistor loop at tt, printing its figures.
# `make test` is what CI runs: `signoff run` whole on each configuration in signoff/, then the
# pending list. Block benches: `make sim-BLOCK` (at tt; CORNER=ss or ff for the extremes).
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := bias cp lpf park pfd ndiv pre16 duty div2 obuf qdet cmp
SIGNOFF_BENCHES := ring loop spur quad

.PHONY: all loop test pending swap lock $(addprefix sim-,$(BLOCK_BENCHES) $(SIGNOFF_BENCHES))

all: loop

loop: sim-loop

$(addprefix sim-,$(SIGNOFF_BENCHES)): sim-%:
	signoff sim signoff/lepus_quad.toml $* --corner $(CORNER)

$(addprefix sim-,$(BLOCK_BENCHES)): sim-%:
	signoff sim benches/blocks.toml $* --corner $(CORNER)

# The loop closed on behavioural blocks, then swapped one block at a time for transistors.
swap:
	signoff sim benches/blocks.toml swap --corner tt

lock:
	signoff lock

test:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending: rows not met or not built yet"
	@grep -vE '^\s*(#|$$)' signoff/pending
