# bg_ota: Magic draws the amplifier and its DAC from layout/bg_ota.tcl. Magic exits 0 after a
# script error, so the rule also fails on an error in the log or a missing GDS.
BG_OTA_PYTHON := $(or $(PYTHON_EXE),python3)

build/layout/bg_ota.gds: layout/bg_ota.tcl
	mkdir -p build/layout
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/bg_ota.tcl $@ \
	  > build/layout/bg_ota.log 2>&1 < /dev/null || { tail -20 build/layout/bg_ota.log; exit 1; }
	! grep -i "error" build/layout/bg_ota.log
	test -s $@ || { tail -20 build/layout/bg_ota.log; exit 1; }

# The layout's picture for the datasheet (committed, under 300 kB).
doc/plots/bg_ota_layout.png: build/layout/bg_ota.gds layout/bg_ota_png.py
	$(BG_OTA_PYTHON) layout/bg_ota_png.py $< $@
