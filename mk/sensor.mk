# block run of the LO drive, its swing loop and the duty sensor: the locked corners, the five
# crossings, and the held swing moved by -20 % and +20 % at tt

.PHONY: drive-sensor-run

drive-sensor-run: deps netlists rtl
	$(PYTHON) benches/drive_sensor.py -j 3
