PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test unit signoff pending sim crossings

# whole circuit at the typical corner: enable edge, three tones, gain and selectivity
demo:
	signoff sim signoff/sakvel.toml function --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=tuning CORNER=ss_hot
sim:
	signoff sim signoff/sakvel.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the corner crossings, two at a time, outside CI;
# the table is left in build/crossings/table.md
crossings:
	$(PYTHON) -m meas.crossings --jobs 2
