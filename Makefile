PYTHON ?= python3
KLAYOUT ?= klayout
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: demo test unit signoff pending sim layout picture

# whole circuit at the typical corner: enable edge, three tones, gain and selectivity
demo:
	signoff sim signoff/sakvel.toml function --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=tuning CORNER=ss_hot
sim:
	signoff sim signoff/sakvel.toml $(BENCH) --corner $(CORNER)

# drawn core and its rails' series resistance, from layout/core.py
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -f build/layout/core.gds build/layout/core_rails.sp
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py
	test -s build/layout/core.gds && test -s build/layout/core_rails.sp

# picture of the drawn core for the documents
picture: layout
	rm -f doc/core_layout.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py
	test -s doc/core_layout.png
