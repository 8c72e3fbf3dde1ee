PYTHON ?= python3
CORNER ?= typical
CONFIG = signoff/elam.toml

.PHONY: all test lane blocks signoff plots clean

all: test

test:
	$(PYTHON) -m pytest -q tests

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build runs
