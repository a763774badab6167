# ============================================================================
# crossings.mk   Corner crossings of the shortest benches, outside CI
# ============================================================================

CROSSINGS_CONFIG  := crossings/castor_gmc_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_JOBS    ?= 3
CROSSINGS_CORNERS := ss_cold ss_cold_1v26 ff_hot_1v14 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
CROSSINGS_BENCHES := ac cm midrail pd wake cal_cutoff
CROSSINGS_LOGS    := $(foreach corner,$(CROSSINGS_CORNERS),\
                         $(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_DIR)/$(corner)/$(bench).log))

.PHONY: crossings crossings-runs

# ----------------------------------------------------------------------------
# Every bench at every crossing
# ----------------------------------------------------------------------------

crossings: all
	rm -rf $(CROSSINGS_DIR)
	-$(MAKE) --no-print-directory -k -j $(CROSSINGS_JOBS) crossings-runs
	@echo
	@for corner in $(CROSSINGS_CORNERS); do \
	    for bench in $(CROSSINGS_BENCHES); do \
	        label=$$(printf '%-13s %-8s' $$corner $$bench); \
	        grep -h '^row ' $(CROSSINGS_DIR)/$$corner/$$bench.log 2> /dev/null | sed "s/^row /$$label /"; \
	    done; \
	done
	@echo
	@grep -h '^Not a sign-off' $(CROSSINGS_LOGS) 2> /dev/null | sed 's/; runs in .*//' | sort | uniq -c
	@status=0; \
	for log in $(CROSSINGS_LOGS); do \
	    if [ ! -f $$log ]; then echo "FAIL $$log: no log"; status=1; \
	    elif ! grep -q '^row ' $$log; then echo "FAIL $$log: no row judged"; status=1; \
	    elif ! grep -qx 'exit 0' $$log; then echo "FAIL $$log: $$(tail -n 1 $$log)"; status=1; \
	    fi; \
	done; \
	exit $$status

crossings-runs: $(CROSSINGS_LOGS)

# signoff exits non-zero on a missed row. The status is kept as the log's
# last line and the recipe goes on, so one miss stops no other run.
$(CROSSINGS_DIR)/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) --out $(CROSSINGS_DIR)/$* -j 1 \
	    > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp
	mv $@.tmp $@
