.PHONY: deps gmid test model sim plots check blocks layout crossings records records-trim records-codes records-spectrum records-aref records-mismatch supply-sweep

# Python packages that the project imports, pinned; every target that runs Python depends on them
PIP = python3 -m pip install --quiet --disable-pip-version-check
deps: build/requirements.stamp
build/requirements.stamp: requirements.txt
	$(PIP) -r requirements.txt
	mkdir -p build
	touch $@

# gm/ID tables, committed as generated files
gmid: deps
	python3 cirquad/gmid.py

test: deps
	python3 -m pytest -q tests

# Verilog-A model, compiled for ngspice
model: build/model/cirquad.osdi
build/model/cirquad.osdi: model/cirquad.va
	mkdir -p build/model
	openvaf model/cirquad.va -o $@

# oscillator at the nominal point of typical (27 C, 1.2 V, no mismatch sample), plots in build/sim
# The --at values override every row's own supply and temperature points, which leaves one run.
SIM_WAVE = build/sim/spec/osc/tt_temp_27.0_vdd_1.2/osc/wave.txt
sim: layout
	signoff sim signoff/cirquad.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.2 -j 1 \
		--out build/sim || echo "sim: some rows miss at tt, see above"
	python3 cirquad/plots.py build/sim tt=$(SIM_WAVE) --run "make sim" \
		--netlist "extracted core, other blocks schematic"

# datasheet plots from the osc runs of the last sign-off of signoff/cirquad.toml (committed as generated files)
SIGNOFF_OSC = build/signoff/cirquad/spec/osc
plots: deps
	python3 cirquad/plots.py doc tt=$(SIGNOFF_OSC)/tt/osc/wave.txt ss_cold=$(SIGNOFF_OSC)/ss_cold/osc/wave.txt \
		ff_hot=$(SIGNOFF_OSC)/ff_hot/osc/wave.txt --run "signoff run" \
		--netlist "extracted core, other blocks schematic"

# unit tests, then the sign-off run of every configuration; CI calls this
CONFIGS = signoff/cirquad.toml signoff/core.toml signoff/crossings.toml
check: test layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# block benches at every corner, design figures only
BLOCKS = fcs dac vcm detector vcmq ota load trim_range
CORNERS = tt ss_cold ff_hot
blocks: layout
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
		signoff sim signoff/cirquad.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# bias lines and frequency against the supply at 0, 27 and 70 C at each corner, design figures only
supply-sweep: layout
	signoff sim signoff/cirquad.toml supply_sweep --corner tt,ss_cold,ff_hot --at temp=0,27,70 -j $(RECORD_JOBS) \
		--out build/supply_sweep

# drawn core for signoff/core.toml, and its picture (committed as a generated file)
layout: deps
	python3 layout/core.py build/gds/core.gds
	python3 layout/plot.py build/gds/core.gds doc/core_layout.png

# shortest bench of each block, then the oscillator, at each crossing of the ranges, one crossing a
# job (make -j8 crossings); a crossing whose rows miss is recorded, and its log says which. Each
# crossing runs at its own point from signoff/crossings.toml, since --at overrides the points of
# rows such as startup.
CROSSINGS = ss_cold_hv ff_hot_lv ss_passives_bcs ff_passives_wcs sf_cold_lv sf_hot_hv fs_cold_lv fs_hot_hv
CROSSING_BENCHES = fcs vcm dac ota detector preamp_ref restart osc
# the start-up rows of signoff/crossings.toml also run ff_passives_wcs at 1.08 V
CROSSING_EXTRA_ff_passives_wcs = osc --at temp=70 --at vdd=1.08
CROSSING_LOGS = $(CROSSINGS:%=build/crossings/%.log)
crossings: $(CROSSING_LOGS)
	python3 cirquad/crossings.py build/crossings doc/crossings.rst
$(CROSSING_LOGS): build/crossings/%.log: layout
	mkdir -p build/crossings
	point=$$(python3 cirquad/crossings.py --point $*) || exit 1; \
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $* $$point -j 1 \
		--out build/crossings/$* > $@ 2>&1 || echo "crossings: signoff sim exited non-zero at $* (see $@)"
	$(if $(CROSSING_EXTRA_$*),signoff sim signoff/crossings.toml $(CROSSING_EXTRA_$*) --corner $* -j 1 \
		--out build/crossings/$*.extra >> $@ 2>&1 || echo "crossings: signoff sim exited non-zero at $* (see $@)")

# long records on the model, outside CI: each writes its table into doc/model_records.rst and
# its plot into doc/ (committed as generated files), failures as well as passes
RECORD_JOBS = 7
RECORD_CORNER_JOBS = 3
records: records-trim records-codes records-spectrum records-aref

# one run a corner, so that a corner can be made again alone (TRIM_CORNERS=ff_hot)
TRIM_CORNERS = tt ss_cold ff_hot
records-trim: layout model
	mkdir -p build/records/trim
	for corner in $(TRIM_CORNERS); do \
		signoff sim signoff/cirquad.toml trim_model --corner $$corner --samples 200 -j $(RECORD_JOBS) \
			--out build/records/trim/$$corner > build/records/trim/$$corner.log 2>&1 \
			|| echo "records-trim: some samples missed at $$corner, see the record"; \
	done
	python3 cirquad/records.py trim build/records/trim "make records-trim"

# the other records run their bench once at each corner
RECORD_BENCH_codes = codes
RECORD_BENCH_spectrum = spectrum
RECORD_BENCH_aref = aref_sweep
records-codes records-spectrum records-aref: records-%: layout model
	mkdir -p build/records
	signoff sim signoff/cirquad.toml $(RECORD_BENCH_$*) --corner tt,ss_cold,ff_hot -j $(RECORD_CORNER_JOBS) --out build/records/$* \
		> build/records/$*.log 2>&1 || echo "records-$*: a corner failed, see the record"
	python3 cirquad/records.py $* build/records/$* "make records-$*"

# mismatch record on transistors, outside CI: the osc bench over MISMATCH_SEEDS seeds at each corner's
# worst point for amplitude and drift, one signoff sim a corner so that a corner can be made again alone
# (MISMATCH_CORNERS=ff_hot); its block in doc/datasheet.rst and doc/mismatch_record.png are generated files
MISMATCH_SEEDS = 30
MISMATCH_SEED = 1001
MISMATCH_CORNERS = tt ss_cold ff_hot
MISMATCH_POINT_tt = --at temp=27 --at vdd=1.2
MISMATCH_POINT_ss_cold = --at temp=0 --at vdd=1.32
MISMATCH_POINT_ff_hot = --at temp=70 --at vdd=1.08
MISMATCH_OUT = build/records/mismatch
# Each signoff sim also makes one run without mismatch at the point, for the osc rows that have no
# samples, and exits non-zero because rows such as freq_trimmed are judged away from their own point.
records-mismatch: layout
	mkdir -p $(MISMATCH_OUT)
	$(foreach corner,$(MISMATCH_CORNERS),$(if $(MISMATCH_POINT_$(corner)),,$(error records-mismatch: no worst point for $(corner))))
	$(foreach corner,$(MISMATCH_CORNERS),\
		signoff sim signoff/cirquad.toml osc --corner $(corner) $(MISMATCH_POINT_$(corner)) \
			--samples $(MISMATCH_SEEDS) --seed $(MISMATCH_SEED) -j $(RECORD_JOBS) --out $(MISMATCH_OUT)/$(corner) \
			> $(MISMATCH_OUT)/$(corner).log 2>&1 || echo "records-mismatch: signoff sim exited non-zero at $(corner), see $(MISMATCH_OUT)/$(corner).log";)
	python3 cirquad/mismatch.py $(MISMATCH_OUT) \
		'make records-mismatch MISMATCH_CORNERS="$(MISMATCH_CORNERS)" MISMATCH_SEEDS=$(MISMATCH_SEEDS)' \
		--seeds $(MISMATCH_SEEDS) --seed $(MISMATCH_SEED)
