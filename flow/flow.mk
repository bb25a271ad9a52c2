# flow.mk: the controller through the kit's OpenROAD flow, included from the top Makefile

.PHONY: flow

# route_violations, setup_slack_ns and hold_slack_ns, from a fresh run in build/flow
flow:
	$(PYTHON) flow/run_flow.py
