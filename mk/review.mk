# review runs of the calibration bench, each printing its table and verdict

.PHONY: review-swing review-strobe review-load review-extracted review-extracted-tight review-lo-level

# the swing that swing_ctl holds, moved by its VREF step: x0.69 and x1.8 move
# the gate swing by about -20 % and +20 % at tt
review-swing: deps all
	$(PYTHON) benches/review.py swing --at swing_scale=0.69,1.8

# CLK delayed against the fixed 2LO phase
review-strobe: deps all
	$(PYTHON) benches/review.py strobe --at clk_delay=0,103e-12,206e-12,310e-12 --code-spread 1

# sensor loads R_P scaled by 15 % either way
review-load: deps all
	$(PYTHON) benches/review.py load --at rp_scale=0.85,1.15

# the drawn core and lo_drv against their schematics
review-extracted: deps all
	$(PYTHON) benches/review.py extracted --compare-schematic --duty-gap 0.3

# the same with ngspice's tolerances tightened tenfold on both sides, so that
# the gap is not inside the numerical error
review-extracted-tight: deps all
	$(PYTHON) benches/review.py extracted_tight --config benches/review_tight.toml --compare-schematic --duty-gap 0.3

# LO power 6 dB and 3 dB below and 3 dB above the 0 dBm that every bench uses
review-lo-level: deps all
	$(PYTHON) benches/review.py lo_level --at lo_dbm=-6,-3,3 --jobs 2
