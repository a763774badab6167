# ============================================================================
# measure.mk   Tests of the bench measurement includes
# ============================================================================

NGSPICE ?= ngspice

.PHONY: measure-test

measure-test:
	NGSPICE=$(NGSPICE) sh tests/measure/run.sh
