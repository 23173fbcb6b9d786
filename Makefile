PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test unit signoff pending sim margin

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

# trim scan with the varactor in the kit's RF mode, finger by finger, where the trim margin is thinnest
margin:
	SAKVEL_VARACTOR=rf signoff sim signoff/sakvel.toml qtrim --corner ss_hot,ff_cold --schematic --samples 0 -j 2 --out build/margin
	@for corner in ss_hot ff_cold; do \
		line=$$(grep -h '^margin: ' build/margin/spec/qtrim/$$corner/command.log) || exit 1; \
		echo "$$corner: $${line#margin: }"; \
	done
