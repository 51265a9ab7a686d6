# crossed corners, outside CI: each block's shortest bench once at each crossing

CROSSED := ss_cold_rclow,ff_hot_lowv,ff_cold_rchigh

.PHONY: crossed

crossed: deps all
	signoff sim benches/crossed.toml stability calibration startup --corner $(CROSSED) --samples 0 --out build/crossed/bunsub -j 6
	signoff sim benches/crossed_core.toml core_ron --corner $(CROSSED) --out build/crossed/core -j 3
	signoff sim benches/crossed_lo_drv.toml lo_drv_swing --corner $(CROSSED) --out build/crossed/lo_drv -j 3
