# The project's own measurement of LU.b and of the space beside wide metal on every drawn
# block. It exits non-zero on a violation, a missing layer or an unreadable layout.
LAYOUT_RULES_GDS := build/layout/bg_core.gds build/layout/bg_ota.gds

.PHONY: layout-rules
layout-rules: $(LAYOUT_RULES_GDS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tools/layout_rules.py $(LAYOUT_RULES_GDS)
