# ============================================================================
# layout.mk    drawn ring core: GDS, own rule check and picture
# ============================================================================

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes a fixed file name under the temporary folder
# as it loads, and removes it; a private TMPDIR keeps builds that run side by
# side (planted faults' copies) from removing each other's file.
KLAYOUT_RUN  := TMPDIR=$(CURDIR)/build/klayout/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) KLAYOUT_HOME=$(CURDIR)/build/klayout klayout -zz
PYTHON_EXE   ?= python3
GDS          := $(addprefix build/gds/,rm_ring_ref.gds rm_ring_r1.gds rm_ring_r2.gds rm_rings.gds)

.PHONY: layout extract check-rules layout-png signoff-rings

# ----------------------------------------------------------------------------
# GDS, built before sign-off
# ----------------------------------------------------------------------------
# KLAYOUT_HOME keeps KLayout's settings out of HOME, which CI leaves empty.

build: layout extract

layout: build/gds/rm_rings.gds

build/gds/rm_rings.gds: layout/rm_rings.py
	mkdir -p build/klayout/tmp
	$(KLAYOUT_RUN) -r layout/rm_rings.py

# ----------------------------------------------------------------------------
# Extracted rings
# ----------------------------------------------------------------------------
# The population bench and the table sweeps read the rings from here, so they
# see the netlists that sign-off simulates.

EXTRACTED := $(addprefix build/extracted/,rm_ring_ref.spice rm_ring_r1.spice rm_ring_r2.spice)

extract: $(EXTRACTED)

$(EXTRACTED) &: build/gds/rm_rings.gds signoff/rings.toml $(wildcard circuits/rm_ring_*.spice)
	signoff extract signoff/rings.toml rm_ring_ref rm_ring_r1 rm_ring_r2

# ----------------------------------------------------------------------------
# Own measurement of LU.b and the wide-line spacing rules
# ----------------------------------------------------------------------------

check-rules: layout
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

# ----------------------------------------------------------------------------
# Picture for the documentation
# ----------------------------------------------------------------------------

layout-png: layout
	mkdir -p build/klayout/tmp
	$(KLAYOUT_RUN) -r layout/rm_rings_png.py

# ----------------------------------------------------------------------------
# Sign-off of the drawn core
# ----------------------------------------------------------------------------

signoff-rings: layout
	signoff run signoff/rings.toml
