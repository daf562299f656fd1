# ---------------------------------------------------------------------
# Makefile  tables, benches, tests and sign-off
# ---------------------------------------------------------------------
CONFIG  := signoff/clarion_biquad.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := thd linearity ac trim noise cmloop refloop startup supply buffer system offset cell

.PHONY: all tables test signoff main pending $(BENCHES)

all: test signoff

# gm/ID tables from the kit
tables:
	$(PYTHON) tools/gmid_tables.py --out tables

# one bench at one corner: make noise CORNER=ff_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# whole chain at the typical corner, gain and alias rejection
main:
	signoff sim $(CONFIG) system --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
