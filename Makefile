.PHONY: gmid test sim check blocks layout

# gm/ID tables, committed as generated files
gmid:
	python3 cirquad/gmid.py

test:
	python3 -m pytest -q tests

# oscillator at typical, with a plot of vo1 and vo2
sim:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/cirquad.toml osc --corner tt --out build/sim || echo "sim: some rows miss at tt, see above"
	python3 cirquad/plot.py build/sim/spec/osc/tt/osc/wave.txt doc/vo1_vo2_tt.png

# unit tests, then the sign-off run; CI calls this
check: test
	signoff run signoff/cirquad.toml; status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# block benches at every corner, design figures only
BLOCKS = fcs dac vcm detector vcmq ota load
CORNERS = tt ss_cold ff_hot
blocks:
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
		signoff sim signoff/cirquad.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# drawn core for signoff/core.toml, and its picture (committed as a generated file)
layout:
	python3 layout/core.py build/gds/core.gds
	python3 layout/plot.py build/gds/core.gds doc/core_layout.png
