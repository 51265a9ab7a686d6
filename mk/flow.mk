# sar_cal through the stock ORFS flow, into build/flow

.PHONY: flow

flow:
	$(PYTHON) benches/sar_flow.py
