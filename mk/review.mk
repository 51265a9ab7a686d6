# review runs of the calibration bench, each printing its table and verdict

.PHONY: review-swing review-strobe review-load review-extracted review-extracted-tight review-lo-level

# gate amplitude and tau moved together through R_S: x0.8 and x1.25 move the
# amplitude by about +20 % and -20 %, x0.7 and x1.3 move tau by -30 % and +30 %
review-swing: deps all
	$(PYTHON) benches/review.py swing --at rs_scale=0.7,0.8,1.25,1.3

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
