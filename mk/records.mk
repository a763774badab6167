# ============================================================================
# records.mk   Diagnostic records outside CI and their tests
# ============================================================================

HD3_BLOCKS_CONFIG := records/castor_gmc_hd3_blocks.toml
HD3_BLOCKS_OUT    := build/records/hd3_blocks
HD3_BLOCKS_RUN    := $(HD3_BLOCKS_OUT)/spec/hd3_blocks/tt
SPEED_OUT         := build/records/model_speed

.PHONY: hd3-blocks model-speed records-test

# ----------------------------------------------------------------------------
# HD3 of the filter by block, tt
# ----------------------------------------------------------------------------

hd3-blocks: all
	rm -rf $(HD3_BLOCKS_OUT)
	signoff sim $(HD3_BLOCKS_CONFIG) hd3_blocks --corner tt --out $(HD3_BLOCKS_OUT)
	python3 doc/hd3_blocks_record.py $(HD3_BLOCKS_RUN) doc/records/hd3_blocks.rst

# ----------------------------------------------------------------------------
# Model speed against its integration step, tt and ss_cold
# ----------------------------------------------------------------------------

# The model runs with the committed parameters, so make model-params comes
# first after a change of the core. signoff sim exits 1 on a missed row and
# still leaves the runs, and a run that broke leaves no step record, on
# which the record fails.
model-speed: all
	rm -rf $(SPEED_OUT)
	-signoff sim $(CONFIG) model --corner tt,ss_cold --out $(SPEED_OUT)
	python3 doc/model_records.py speed $(SPEED_OUT)/spec/model doc/records

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

records-test:
	python3 records/hd3_blocks_test.py
	python3 tests/model/speed_record_test.py

