# block run of the LO drive with the duty sensor, five corners and tau moved by -30 % and +30 %

.PHONY: drive-sensor-run

drive-sensor-run: deps netlists rtl
	$(PYTHON) benches/drive_sensor.py -j 3
