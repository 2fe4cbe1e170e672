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

# The core's own sign-off (DRC, LVS, the gain row, the layout fault) on a freshly built GDS.
.PHONY: core-signoff
core-signoff: layout
	signoff run signoff/ldo_core.toml
