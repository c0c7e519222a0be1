# rudder-bandgap: self-calibrating bandgap reference on IHP SG13G2.
#   make          build the logic's co-simulation library, then the main job: a power-up with
#                 calibration at the typical corner, printing V_REF, the trim code and the ready time
#   make test     the project's tests (what CI runs after the sign-off)
#   make signoff  the whole sign-off run of signoff/bandgap.toml
SHELL := bash
PYTHON ?= python3
COSIM := build/cosim/bg_cal_cosim.so
RTL := rtl/bg_cal.sv rtl/bg_cal_cosim.sv

.PHONY: all cosim powerup test signoff netlists clean dr-runs plots layout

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
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# The generated netlists equal what their scripts type out.
netlists:
	$(PYTHON) tools/gen_core.py | diff -q - ip/bg_core.spice
	$(PYTHON) tools/gen_ota.py | diff -q - ip/bg_ota.spice

powerup: $(COSIM)
	signoff sim signoff/bandgap.toml powerup --corner tt --samples 0 --at vdd=1.8 --out build/main

test: $(COSIM) netlists
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) layout
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1 ;; esac; done

clean:
	rm -rf build spec

# Runs outside CI, each recorded in the design review table with its result (misses too):
#   make dr-runs       DR-6 (VDDA first) and DR-7 (VDDA ramping slowly after release) at the
#                      three corners, and the short benches at the three corners
DR_CORNERS := tt slow_cold fast_hot
dr-runs: $(COSIM)
	for c in $(DR_CORNERS); do \
	  for b in powerup_vdda_first powerup_slow_vdda startup decide trim loop psrr noise tc; do \
	    signoff sim signoff/bandgap.toml $$b --corner $$c --out build/signoff/dr_$${b}_$$c || exit 1; \
	  done; \
	done

# The datasheet's curve of V_REF against temperature at the three corners (docs/plots).
plots: $(COSIM)
	for c in $(DR_CORNERS); do signoff sim signoff/bandgap.toml tc --corner $$c --out build/plots/tc_$$c || exit 1; done
	$(PYTHON) tools/plots.py docs/plots/vref_tc.png $(foreach c,$(DR_CORNERS),$(c)=build/plots/tc_$(c)/spec/tc/$(c)/tc_sweep.txt)
