# ============================================================================
# merge.mk   Drawn blocks with parallel fingers merged
# ============================================================================

MERGED_CELLS ?= castor_integ castor_core
MERGED_DIR   := build/merged

.PHONY: merged merge-test

merged: $(MERGED_CELLS:%=$(MERGED_DIR)/%.spice)

# Each block is extracted through its own configuration, whose cell has no
# extracted key, because signoff extract would otherwise copy the merged
# netlist back in place of Magic's. The extraction is redone on every call,
# since it takes seconds and the layout rule is phony.
$(MERGED_DIR)/%.spice: layout tools/merge_fingers.py
	signoff extract signoff/$*.toml $* --to $(MERGED_DIR)/magic --out build/signoff/merge.$*
	python3 tools/merge_fingers.py $(MERGED_DIR)/magic/$*.spice $@

merge-test:
	python3 tests/merge/run.py
