PYTHON ?= python3
KLAYOUT ?= klayout
CORNER ?= tt
RUN ?= build/signoff/sakvel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup demo detector codestep calwake test unit signoff pending sim layout extract picture plots crossings margin flow logic law qsweep compression

# whole circuit at the typical corner: the response over vtune in both bands and three
# tones after an enable edge, printed as a table and drawn in build/demo/response.png
demo: setup extract
	signoff sim signoff/sakvel.toml tuning function --corner tt --samples 0 -j 2 --out build/demo
	$(PYTHON) -m meas.demo build/demo

# Python packages of the demo and the tests, installed only when an import fails; the
# second import stops the make at once if the install did not help
setup:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check numpy pytest matplotlib
	@$(PYTHON) -c 'import numpy, pytest, matplotlib'

# the calibration detector alone at the four corners, then at ten mismatch samples at tt
detector: extract
	signoff sim signoff/sakvel.toml det --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/detector
	signoff sim signoff/sakvel.toml det --corner tt --samples 10 -j 2 --out build/detector_mismatch

# tail DAC settling after a code step, at the corners where the review measured it
codestep: extract
	signoff sim signoff/sakvel.toml codestep --corner ss_hot,ff_cold --samples 0 -j 2 --out build/codestep

# wake-up in the calibrated mode into the code that calq keeps, at the corners where the
# bias lines are slowest; no row judges it, so the sign-off's calq leaves it out
calwake: extract
	SAKVEL_CALQ_WAKE=yes signoff sim signoff/sakvel.toml calq --corner ss_cold,ss_hot --samples 0 -j 2 --out build/calwake
	@for corner in ss_cold ss_hot; do \
		line=$$(grep -h '^wake_cal_ns = ' build/calwake/spec/calq/$$corner/command.log) || exit 1; \
		echo "$$corner, calibrated wake-up: $${line#wake_cal_ns = } ns"; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

signoff: pending extract flow
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=tuning CORNER=ss_hot
sim: extract
	signoff sim signoff/sakvel.toml $(BENCH) --corner $(CORNER)

# stock flow on drive, then drive's SPICE from the routed netlist; the transistor
# benches simulate spice/drive.sp, which signoff holds equal to build/flow/drive.sp
flow:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -f build/flow/drive.sp
	flow/run.sh build/flow
	$(PYTHON) -m flow.spice build/flow/drive_cells.v build/flow/drive.sp

# self-checking Icarus testbench of the control logic
logic:
	$(PYTHON) -m meas.logicbench build/logic

# drawn core and its rails' series resistance, from layout/core.py
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -f build/layout/core.gds build/layout/core_rails.sp
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py
	test -s build/layout/core.gds && test -s build/layout/core_rails.sp

# Magic's netlist of the drawn core with its parallel fingers merged, for every simulation
extract: layout
	rm -f build/extracted/core.spice build/layout/core_extracted.spice
	signoff extract layout/extract.toml core
	$(PYTHON) layout/fingers.py build/extracted/core.spice build/layout/core_extracted.spice

# picture of the drawn core for the documents
picture: layout
	rm -f doc/core_layout.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py
	test -s doc/core_layout.png

# datasheet plots in doc/ from a sign-off run's folder: make plots RUN=build/sheetrun
plots:
	$(PYTHON) doc/plots.py $(RUN)

# each block's shortest bench at the corner crossings, two at a time, outside CI;
# the table is left in build/crossings/table.md
crossings: extract
	$(PYTHON) -m meas.crossings --jobs 2

# trim scan on the extracted core at the corners where the trim margin is thinnest, with the
# varactor in the kit's RF mode, finger by finger; then the same with the inductor's series
# resistance given a metal temperature coefficient, where the scan also finds the bare
# threshold in the calibrated mode (the reach of the base current and the DAC)
margin: extract
	SAKVEL_VARACTOR=rf signoff sim signoff/sakvel.toml qtrim --corner ss_hot,ff_cold --samples 0 -j 2 --out build/margin
	SAKVEL_VARACTOR=rf SAKVEL_INDUCTOR=metal signoff sim signoff/sakvel.toml qtrim --corner ss_hot,ff_cold --samples 0 -j 2 --out build/margin_metal
	@for corner in ss_hot ff_cold; do \
		line=$$(grep -h '^margin: ' build/margin/spec/qtrim/$$corner/command.log) || exit 1; \
		echo "$$corner, RF-mode varactor: $${line#margin: }"; \
		line=$$(grep -h '^margin: ' build/margin_metal/spec/qtrim/$$corner/command.log) || exit 1; \
		echo "$$corner, RF-mode varactor and metal inductor: $${line#margin: }"; \
		line=$$(grep -h '^reach: ' build/margin_metal/spec/qtrim/$$corner/command.log) || exit 1; \
		echo "$$corner, calibrated mode, RF-mode varactor and metal inductor: $${line#reach: }"; \
	done

# compression law of the model, fitted to the whole circuit at tt and the Q-of-10 code;
# writes model/compression.law, which is committed
law: extract
	$(PYTHON) -m meas.law

# Q against code on the model at every corner, with the parameters that the model bench
# writes there; a corner whose bench fails is listed in doc/qsweep.rst
qsweep: extract
	-signoff sim signoff/sakvel.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/qsweep
	$(PYTHON) -m meas.qsweep build/qsweep doc/qsweep.rst

# output against input level on the model at 6 GHz and the Q-of-10 code, and its P1dB
compression: extract
	signoff sim signoff/sakvel.toml model --corner tt --samples 0 --out build/compression
	$(PYTHON) -m meas.compression build/compression doc/compression.rst
