# ---------------------------------------------------------------------
# Makefile  tables, benches, tests and sign-off
# ---------------------------------------------------------------------
CONFIG  := signoff/clarion_biquad.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := thd linearity ac trim noise cmloop refloop startup supply margin buffer system offset cell cell_margin
LAYOUTS := build/layout/gm_cell.gds build/layout/cmfb.gds
MODULES := gm_fit follower_fit vcm_fit thermometer
OSDI    := $(MODULES:%=build/model/%.osdi)

.PHONY: all tables test signoff main pending crossings layout model model_bench $(BENCHES)

all: test signoff

# gm/ID tables from the kit
tables:
	$(PYTHON) tools/gmid_tables.py --out tables

# one bench at one corner: make noise CORNER=ff_hot
$(BENCHES): $(LAYOUTS) $(OSDI)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# model bench at one corner: make model_bench CORNER=ff_hot
model_bench: $(LAYOUTS) $(OSDI)
	signoff sim $(CONFIG) model --corner $(CORNER)

# whole chain at the typical corner, gain and alias rejection
main: $(LAYOUTS)
	signoff sim $(CONFIG) system --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: $(LAYOUTS) $(OSDI)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# behavioural model, one OSDI file per Verilog-A module
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# gm_cell and cmfb layouts into build/layout, and their pictures in doc
$(LAYOUTS) &: layout/draw.tcl
	$(MAKE) layout

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl </dev/null
	for cell in gm_cell cmfb; do \
	  $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------
# make -j 2 crossings: each block's shortest bench at the supply and
# temperature ends beyond the locked corners, and passives against
# transistors. Not run in CI. Every run is repeated on each call.
CROSS_CONFIG  := crossings/passives.toml
CROSS_BENCHES := thd startup noise trim ac supply margin cmloop refloop buffer linearity cell cell_margin model
CROSSINGS     := ss_3v0_85c ss_3v6_m40c ss_3v6_85c ff_3v0_m40c ff_3v0_85c ff_3v6_m40c ss_low_rc ff_high_rc

cross_ss_3v0_85c  := --corner ss_cold    --at vdd=3.0 --at temp=85
cross_ss_3v6_m40c := --corner ss_cold    --at vdd=3.6 --at temp=-40
cross_ss_3v6_85c  := --corner ss_cold    --at vdd=3.6 --at temp=85
cross_ff_3v0_m40c := --corner ff_hot     --at vdd=3.0 --at temp=-40
cross_ff_3v0_85c  := --corner ff_hot     --at vdd=3.0 --at temp=85
cross_ff_3v6_m40c := --corner ff_hot     --at vdd=3.6 --at temp=-40
cross_ss_low_rc   := --corner ss_low_rc  --at vdd=3.0 --at temp=85
cross_ff_high_rc  := --corner ff_high_rc --at vdd=3.6 --at temp=-40

CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench)/$(crossing).txt))
CROSS_VALUE := -?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?
CROSS_LINE  := [A-Za-z0-9_]+=$(CROSS_VALUE)(\.\.$(CROSS_VALUE))?

.PHONY: $(CROSS_RUNS)

# --corner replaces every row's corners, so --samples 0 keeps the
# mismatch rows from running their samples at each crossing. A run that
# missed rows still counts as run. It is marked FAILED when its first
# line is not a clean figure line (signoff shortens a long one to its
# first figures and a count), or when it printed anything besides its
# row verdicts.
$(CROSS_RUNS): build/crossings/%.txt: $(LAYOUTS) $(OSDI)
	@mkdir -p $(@D)
	@bench=$(*D); log=build/crossings/$*.log; \
	/usr/bin/time -f '%U %S' -o build/crossings/$*.cpu \
	  signoff sim $(CROSS_CONFIG) $$bench $(cross_$(*F)) --samples 0 -j 1 --out build/crossings/$* >$$log 2>&1; \
	rc=$$?; \
	first=$$(head -n 1 $$log); \
	cpu=$$(awk 'NF == 2 && $$1 ~ /^[0-9.]+$$/ { printf "%.1f", $$1 + $$2 }' build/crossings/$*.cpu); \
	missed=$$(sed -n 's/^row \([^,]*\), missed on .*/\1/p' $$log | paste -sd, -); \
	other=$$(sed -n '2,$$p' $$log | grep -Ev -e '^row [^,]*, (met|missed) on ' -e '^Not a sign-off\.'); \
	status=FAILED; \
	if echo "$$first" | grep -Eq "^$$bench [^:]*: $(CROSS_LINE)(, $(CROSS_LINE))*( and [0-9]+ more)?$$" && [ -z "$$other" ]; then \
	  if [ $$rc -eq 0 ] && [ -z "$$missed" ]; then status=ok; fi; \
	  if [ $$rc -eq 1 ] && [ -n "$$missed" ]; then status="missed:$$missed"; fi; \
	fi; \
	printf '%-10s %-12s %-36s %8s  %s\n' $$bench $(*F) "$$status" "$${cpu:-?}" "$$first" >$@

crossings: $(CROSS_RUNS)
	@{ printf '%-10s %-12s %-36s %8s  %s\n' bench crossing status cpu_s "first line"; cat $(CROSS_RUNS); } >build/crossings/summary.txt
	@awk 'NR > 1 { runs++; if ($$3 == "FAILED") failed++; if ($$4 ~ /^[0-9.]+$$/) cpu += $$4; else unknown++ } \
	  END { printf "runs %d, failed %d, cpu %.0f s, cpu unknown %d\n", runs, failed, cpu, unknown }' \
	  build/crossings/summary.txt >>build/crossings/summary.txt
	@echo "design $$(git describe --always --dirty)" >>build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@! grep -q '^[^ ]* *[^ ]* *FAILED ' build/crossings/summary.txt
