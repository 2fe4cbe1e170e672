# The drawn core: build/gds/ldo_core.gds from layout/ldo_core.py (KLayout with IHP's PCells); never committed.
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/ldo_core.py
