# Included by the top-level Makefile. Sensor benches (schematic level, ngspice).
SENSOR_PY ?= python3
# header-table: full exploration, regenerates reports/header.md and sensor/design.json
header-table:
	PYTHONPATH=. $(SENSOR_PY) -m sensor.report
# sensor-bench: quick CI bench (tt, 3 temperatures) and its tests
sensor-bench:
	PYTHONPATH=. $(SENSOR_PY) -m sensor.report --quick
	PYTHONPATH=. $(SENSOR_PY) -m pytest -q tests/test_sensor.py
.PHONY: header-table sensor-bench
