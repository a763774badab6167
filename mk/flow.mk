# ============================================================================
# flow.mk   Stock flow run of the sequencer and its tests
# ============================================================================

.PHONY: flow flow-test

# RTL to layout with the stock flow, then the figures from its reports
flow:
	sh flow/run.sh

flow-test:
	sh tests/flow/run.sh
