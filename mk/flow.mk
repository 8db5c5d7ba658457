.PHONY: flow

# the routed logic's bench as signoff runs it, in build/flow/bench
flow:
	$(PYTHON) -m bench.flow
