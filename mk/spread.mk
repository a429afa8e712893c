# ============================================================================
# spread.mk    ring period spreads under mismatch for the model
# ============================================================================

SPREAD_CORNERS := tt ss_cold ff_hot
# Samples 1 to 8 are those that the model rows judge; 9 to 24 are also the
# tables' training members (mk/population.mk).
SPREAD_SAMPLES ?= 24
SPREAD_JOBS    ?= 4

.PHONY: ring-spread

# ----------------------------------------------------------------------------
# Seeded mismatch samples of the model bench
# ----------------------------------------------------------------------------
# Each corner's samples are run by the model bench itself, so the spreads
# come from the same ring runs as its rows. A run that fails leaves its
# sample out, and the generator then refuses the count. The corner's run
# without mismatch reads the spread file that this target rewrites and
# refuses it once the rings have changed, so signoff's exit status is not
# the target's: the generator's count of samples is.

ring-spread: build
	$(foreach corner,$(SPREAD_CORNERS),signoff sim $(CONFIG) model --corner $(corner) \
	    --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out build/spread/$(corner) > build/spread_$(corner).log 2>&1 \
	    || echo "ring-spread: signoff sim model --corner $(corner) exited with $$?, see build/spread_$(corner).log";)
	$(PYTHON) model/rm_spread.py --out model/ring_spread.csv --samples $(SPREAD_SAMPLES) \
	    $(foreach corner,$(SPREAD_CORNERS),$(corner)=build/spread/$(corner))
