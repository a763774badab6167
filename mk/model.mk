# ============================================================================
# model.mk   Model parameters, records and bench tests
# ============================================================================

MODEL_RUNS    := build/signoff/castor_gmc.sim.model/spec/model
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model-test model-runs model-params model-records

model-test:
	python3 tests/model/run.py

# ----------------------------------------------------------------------------
# Model bench at every corner
# ----------------------------------------------------------------------------

model-runs: all
	signoff sim $(CONFIG) model

# The committed parameter files are copies of the bench's own, so a link
# simulation needs no transistor run.
model-params: model-runs
	for corner in $(MODEL_CORNERS); do \
	    mkdir -p model/params/$$corner && \
	    cp $(MODEL_RUNS)/$$corner/castor_gmc_params.svh model/params/$$corner/ || exit 1; \
	done

# ----------------------------------------------------------------------------
# Long records on the model
# ----------------------------------------------------------------------------

model-records: model-runs
	python3 doc/model_records.py $(MODEL_RUNS) doc/records
