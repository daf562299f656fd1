# ---------------------------------------------------------------------
# Makefile  tables, benches, tests and sign-off
# ---------------------------------------------------------------------
CONFIG  := signoff/clarion_biquad.toml
comma   := ,
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := thd linearity ac trim noise cmloop refloop startup supply margin buffer system offset cell cell_margin off wake
DRAWN   := gm_cell gm_in gm_damp cmfb cm_ref bias_core out_switch out_buffer trim_array trim_cap
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MODULES := gm_fit follower_fit vcm_fit thermometer
OSDI    := $(MODULES:%=build/model/%.osdi)

.PHONY: all tables test signoff main pending crossings layout model model_bench attempts $(BENCHES)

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

# drawn leaf layouts into build/layout, and their pictures in doc
$(LAYOUTS) &: layout/draw.tcl
	$(MAKE) layout

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl </dev/null
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------------
# start-up records of the reference attempts
# ---------------------------------------------------------------------
# make attempts: the startup bench at tt, ss_cold and ff_hot on the tree
# of each reference tried, into doc/attempts. Not run in CI.
ATTEMPT := tools/attempt_record.sh

attempts:
	$(ATTEMPT) bias_startup_5_14 ef412b6 - "reference PMOS gate at 5/14 of avdd by a resistor divider (XRV1 to XRV14, tap after nine units), the first reference" doc/attempts/bias_startup_5_14.txt
	$(ATTEMPT) bias_startup_0p354 a2265c8 - "the 5/14 divider trimmed to 0.354 of avdd by a short top resistor XRV0 (l=30)" doc/attempts/bias_startup_0p354.txt
	$(ATTEMPT) bias_startup_threshold_divider b8b14b6 doc/attempts/bias_startup_threshold_divider.patch "the 5/11 divider of cm_ref ends on a native diode (w=10 l=1) so that the reference follows the native threshold, bottom segment l=150" doc/attempts/bias_startup_threshold_divider.txt
	$(ATTEMPT) bias_startup_attenuator_copy b8b14b6 - "vcm at 5/11 of avdd through an attenuator copy in cm_ref (the reference of the second step, as landed before power-down)" doc/attempts/bias_startup_attenuator_copy.txt

# ---------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------
# make -j 2 crossings: each block's shortest bench at the supply and
# temperature ends beyond the locked corners, and passives against
# transistors. Not run in CI. Every run is repeated on each call.
CROSS_CONFIG  := crossings/passives.toml
CROSS_BENCHES := thd startup noise trim ac supply margin cmloop refloop buffer linearity cell cell_margin model off wake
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
	missed=$$(sed -En 's/^row ([^,]*), missed( on [^:]*)?: .*/\1/p' $$log | paste -sd, -); \
	other=$$(sed -n '2,$$p' $$log | grep -Ev -e '^row [^,]*, (met|missed)( on [^:]*)?: ' -e '^Not a sign-off\.'); \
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

# ---------------------------------------------------------------------
# datasheet curves and tables from the transistors
# ---------------------------------------------------------------------
# make curves: not run in CI. Exit status 1 of signoff sim is a missed
# row, which still leaves the records for the generators, so only a
# higher status stops the run; the generators refuse a missing or
# garbled record.
CURVES_NOISE := curves/noise.toml
CURVES_B     := build/curves_b
CURVE_SIM     = signoff sim $(1) --samples 0 -j 2 || [ $$? -eq 1 ]

.PHONY: curves curves_noise curves_response
curves: curves_noise curves_response

curves_noise: $(LAYOUTS)
	$(call CURVE_SIM,$(CURVES_NOISE) noise_devices noise_sampled --corner tt$(comma)ss_cold$(comma)ff_hot$(comma)ff_high_rc --out $(CURVES_B)/noise_corners)
	$(call CURVE_SIM,$(CURVES_NOISE) noise_devices noise_sampled --corner ss_low_rc --at vdd=3.0 --at temp=85 --out $(CURVES_B)/noise_ss_low_rc)
	$(call CURVE_SIM,$(CURVES_NOISE) startup --corner tt --out $(CURVES_B)/startup_tt)
	$(call CURVE_SIM,$(CURVES_NOISE) wake --corner tt --out $(CURVES_B)/wake_tt)
	signoff sim $(CURVES_NOISE) offset --corner tt -j 2 --out $(CURVES_B)/offset_tt || [ $$? -eq 1 ]
	$(call CURVE_SIM,$(CURVES_NOISE) supply --corner tt$(comma)ss_cold$(comma)ff_hot$(comma)ff_high_rc --out $(CURVES_B)/supply_corners)
	$(foreach crossing,$(CROSSINGS),( $(call CURVE_SIM,$(CURVES_NOISE) supply $(cross_$(crossing)) --out $(CURVES_B)/supply_$(crossing)) ) &&) true
	$(PYTHON) -m curves.noise_breakdown $(CURVES_B)/noise_corners:tt $(CURVES_B)/noise_ss_low_rc
	$(PYTHON) -m curves.noise_density $(foreach corner,tt ss_cold ff_hot ff_high_rc,$(CURVES_B)/noise_corners:$(corner))
	$(PYTHON) -m curves.noise_sampled $(foreach corner,tt ss_cold ff_hot ff_high_rc,$(CURVES_B)/noise_corners:$(corner)) $(CURVES_B)/noise_ss_low_rc
	$(PYTHON) -m curves.startup_plot $(CURVES_B)/startup_tt:tt
	$(PYTHON) -m curves.wake_plot $(CURVES_B)/wake_tt:tt
	$(PYTHON) -m curves.offset_spread $(CURVES_B)/offset_tt
	$(PYTHON) -m curves.supply_table $(foreach corner,tt ss_cold ff_hot ff_high_rc,$(CURVES_B)/supply_corners:$(corner)) $(CROSSINGS:%=$(CURVES_B)/supply_%)
	$(PYTHON_EXE) -m curves.area_table

CURVES_RESPONSE := curves/response.toml
CURVES_A        := build/curves_a
CORNERS         := tt$(comma)ss_cold$(comma)ff_hot$(comma)ff_high_rc
OFFSETS         := -0.3,-0.25,-0.2,-0.15,-0.1,-0.05,0,0.05,0.1,0.15,0.2,0.25,0.3

curves_response: $(LAYOUTS)
	$(call CURVE_SIM,$(CURVES_RESPONSE) codes --corner $(CORNERS) --out $(CURVES_A)/codes/corners)
	$(foreach crossing,$(filter-out ff_high_rc,$(CROSSINGS)),( $(call CURVE_SIM,$(CURVES_RESPONSE) codes $(cross_$(crossing)) --out $(CURVES_A)/codes/$(crossing)) ) &&) true
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_gain --corner $(CORNERS) --at cmoff=$(OFFSETS) --out $(CURVES_A)/cm_gain/corners)
	$(foreach crossing,ss_3v0_85c ff_3v0_85c ff_3v6_m40c,( $(call CURVE_SIM,$(CURVES_RESPONSE) cm_gain $(cross_$(crossing)) --at cmoff=$(OFFSETS) --out $(CURVES_A)/cm_gain/$(crossing)) ) &&) true
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_latch --corner $(CORNERS) --at cmoff=0.15$(comma)0.2$(comma)0.25$(comma)0.3 --out $(CURVES_A)/cm_latch/corners)
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_ramp --corner $(CORNERS) --at cmoff=-0.3$(comma)0.3 --out $(CURVES_A)/cm_ramp/corners)
	$(call CURVE_SIM,$(CURVES_RESPONSE) gm_cm --corner tt$(comma)ss_cold$(comma)ff_hot --out $(CURVES_A)/gm_cm/corners)
	$(foreach crossing,ss_3v0_85c ss_3v6_m40c ss_3v6_85c ff_3v0_m40c ff_3v0_85c ff_3v6_m40c,( $(call CURVE_SIM,$(CURVES_RESPONSE) gm_cm $(cross_$(crossing)) --out $(CURVES_A)/gm_cm/$(crossing)) ) &&) true
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_thd --corner tt --at cmoff=-0.3$(comma)-0.2$(comma)-0.1$(comma)0$(comma)0.1$(comma)0.2$(comma)0.3 --out $(CURVES_A)/cm_thd/tt)
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_thd --corner ss_cold --at cmoff=-0.3$(comma)-0.2$(comma)0$(comma)0.2 --out $(CURVES_A)/cm_thd/ss_cold)
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_thd --corner ff_hot --at cmoff=-0.3$(comma)0$(comma)0.3 --out $(CURVES_A)/cm_thd/ff_hot)
	$(call CURVE_SIM,$(CURVES_RESPONSE) cm_thd $(cross_ff_3v0_85c) --at cmoff=-0.3$(comma)0$(comma)0.3 --out $(CURVES_A)/cm_thd/ff_3v0_85c)
	$(PYTHON) -m curves.trim_table
	$(PYTHON) -m curves.response
	$(PYTHON) -m curves.common_mode
	$(PYTHON) -m curves.gm_range

# ---------------------------------------------------------------------
# long sweeps of the behavioural model
# ---------------------------------------------------------------------
# make sweeps: not run in CI, about 30 minutes on 2 cores. A run in
# which a point failed exits 1, and the collectors still record it.
SWEEPS := sweeps/sweeps.toml

.PHONY: sweeps
sweeps: $(LAYOUTS) $(OSDI)
	-signoff sim $(SWEEPS) amplitude --corner $(CORNERS) -j 2 --samples 0 --out build/sweeps/amplitude
	-signoff sim $(SWEEPS) frequency --corner $(CORNERS) -j 2 --samples 0 --out build/sweeps/frequency
	-signoff sim $(SWEEPS) spectrum --corner $(CORNERS) -j 2 --samples 0 --out build/sweeps/spectrum
	-signoff sim $(SWEEPS) sampled_noise --corner $(CORNERS) -j 2 --samples 0 --out build/sweeps/sampled_noise
	$(PYTHON) -m sweeps.collect amplitude --run build/sweeps/amplitude --csv doc/sweep_thd_amplitude.csv --png doc/sweep_thd_amplitude.png
	$(PYTHON) -m sweeps.collect frequency --run build/sweeps/frequency --csv doc/sweep_thd_frequency.csv --png doc/sweep_thd_frequency.png
	$(PYTHON) -m sweeps.collect spectrum --run build/sweeps/spectrum --csv doc/sweep_spectrum.csv --png doc/sweep_spectrum.png
	$(PYTHON) -m sweeps.collect sndr --run build/sweeps/amplitude --noise-run build/sweeps/sampled_noise --csv doc/sweep_sndr.csv --png doc/sweep_sndr.png
	$(PYTHON) -m sweeps.collect speed --run build/sweeps/amplitude --corners tt --csv doc/sweep_speed.csv
