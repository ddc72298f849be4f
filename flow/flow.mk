.PHONY: flow

# place and route the mode decoder with the stock flow, results in build/flow
flow:
	flow/run_flow.sh
