# ============================================================================
# vectors.mk    model vectors of the controller bench
# ============================================================================

VECTOR_CORNERS := tt ss_cold ff_hot
VECTOR_TABLES  := $(foreach corner,$(VECTOR_CORNERS),tests/cases/model_ring_table_$(corner).csv)
VECTOR_FILE    := tests/cases/model_vectors.csv

.PHONY: vectors

# ----------------------------------------------------------------------------
# Vector file
# ----------------------------------------------------------------------------
# The ring tables are copies of the nominal runs of the model bench at each
# corner, and rtl/rm_tables_pkg.sv gives the codes. The file is committed and
# rebuilt on every call, since a checkout leaves its time stamp meaningless.

vectors:
	$(PYTHON) model/rm_vectors.py --out $(VECTOR_FILE) $(VECTOR_TABLES)
