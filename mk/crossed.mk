# crossed corners, outside CI: each block's shortest bench once at each crossing,
# and 10 mismatch seeds at the crossings of least and greatest gate amplitude

CROSSED := ss_cold_rclow,ff_hot_lowv,ff_cold_rchigh,ff_hot_lowv_rchigh,ss_cold_highv_rclow
CROSSED_SEEDS := ss_cold_rclow,ff_cold_rchigh

.PHONY: crossed

# every part runs even when one misses a row; the target fails at the end
crossed: deps all
	mkdir -p build/crossed
	$(PYTHON) -m bunsub.revision > build/crossed/revision
	status=0; \
	signoff sim benches/crossed.toml stability calibration startup --corner $(CROSSED) --samples 0 --out build/crossed/bunsub -j 6 || status=1; \
	signoff sim benches/crossed_core.toml core_ron --corner $(CROSSED) --out build/crossed/core -j 3 || status=1; \
	signoff sim benches/crossed_lo_drv.toml lo_drv_swing --corner $(CROSSED) --out build/crossed/lo_drv -j 3 || status=1; \
	signoff sim benches/crossed.toml calibration --corner $(CROSSED_SEEDS) --samples 10 --out build/crossed/seeds -j 6 || status=1; \
	exit $$status
