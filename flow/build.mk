# OPENROAD FLOW
# The controller from RTL to routed layout, with its figures; signoff runs the same script as the bench flow
.PHONY: flow
flow:
	flow/run
