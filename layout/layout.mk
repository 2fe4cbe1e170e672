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

# The extracted core for the simulations: Magic's netlist (signoff extract) with the HBT's self-heating off, as in
# the schematic (selft=0): Magic cannot carry the parameter, and the self-heating thermal node stalled the DC decks.
EXTRACTED := build/extracted/ldo_core.selft0.spice
.PHONY: extract
extract: layout
	signoff extract layout/extract.toml ldo_core
	sed 's/ npn13g2 nx=1$$/ npn13g2 nx=1 selft=0/' build/extracted/ldo_core.spice > $(EXTRACTED)
	test "$$(grep -ci 'npn13g2 nx=1 selft=0$$' $(EXTRACTED))" = 1 || { echo "extract: expected one npn13g2 line in build/extracted/ldo_core.spice" >&2; rm -f $(EXTRACTED); exit 1; }
