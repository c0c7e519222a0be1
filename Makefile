# rudder-bandgap: self-calibrating bandgap reference on IHP SG13G2.
#   make          build the logic's co-simulation library, then the main job: a power-up with
#                 calibration at the typical corner, printing V_REF, the trim code and the ready time
#   make test     the project's tests (what CI runs after the sign-off)
#   make signoff  the whole sign-off run of signoff/bandgap.toml
#   make flow     bg_cal through the kit's OpenROAD flow alone, timed at the slow and fast corners
SHELL := bash
PYTHON ?= python3
COSIM := build/cosim/bg_cal_cosim.so
RTL := rtl/bg_cal.sv rtl/bg_cal_cosim.sv

.PHONY: all cosim powerup test signoff flow netlists clean dr-runs crossings mismatch-corners plots layout layout-rules clock-stop

all: powerup

# Verilator through ngspice's vlnggen. vlnggen names its output after a source ending in .v,
# so with .sv sources it writes build/cosim/.so; the mv both names it and fails if no
# library was built (vlnggen exits 0 when Verilator fails).
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module bg_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv -f build/cosim/.so $@

cosim: $(COSIM)

# Drawn blocks: each layout/CELL.mk holds the rule that writes build/layout/CELL.gds from
# its Magic Tcl script (never committed; made again by every build).
LAYOUT_CELLS := bg_core bg_ota
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
include $(wildcard layout/*.mk)
include tools/layout_rules.mk
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

flow:
	$(PYTHON) flow/flow.py

# The generated netlists equal what their scripts type out.
netlists:
	$(PYTHON) ip/gen_core.py | diff -q - ip/bg_core.spice
	$(PYTHON) ip/gen_ota.py | diff -q - ip/bg_ota.spice

powerup: $(COSIM) layout
	signoff sim signoff/bandgap.toml powerup --corner tt --samples 0 --at vdd=1.8 --out build/main

test: $(COSIM) netlists layout
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy scipy klayout matplotlib
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) layout
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1 ;; esac; done

clean:
	rm -rf build spec

# Runs outside CI, each recorded in doc/design_review.rst with its result (misses too). Logs
# and figures go to build/records/, one NAME.txt (what signoff sim printed) and one NAME/
# (its runs) for each record; the records are independent, so `make -j4 dr-runs` runs them
# side by side (signoff sim runs a bench's mismatch samples side by side itself).
#   make dr-runs           supply order both ways (DR-6) at slow_cold and fast_hot, the 200 us
#                          VDDA ramp (DR-7, DR-19) at every corner, a 1 ms ramp (DR-19) at tt,
#                          slow_cold and fast_hot_low, the early release (DR-14) at tt, and the
#                          start-up from zero with rshunt removed (DR-24) at slow_cold_high
#   make crossings         the short benches at the crossing ss, rhigh bcs, HBT wcs, -20 C, 1.71 V
#                          (DR-6, DR-9), from benches/crossings.toml
#   make mismatch-corners  powerup with 10 samples and tc with 20 samples at slow_cold and fast_hot
#   make clock-stop        the clock paused for 200 us in the middle of the search at tt (DR-12)
CORNERS5 := tt slow_cold fast_hot slow_cold_high fast_hot_low
REC := build/records
SIM := signoff sim signoff/bandgap.toml

# $(call record,NAME,BENCH,CORNER,OPTIONS): the rule of one record
define record
$(REC)/$(1).txt: $(COSIM) layout
	mkdir -p $(REC)
	$(SIM) $(2) --corner $(3) $(4) --out $(REC)/$(1) > $(REC)/$(1).part || echo "signoff sim exited non-zero" >> $(REC)/$(1).part
	mv $(REC)/$(1).part $$@
endef

DR_RUNS :=
$(foreach c,slow_cold fast_hot,$(eval $(call record,vdda_first_$(c),powerup_vdda_first,$(c),--samples 0))$(eval DR_RUNS += vdda_first_$(c)))
$(foreach c,slow_cold fast_hot,$(eval $(call record,vddd_first_$(c),powerup_vddd_first,$(c),--samples 0))$(eval DR_RUNS += vddd_first_$(c)))
$(foreach c,$(CORNERS5),$(eval $(call record,slow_vdda_$(c),powerup_slow_vdda,$(c),--samples 0))$(eval DR_RUNS += slow_vdda_$(c)))
$(foreach c,tt slow_cold fast_hot_low,$(eval $(call record,vdda_1ms_$(c),powerup_1ms_vdda,$(c),--samples 0))$(eval DR_RUNS += vdda_1ms_$(c)))
$(eval $(call record,early_release_tt,powerup_early_release,tt,--samples 0))
$(eval $(call record,startup_no_rshunt,startup_no_rshunt,slow_cold_high,--samples 0))
DR_RUNS += early_release_tt startup_no_rshunt
dr-runs: $(DR_RUNS:%=$(REC)/%.txt)

crossings: $(COSIM) layout
	mkdir -p $(REC)
	for b in startup trim loop psrr tc; do \
	  signoff sim benches/crossings.toml $$b --corner ss_resbcs_hbtwcs_cold_low --out $(REC)/crossing_$$b > $(REC)/crossing_$$b.txt || exit 1; \
	done

# The clock stopped in the middle of the search (DR-12)
$(eval $(call record,clock_stop_tt,powerup_clock_stop,tt,--samples 0))
clock-stop: $(REC)/clock_stop_tt.txt

MM_RUNS :=
$(foreach c,slow_cold fast_hot,$(eval $(call record,mm_powerup_$(c),powerup,$(c),--samples 10))$(eval MM_RUNS += mm_powerup_$(c)))
$(foreach c,slow_cold fast_hot,$(eval $(call record,mm_tc_$(c),tc,$(c),--samples 20))$(eval MM_RUNS += mm_tc_$(c)))
mismatch-corners: $(MM_RUNS:%=$(REC)/%.txt)

# The datasheet's curves (doc/plots) from runs of the committed circuits, in build/plots: V_REF
# against temperature with the model's curve over it, PSRR and noise at the five corners, one
# power-up at tt. The mismatch histograms come last, from the whole sign-off run's values, and
# fail when there are none (make signoff first).
PLOTS := build/plots
SIGNOFF_VALUES := build/signoff/bandgap/spec/values.csv
plots: $(COSIM) layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	for c in $(CORNERS5); do for b in tc psrr noise model; do $(SIM) $$b --corner $$c --samples 0 --out $(PLOTS)/$${b}_$$c || exit 1; done; done
	$(SIM) powerup --corner tt --samples 0 --at vdd=1.8 --out $(PLOTS)/powerup_tt
	$(PYTHON) tools/plots.py tc doc/plots/vref_tc.png $(foreach c,$(CORNERS5),$(c)=$(PLOTS)/tc_$(c)/spec/tc/$(c)/tc_sweep.txt) \
	  $(foreach c,$(CORNERS5),--model $(c)=$(PLOTS)/model_$(c)/spec/model/$(c)/vref_model.txt)
	$(PYTHON) tools/plots.py psrr doc/plots/psrr.png $(foreach c,$(CORNERS5),$(c)=$(PLOTS)/psrr_$(c)/spec/psrr/$(c)/psrr_curve.txt)
	$(PYTHON) tools/plots.py noise doc/plots/noise.png $(foreach c,$(CORNERS5),$(c)=$(PLOTS)/noise_$(c)/spec/noise/$(c)/noise_curve.txt)
	$(PYTHON) tools/plots.py powerup doc/plots/powerup_tt.png $(PLOTS)/powerup_tt/spec/powerup/tt_vdd_1.8/powerup_wave.txt
	$(PYTHON) tools/plots.py mismatch doc/plots/mismatch_tt.png $(SIGNOFF_VALUES)
