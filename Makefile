.PHONY: gmid test sim check blocks layout crossings

# gm/ID tables, committed as generated files
gmid:
	python3 cirquad/gmid.py

test:
	python3 -m pytest -q tests

# oscillator at typical, with a plot of vo1 and vo2
sim: layout
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/cirquad.toml osc --corner tt --out build/sim || echo "sim: some rows miss at tt, see above"
	python3 cirquad/plot.py build/sim/spec/osc/tt/osc/wave.txt doc/vo1_vo2_tt.png

# unit tests, then the sign-off run of every configuration; CI calls this
CONFIGS = signoff/cirquad.toml signoff/core.toml signoff/crossings.toml
check: test layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# block benches at every corner, design figures only
BLOCKS = fcs dac vcm detector vcmq ota load trim_range
CORNERS = tt ss_cold ff_hot
blocks: layout
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
		signoff sim signoff/cirquad.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# drawn core for signoff/core.toml, and its picture (committed as a generated file)
layout:
	python3 layout/core.py build/gds/core.gds
	python3 layout/plot.py build/gds/core.gds doc/core_layout.png

# shortest bench of each block, then the oscillator, at each crossing of the ranges
CROSSINGS = ss_cold_hv ff_hot_lv ss_passives_bcs ff_passives_wcs sf_cold_lv sf_hot_hv fs_cold_lv fs_hot_hv
CROSSING_BENCHES = fcs vcm dac ota detector preamp_ref restart osc
crossings: layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || exit 1; \
	done
