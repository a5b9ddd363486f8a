# ---------------------------------------------------------------------------
# Makefile   benches, sign-off and tests of sutter-charge
# ---------------------------------------------------------------------------

CONFIG  := signoff/sutter_charge.toml
CORNER  ?= tt
PYTHON  ?= .venv/bin/python
BENCHES := gain train baseline noise leakage loop booster power startup

.PHONY: all setup layout signoff test clean $(BENCHES)

LAYOUTS := $(wildcard layout/sutter_*.py)

all: layout signoff test

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

setup: .venv/done

.venv/done:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy pytest klayout
	touch $@

# ---------------------------------------------------------------------------
# Layouts, each script writes build/gds/CELL.gds
# ---------------------------------------------------------------------------
# Phony on purpose: a fault that patches a script must rebuild its GDS.

layout: setup
	mkdir -p build/gds
	for script in $(LAYOUTS); do $(PYTHON) $$script || exit 1; done

# ---------------------------------------------------------------------------
# One bench at one corner (make gain CORNER=slow_cold)
# ---------------------------------------------------------------------------

$(BENCHES): setup
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Block testbenches (make unit-range_bank CORNER=fast_hot)
# ---------------------------------------------------------------------------

unit-%: setup
	mkdir -p build/unit
	sed -n '1,/^# Benches/p' $(CONFIG) > build/unit/unit.toml
	printf '[[bench]]\nname = "%s"\ndeck = "benches/unit/%s.sp"\n' $* $* >> build/unit/unit.toml
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim build/unit/unit.toml $* --corner $(CORNER)

# ---------------------------------------------------------------------------
# Whole sign-off and tests
# ---------------------------------------------------------------------------

signoff: setup layout
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build .venv
