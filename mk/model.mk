# model sweeps, outside CI: duty and gain at every code and corner, and the
# gain spread over 100 mismatch seeds, from the model bench's block runs

.PHONY: model-sweep

model-sweep: deps all
	signoff sim signoff/bunsub.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/model_sweep
	$(PYTHON) benches/model_sweep.py build/model_sweep/spec/model doc/model_sweep.md
	$(PYTHON) doc/plots.py --sweep build/model_sweep/spec/model
