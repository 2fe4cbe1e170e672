# The drawn core: build/gds/ldo_core.gds from layout/ldo_core.py (KLayout with IHP's PCells); never committed.
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/ldo_core.py

# A small picture of the drawn core for the docs (committed), from the GDS that `make layout` writes.
.PHONY: layout-png
layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot_core.py
