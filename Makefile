PYTHON ?= python3
CORNER ?= typical
REPLAY_DIR ?= $(CURDIR)/runs/slicer-replay/$(CORNER)
REFERENCE_DIR ?= $(CURDIR)/runs/reference-lane
CONFIG = signoff/elam.toml
VENV = .venv
RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv test flow layout extract layout-png lane reference-lane blocks signoff eye-scan train-cold-run-hot two-lane-reset vref-lanes demux-margins ctle-corners slicer-replay gearbox-zero-fault plots clean

all: test

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

test: venv
	$(RUN) python3 -m pytest -q tests

# the stock OpenROAD flow on both logic tops, each step on FLOW_THREADS threads
FLOW_THREADS ?= 2
flow:
	$(PYTHON) scripts/flow.py --threads $(FLOW_THREADS) --dir $(CURDIR)/runs/flow

# the CTLE drawn on the kit's PCells, rebuilt every time because a planted fault patches its script
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/ctle_layout.py -rd netlist=circuits/ctle.sp -rd out=build/gds/ctle.gds

# the drawn CTLE's extraction with its parallel fingers merged, which every bench of the
# lane's configuration simulates
extract: layout
	signoff extract signoff/ctle.toml ctle
	$(PYTHON) scripts/merge_fingers.py build/extracted/ctle.spice build/extracted/ctle_lane.spice

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png.py -rd gds=build/gds/ctle.gds -rd png=doc/img/ctle_layout.png

blocks: venv extract
	$(RUN) signoff sim $(CONFIG) blocks --corner $(CORNER)

lane: venv extract
	$(RUN) signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane at typical with a 5 ps step limit, reltol 1e-4 and trtol 1, the reference that the
# deck's own settings are judged against (5,203 CPU s of transient at typical against 1,356)
reference-lane: venv extract
	$(RUN) python3 scripts/bench.py lane --reference --corner typical --jobs 1 --dir $(REFERENCE_DIR)

# the drawn CTLE's configuration runs beside the lane's, whose benches take far longer
signoff: venv extract
	mkdir -p build
	$(RUN) signoff run signoff/ctle.toml > build/signoff_ctle.log 2>&1 & ctle=$$!; \
	$(RUN) signoff run $(CONFIG) | tee build/signoff.log; \
	wait $$ctle; cat build/signoff_ctle.log
	tail -n 1 build/signoff_ctle.log | grep -qE '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

# the lane with its tap and codes from an eye scan of the lane itself, beside training
eye-scan: venv extract
	$(RUN) python3 scripts/bench.py lane --settings scan --corner $(CORNER) --dir $(CURDIR)/runs/eye-scan/$(CORNER)

# trained on the model at -40 C and run at 125 C, and the reverse, both at ss and 1.14 V on either die
train-cold-run-hot: venv extract
	$(RUN) python3 scripts/bench.py lane --corner slow --trained-at slow_cold --param vddtx=1.14 --dir $(CURDIR)/runs/train-cold-run-hot/cold_to_hot
	$(RUN) python3 scripts/bench.py lane --corner slow_cold --trained-at slow --param vddtx=1.14 --dir $(CURDIR)/runs/train-cold-run-hot/hot_to_cold

# two lanes on one divider pair, reset released at five instants of a clock period
two-lane-reset: venv extract
	$(RUN) python3 scripts/deck.py benches/two_lane_reset.sp --corner $(CORNER) --dir $(CURDIR)/runs/two-lane-reset/$(CORNER)

# sixteen receivers on one forwarded-clock pair, fifteen switching beside a quiet one
vref-lanes: venv extract
	$(RUN) python3 scripts/deck.py benches/vref_lanes.sp --corner $(CORNER) --dir $(CURDIR)/runs/vref-lanes/$(CORNER)

# the launch-window search of the demultiplexer, ten runs more than the blocks bench
demux-margins: extract
	mkdir -p runs/demux-margins
	sed 's/^set runs = 1$$/set runs = 11/' benches/demux4.sp > runs/demux-margins/demux4_search.sp
	$(PYTHON) scripts/deck.py runs/demux-margins/demux4_search.sp --corner $(CORNER) --dir $(CURDIR)/runs/demux-margins/$(CORNER)

# the CTLE's ac and return-loss decks on its merged extraction at the locked and the crossed corners
CTLE_CORNERS = typical slow slow_cold fast fast_hot_low slow_passives_fast fast_passives_slow
ctle-corners: venv extract
	for corner in $(CTLE_CORNERS); do \
	  $(RUN) python3 scripts/deck.py benches/ctle_ac.sp --corner $$corner --dir $(CURDIR)/runs/ctle-corners/ctle_ac_$$corner || exit 1; \
	  $(RUN) python3 scripts/deck.py benches/return_loss.sp --corner $$corner --dir $(CURDIR)/runs/ctle-corners/return_loss_$$corner || exit 1; \
	done

# slicers a0 and b0 of a lane bench run (LANE, its --dir) replayed on its saved inputs,
# with the common mode as recorded and held at its mean
slicer-replay: venv extract
	test -n "$(LANE)"
	$(RUN) python3 scripts/slicer_replay.py $(LANE) a0 b0 --corner $(CORNER) --dir $(REPLAY_DIR)

# the logic bench on a scratch copy of the tracked files with the gearbox's output held at zero,
# which it must fail
# the scratch copy takes the extracted CTLE too, because the logic table's channel deck reads it
gearbox-zero-fault: venv extract
	@scratch=$$(mktemp -d) && trap 'rm -rf "$$scratch"' EXIT && \
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$$scratch" && \
	mkdir -p "$$scratch/build" && cp -r build/extracted "$$scratch/build/" && \
	patch -d "$$scratch" -p1 -s < tests/faults/gearbox_zero.patch && \
	$(RUN) python3 "$$scratch/scripts/logic_bench.py" --dir "$$scratch/build/logic" | tee "$$scratch/figures.txt" && \
	if grep -qE '^failures = [1-9]' "$$scratch/figures.txt"; then echo "gearbox-zero-fault: caught"; \
	else echo "gearbox-zero-fault: the logic bench gave no failure count above 0"; exit 1; fi

# plots from the last hand run of the lane bench at CORNER (python3 scripts/bench.py lane),
# with APERTURE its slicer_aperture_ps and TAP its clock_tap
plots: venv
	$(RUN) python3 scripts/plot_channel.py runs/lane/$(CORNER)/blocks/channel/channel_s.txt doc/img/channel.png
	$(RUN) python3 scripts/plot_eye.py runs/lane/$(CORNER) doc/img/eye_$(CORNER).png --aperture-ps $(APERTURE) --tap $(TAP)
	$(RUN) python3 scripts/plot_bathtub.py runs/lane/$(CORNER)/model/bathtub.txt doc/img/bathtub.png

clean:
	rm -rf build runs
