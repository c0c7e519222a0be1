# bg_core: Magic draws the core from layout/bg_core.tcl, then KLayout adds rhigh's nSD and
# EXTBlock. Magic exits 0 after a script error, so the rule also fails on an error in its log
# or a missing GDS. Both logs stay under build/layout/.
BG_CORE_PYTHON := $(or $(PYTHON_EXE),python3)

build/layout/bg_core.gds: layout/bg_core.tcl layout/bg_core_rhigh.py
	mkdir -p build/layout
	rm -f $@ build/layout/bg_core_magic.gds
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/bg_core.tcl \
	  > build/layout/bg_core_magic.log 2>&1 < /dev/null || { tail -20 build/layout/bg_core_magic.log; exit 1; }
	! grep -i "error" build/layout/bg_core_magic.log
	test -s build/layout/bg_core_magic.gds || { tail -20 build/layout/bg_core_magic.log; exit 1; }
	$(BG_CORE_PYTHON) layout/bg_core_rhigh.py build/layout/bg_core_magic.gds $@ > build/layout/bg_core_rhigh.log 2>&1 \
	  || { cat build/layout/bg_core_rhigh.log; exit 1; }

# The layout's picture for the datasheet (committed, under 300 kB).
doc/plots/bg_core_layout.png: build/layout/bg_core.gds layout/bg_core_png.py
	$(BG_CORE_PYTHON) layout/bg_core_png.py $< $@
