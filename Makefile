# lubber-retimer receive slice

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build channel plots test signoff check lane bench clean

all: build

# generate what the benches read
build: channel

channel:
	$(PYTHON) channel/fit.py

plots:
	$(PYTHON) channel/plot.py

# project tests
test: build
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
signoff: build
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending"
	@cat signoff/pending

check: test signoff

# one bench at one corner while designing
bench: build
	signoff sim signoff/rx.toml $(BENCH) --corner $(CORNER)

lane: build
	signoff sim signoff/rx.toml lane --corner $(CORNER)

clean:
	rm -rf build
