# ============================================================================
# model.mk   Model parameters, records, tests and datasheet plots
# ============================================================================

MODEL_RUNS    := build/signoff/castor_gmc.sim.model/spec/model
STATS_RUNS    := build/signoff/castor_gmc.sim.model_stats/spec/model_stats
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model-test model-runs stats-runs model-params model-records datasheet-plots

model-test:
	python3 tests/model/run.py
	python3 tests/model/distortion_test.py
	python3 tests/model/offset_test.py

# ----------------------------------------------------------------------------
# Model bench at every corner
# ----------------------------------------------------------------------------

# signoff sim exits 1 on a missed row, which still leaves every run's files.
# A run that broke leaves no parameter file, so the steps below fail on it.
model-runs: all
	-signoff sim $(CONFIG) model

stats-runs: all
	-signoff sim $(CONFIG) model_stats

# The committed parameter files are copies of the statistics bench's own,
# which carry the noise and cubic terms, so a link simulation needs no
# transistor run.
model-params: stats-runs
	for corner in $(MODEL_CORNERS); do \
	    mkdir -p model/params/$$corner && \
	    cp $(STATS_RUNS)/$$corner/castor_gmc_params.svh model/params/$$corner/ || exit 1; \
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

# signoff sim exits 1 on a missed row and still leaves the run's files.

datasheet-plots: all
	rm -rf $(DATASHEET_RUNS)
	signoff sim $(CONFIG) wake --corner tt --out $(DATASHEET_RUNS)/wake
	-signoff sim $(CONFIG) model_stats --corner tt --out $(DATASHEET_RUNS)/model_stats
	python3 doc/plot_datasheet.py wake $(DATASHEET_RUNS)/wake/spec/wake/tt doc/wake.png
	python3 doc/plot_datasheet.py noise $(DATASHEET_RUNS)/model_stats/spec/model_stats/tt doc/noise.png
