# ============================================================================
# records.mk   Diagnostic records outside CI and their tests
# ============================================================================

HD3_BLOCKS_CONFIG := records/castor_gmc_hd3_blocks.toml
HD3_BLOCKS_OUT    := build/records/hd3_blocks
HD3_BLOCKS_RUN    := $(HD3_BLOCKS_OUT)/spec/hd3_blocks/tt

.PHONY: hd3-blocks records-test

# ----------------------------------------------------------------------------
# HD3 of the filter by block, tt
# ----------------------------------------------------------------------------

hd3-blocks: all
	rm -rf $(HD3_BLOCKS_OUT)
	signoff sim $(HD3_BLOCKS_CONFIG) hd3_blocks --corner tt --out $(HD3_BLOCKS_OUT)
	python3 doc/hd3_blocks_record.py $(HD3_BLOCKS_RUN) doc/records/hd3_blocks.rst

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

records-test:
	python3 records/hd3_blocks_test.py

