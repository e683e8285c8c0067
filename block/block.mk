# Sensor block and every-cell block: OpenROAD place and route, KLayout merge, kit DRC/LVS, OpenSTA.
# Included from the top Makefile (-include block/block.mk); outputs under build/block/<block>/.
.PHONY: block block-check every-cell-block

# the sensor block placed, routed and merged (build/block/sensor/sensor.gds)
block: $(VENV)/.done
	$(PY) -m block.run sensor --no-check

# the sensor block rebuilt from source and checked: 0 router violations, kit DRC 0, LVS match
block-check: $(VENV)/.done
	$(PY) -m block.run sensor

# every row cell at least once, same flow and checks, timed by OpenSTA from our Liberty
every-cell-block: $(VENV)/.done
	$(PY) -m block.run everycell
