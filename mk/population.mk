# ============================================================================
# population.mk    process-spread sweeps and tables of the calibration
# ============================================================================

RING_NETLISTS    ?=
POPULATION_TAG   := $(if $(RING_NETLISTS),extracted,schematic)
POPULATION_DIR   := build/population/$(POPULATION_TAG)
SNAPSHOT         := $(POPULATION_DIR)/circuits
TRAINING         := build/population/training_$(POPULATION_TAG).csv
HELD_APART       := build/population/held_apart_$(POPULATION_TAG)
# ss and ff with typical rppd, midway MOS with the opposite rppd corner, and
# one MOS flavour at a corner with the other at tt spread the members towards
# and past the end nodes, where the corner crossings ss_res_bcs and
# ff_res_wcs, kept out of the fit, calibrate (hv at ss or ff with lv at tt
# lies past node 0 or node 7).
TRAINING_PARTS   := tt ss ff tt_res_wcs tt_res_bcs mid_ss mid_ff \
                    ss_res_typ ff_res_typ mid_ss_res_bcs mid_ff_res_wcs \
                    lv_ss_hv_tt_res_bcs lv_tt_hv_ss_res_bcs lv_ff_hv_tt_res_wcs lv_tt_hv_ff_res_wcs \
                    $(foreach seed,1 2 3 4 5 6 7 8 9 10,draw_$(seed))
HELD_APART_PARTS := $(foreach seed,201 202 203 204 205 206 207 208,draw_$(seed))
TRAINING_CSV     := $(foreach part,$(TRAINING_PARTS),$(POPULATION_DIR)/train/$(part).csv)
HELD_APART_CSV   := $(foreach part,$(HELD_APART_PARTS),$(POPULATION_DIR)/held/$(part).csv)

# Extra training members: mismatch samples 9 to 24 of the corners, the model
# bench's ring tables that `make ring-spread` leaves (mk/spread.mk). Samples
# 1 to 8 are the ones that the sign-off rows with mismatch judge, so they
# stay out of the fit. TABLE_MEMBERS= fits the sweeps alone.
MEMBER_SAMPLES   := 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
TABLE_MEMBERS    ?= $(foreach corner,tt ss_cold ff_hot,$(foreach sample,$(MEMBER_SAMPLES),\
                        build/spread/$(corner)/spec/model/$(corner)_sample_$(sample)/ring_table.csv))

.PHONY: population held-apart tables

# ----------------------------------------------------------------------------
# Netlist snapshot
# ----------------------------------------------------------------------------
# Every part reads the netlists from one snapshot, so an edit of circuits/
# during a sweep cannot split the population, and a newer netlist renews the
# snapshot and every part. RING_NETLISTS=build/extracted puts the extracted
# rings in place of the schematic ones.

$(SNAPSHOT)/railmeter_analog.spice: $(wildcard circuits/*.spice) \
                                    $(if $(RING_NETLISTS),$(wildcard $(RING_NETLISTS)/rm_ring_*.spice))
	mkdir -p $(dir $@)
	cp circuits/*.spice $(dir $@)
	$(if $(RING_NETLISTS),cp $(RING_NETLISTS)/rm_ring_ref.spice $(RING_NETLISTS)/rm_ring_r1.spice \
	    $(RING_NETLISTS)/rm_ring_r2.spice $(dir $@))
	sha256sum $(dir $@)*.spice > $(POPULATION_DIR)/circuits.sha

# ----------------------------------------------------------------------------
# Training sweep
# ----------------------------------------------------------------------------
# Each part is one ngspice session over 5 supplies and 4 temperatures.

population: $(TRAINING)

$(TRAINING): $(TRAINING_CSV)
	cat $(firstword $^) > $@
	$(foreach file,$(wordlist 2,$(words $^),$^),tail -n +2 $(file) >> $@;)
	@echo "training population: $(words $^) parts in $@"

$(POPULATION_DIR)/train/%.csv: sizing/process_points.py $(SNAPSHOT)/railmeter_analog.spice
	mkdir -p $(dir $@)
	$(PYTHON) sizing/process_points.py --part $* --out $@ --folder $(dir $@)run_$* --circuits $(SNAPSHOT)

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

tables: $(TRAINING)
	$(PYTHON) tables/rm_tables.py --out rtl/rm_tables_pkg.sv $< $(if $(TABLE_MEMBERS),--members $(TABLE_MEMBERS))

# ----------------------------------------------------------------------------
# Held-apart sweep
# ----------------------------------------------------------------------------
# Eight draws apart from the training and test draws, at 1.08, 1.20 and
# 1.32 V and 0, 42.5 and 85 C, judged by the population bench's arithmetic
# with the committed tables.

held-apart: $(HELD_APART).csv
	$(PYTHON) benches/population.py --sweep $< | tee $(HELD_APART).txt

$(HELD_APART).csv: $(HELD_APART_CSV)
	cat $(firstword $^) > $@
	$(foreach file,$(wordlist 2,$(words $^),$^),tail -n +2 $(file) >> $@;)
	@echo "held-apart population: $(words $^) parts in $@"

$(POPULATION_DIR)/held/%.csv: sizing/process_points.py $(SNAPSHOT)/railmeter_analog.spice
	mkdir -p $(dir $@)
	$(PYTHON) sizing/process_points.py --part $* --out $@ --folder $(dir $@)run_$* --circuits $(SNAPSHOT) \
	    --short --vdd 1.08 1.20 1.32 --temp 0 42.5 85
