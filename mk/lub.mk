# ============================================================================
# lub.mk   Latch-up tie distance check and its tests
# ============================================================================

# The machine sets PYTHON_EXE to the EDA Python, which holds the klayout
# module. A shell without it falls back to the same interpreter.
PYTHON_EXE ?= /opt/eda/bin/python3
LUB_CELLS  ?= castor_integ castor_core castor_gin castor_gd castor_gc_self castor_gc_cross

.PHONY: lub lub-test

lub: $(foreach cell,$(LUB_CELLS),build/layout/$(cell).gds)
	@set -e; for cell in $(LUB_CELLS); do \
	    echo "$(PYTHON_EXE) tools/lub_distance.py build/layout/$$cell.gds $$cell"; \
	    $(PYTHON_EXE) tools/lub_distance.py build/layout/$$cell.gds $$cell; \
	done

lub-test:
	$(PYTHON_EXE) tests/lub/run.py
