# ============================================================================
# lub.mk   Latch-up tie distance check and its tests
# ============================================================================

# The machine sets PYTHON_EXE to the EDA Python, which holds the klayout
# module. A shell without it falls back to the same interpreter.
PYTHON_EXE ?= /opt/eda/bin/python3
LUB_GDS    ?= build/layout/castor_integ.gds

.PHONY: lub lub-test

lub: $(LUB_GDS)
	$(PYTHON_EXE) tools/lub_distance.py $(LUB_GDS) castor_integ

lub-test:
	$(PYTHON_EXE) tests/lub/run.py
