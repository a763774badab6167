# ============================================================================
# measure.mk   Tests of the bench measurement includes
# ============================================================================

NGSPICE ?= ngspice

.PHONY: measure-test

measure-test:
	NGSPICE=$(NGSPICE) sh tests/measure/run.sh

# Calibration method and calibrated cutoff figures
.PHONY: cal-test

cal-test:
	python3 tests/cal/method_test.py
	python3 tests/cal/cutoff_test.py
