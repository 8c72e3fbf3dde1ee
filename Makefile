PYTHON ?= python3
CORNER ?= typical
CONFIG = signoff/elam.toml

.PHONY: all test lane blocks signoff demux-margins plots clean

all: test

test:
	$(PYTHON) -m pytest -q tests

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# the launch-window search of the demultiplexer, ten runs more than the blocks bench
demux-margins:
	mkdir -p runs/demux-margins
	sed 's/^set runs = 1$$/set runs = 11/' benches/demux4.sp > runs/demux-margins/demux4_search.sp
	$(PYTHON) scripts/deck.py runs/demux-margins/demux4_search.sp --corner $(CORNER) --dir $(CURDIR)/runs/demux-margins/$(CORNER)

# plots from the last lane and blocks runs at typical
plots:
	$(PYTHON) scripts/plot_channel.py build/signoff/elam.sim.lane/spec/lane/typical/blocks/channel/channel_s.txt doc/img/channel.png
	$(PYTHON) scripts/plot_eye.py build/signoff/elam.sim.lane/spec/lane/typical doc/img/eye_typical.png

clean:
	rm -rf build runs
