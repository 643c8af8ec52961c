# ----------------------------------------------------------------------------
# flow.mk  correction logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: flow
flow:
	scripts/flow.sh
