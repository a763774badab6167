# ============================================================================
# model.mk   Model parameters, records, tests and datasheet plots
# ============================================================================

MODEL_RUNS    := build/signoff/castor_gmc.sim.model/spec/model
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model-test model-runs model-params model-records datasheet-plots

model-test:
	python3 tests/model/run.py

# ----------------------------------------------------------------------------
# Model bench at every corner
# ----------------------------------------------------------------------------

# signoff sim exits 1 on a missed row, which still leaves every run's files.
# A run that broke leaves no parameter file, so the steps below fail on it.
model-runs: all
	-signoff sim $(CONFIG) model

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

# ----------------------------------------------------------------------------
# Datasheet plots at tt
# ----------------------------------------------------------------------------

DATASHEET_RUNS := build/datasheet

datasheet-plots: all
	rm -rf $(DATASHEET_RUNS)
	signoff sim $(CONFIG) wake --corner tt --out $(DATASHEET_RUNS)/wake
	signoff sim $(CONFIG) model --corner tt --out $(DATASHEET_RUNS)/model
	python3 doc/plot_datasheet.py wake $(DATASHEET_RUNS)/wake/spec/wake/tt doc/wake.png
	python3 doc/plot_datasheet.py noise $(DATASHEET_RUNS)/model/spec/model/tt doc/noise.png
