# Sensor block and every-cell block: OpenROAD place and route, KLayout merge, kit DRC/LVS, OpenSTA.
# Included from the top Makefile (-include block/block.mk); outputs under build/block/<block>/.
.PHONY: block block-check every-cell-block block-sense block-sense-plot

# the sensor block placed, routed and merged (build/block/sensor/sensor.gds)
block: $(VENV)/.done
	$(PY) -m block.run sensor --no-check

# the sensor block rebuilt from source and checked: 0 router violations, kit DRC 0, LVS match
block-check: $(VENV)/.done
	$(PY) -m block.run sensor

# every row cell at least once, same flow and checks, timed by OpenSTA from our Liberty
every-cell-block: $(VENV)/.done
	$(PY) -m block.run everycell

# sensing after extraction: Magic extraction of build/block/sensor/sensor.gds, ngspice over
# temperature (tt 8 points, ss/ff at -40/27/125 C), fit T = b/(ln f - a) -> build/block/sense/
block-sense: $(VENV)/.done
	test -f build/block/sensor/sensor.gds || $(PY) -m block.run sensor --no-check
	$(PY) -m block.sense

# the fit plot from build/block/sense/results.json -> build/block/sense/fit.png
block-sense-plot: $(VENV)/.done
	test -f build/block/sense/results.json || $(MAKE) block-sense
	$(PY) -m block.sense --plot
