# review runs of the calibration bench, each printing its table and verdict

.PHONY: review-swing review-strobe review-load review-extracted

# gate amplitude moved by about -20 % and +20 % through Cc
review-swing: deps all
	$(PYTHON) benches/review.py swing --at cc_scale=$(SWING_SCALES)

# CLK delayed against the fixed 2LO phase
review-strobe: deps all
	$(PYTHON) benches/review.py strobe --at clk_delay=0,103e-12,206e-12,310e-12 --code-spread 1

# sensor loads R_P scaled by 15 % either way
review-load: deps all
	$(PYTHON) benches/review.py load --at rp_scale=0.85,1.15

# the drawn core and lo_drv against their schematics
review-extracted: deps all
	$(PYTHON) benches/review.py extracted --compare-schematic --duty-gap 0.3
