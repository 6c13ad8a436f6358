PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dqdsm.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

COSIM := build/cosim/dq_requant_cosim.so
RTL := rtl/dq_requant.sv rtl/dq_requant_cosim.v

.PHONY: all cosim model layout extract layout-plot selfcheck logic logic-flow pytest signoff test spectrum model-records model-monte-carlo crossed settings flash-mismatch clean

all: cosim model layout extract

cosim: $(COSIM)

# vlnggen names the library after the first .v source, so the wrapper goes first
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/dq_requant_cosim.v ../../rtl/dq_requant.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@

# REAL-NUMBER MODEL
# Verilator runs the model with the requantizer RTL itself inside it.
MODEL := build/model/Vmodel_tb
MODEL_SOURCES := model/model_tb.sv model/dqdsm_model.sv rtl/dq_requant.sv

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -Wno-fatal -j 2 --top-module model_tb -Mdir build/model $(MODEL_SOURCES) \
		> build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	test -x $@

layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/integ1.py -rd out=build/layout/integ1.gds

# Magic's netlist of the drawn integ1, and the same with its identical parallel fingers as one
# device each, which the whole-modulator benches simulate (signoff/dqdsm.toml, cell integ1)
EXTRACTED := build/extracted/integ1_merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): layout scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/integ1.toml integ1
	$(PYTHON) scripts/merge_fingers.py build/extracted/integ1.spice $@

layout-plot: layout
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png

build/selfcheck/requant: rtl/dq_requant.sv tests/rtl/requant_selfcheck.sv
	mkdir -p build/selfcheck
	iverilog -g2012 -o $@ $^

selfcheck: build/selfcheck/requant
	vvp -n $< | tee build/selfcheck/requant.log
	grep -q "requantizer self-check: 1 passed, 0 failed" build/selfcheck/requant.log
	vvp -n $< +case=tests/cases/requant_garbled_codes.txt | grep -q "0 passed, 1 failed (no odd flash code"
	vvp -n $< +case=tests/cases/missing_codes.txt | grep -q "0 passed, 1 failed (cannot open"

# REQUANTIZER LOGIC
# The bench and the reset test take about a minute, the flow about three.
logic:
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_reset.py

logic-flow:
	$(PYTHON) scripts/logic_flow.py

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side, integ1's into a log that is printed when the modulator's
# run has ended, because the modulator's long records set the time of the whole run.
signoff: cosim layout extract
	mkdir -p build
	$(SIGNOFF) run signoff/integ1.toml > build/signoff_integ1.log 2>&1 & integ1=$$!; \
	$(SIGNOFF) run $(CONFIG); dqdsm=$$?; \
	wait $$integ1; integ1_status=$$?; \
	cat build/signoff_integ1.log; \
	test $$integ1_status -eq 0 && test $$dqdsm -eq 0

test: pytest selfcheck signoff
	@echo "open rows and parts (signoff/pending):"
	@cat signoff/pending

# MODEL RECORDS, OUTSIDE CI
# The model bench at each corner writes its parameter file, and the model then runs the records
# too long for CI on it: SNDR against input level, the overload point, a 10 kHz tone and the
# spectrum at each corner.
MODEL_CORNERS := tt ss_cold ff_hot

model-records: $(MODEL) $(COSIM) $(EXTRACTED)
	mkdir -p build/model_records
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model_records/run.$$corner \
			> build/model_records/model.$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/model_records.py $(foreach c,$(MODEL_CORNERS),$(c)=build/model_records/run.$(c)/spec/model/$(c)/model.params) \
		| tee build/model_records/summary.txt

# MODEL MONTE CARLO, OUTSIDE CI
# Seeded draws of the seven comparator offsets on each corner's parameter file, as chopped
# offsets (MC_KIND=chopped) or as static threshold errors (MC_KIND=static), at 150 and 165 kHz
# with the transition charges as measured and zero. MC_SIGMA is in mV, one value for every
# corner or CORNER=MV entries; without it each corner takes the pooled offset sigma of make
# flash-mismatch. A corner's parameter file is made by its model bench only when it is
# missing (that needs make extract first), so make model-records refreshes them.
MC_KIND ?= chopped
MC_SIGMA ?=
MC_JOBS ?= 2
MODEL_PARAMS = build/model_records/run.$(1)/spec/model/$(1)/model.params

model-monte-carlo: $(MODEL)
	mkdir -p build/model_records build/model_monte_carlo
	for corner in $(MODEL_CORNERS); do \
		test -f build/model_records/run.$$corner/spec/model/$$corner/model.params || \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model_records/run.$$corner \
			> build/model_records/model.$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/model_monte_carlo.py --kind $(MC_KIND) $(foreach s,$(MC_SIGMA),--sigma $(s)) -j $(MC_JOBS) \
		$(foreach c,$(MODEL_CORNERS),$(c)=$(call MODEL_PARAMS,$(c)))

spectrum: cosim extract
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/dqdsm.sim.sine/spec/sine/tt/codes.txt doc/spectrum_tt.png

# CROSSED CORNERS, OUTSIDE CI
# Each block's shortest bench at the corners past the locked three. Benches run in parallel
# under -j, corners one after another, so no two runs share a folder.
# A missed row or a failed run is written to the log and the sweep goes on, so every corner
# is recorded, and the target fails at the end if any run did.
CROSSED_BENCHES := ota1_loop ota2_loop dac_tri flash startup
CROSSED_CORNERS := sf fs ss_hot_low ff_cold_high ss_fast_rc ff_slow_rc

crossed: $(CROSSED_BENCHES:%=build/crossed/%.log)
	@! grep -h "^== .* failed" $^

build/crossed/%.log: $(COSIM) $(EXTRACTED)
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
		echo "== $* $$corner"; $(SIGNOFF) sim corners/crossed.toml $* --corner $$corner \
			|| echo "== $* $$corner failed (exit $$?)"; \
	done > $@.part 2>&1
	mv $@.part $@

# SIMULATOR SETTINGS, OUTSIDE CI
# Full-length records under several settings at every corner a bench runs at: the strict
# setting (gear) against fast3 (trapezoidal with xtrtol 3 and reltol 3e-4), the sine and offset
# benches' setting, and fast3x (the same with xmu 0.45), the start-up and half-scale benches'.
# fast is trapezoidal at xtrtol 3 and reltol 1e-4, and fast5x is fast3x at reltol 5e-4.
# VIEW=--schematic runs them on the schematic, as the first comparison did; without it they
# run on the drawn view that signoff simulates. SETTINGS names others of scripts/settings_decks.py.
SETTINGS ?= gear fast3 fast3x
VIEW ?=
SETTINGS_RUNS := $(foreach m,$(SETTINGS),$(foreach o,0 10 20,sine_$(m)_$(o).tt) \
	offset_$(m).tt $(foreach c,tt ss_cold ff_hot,startup_$(m).$(c) halfscale_$(m).$(c)))

settings: $(SETTINGS_RUNS:%=build/settings/%.log)
	grep -h -E "^(sine|offset|startup|halfscale)_" $^ > build/settings/summary.txt
	cat build/settings/summary.txt

build/settings/decks.stamp: scripts/settings_decks.py benches/sine.sp benches/offset.sp benches/startup.sp
	$(PYTHON) scripts/settings_decks.py && touch $@

build/settings/%.log: build/settings/decks.stamp $(COSIM) $(EXTRACTED)
	$(SIGNOFF) sim corners/settings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(VIEW) \
		$(if $(findstring offset_,$*),--samples 4) -j 1 --out build/settings/run.$* > $@.part 2>&1
	mv $@.part $@

# FLASH OVER MISMATCH, OUTSIDE CI
# The flash bench at signoff's fixed mismatch seeds, 16 samples at tt and 8 at each extreme,
# corners one after another on FLASH_JOBS cores, then each comparator's offset sigma, the
# static thresholds, the worst resolve time and the worst chop kickback at each corner.
FLASH_SAMPLES := tt:16 ss_cold:8 ff_hot:8
FLASH_JOBS ?= 2
FLASH_CORNERS := $(foreach s,$(FLASH_SAMPLES),$(firstword $(subst :, ,$(s))))

flash-mismatch: benches/flash.sp scripts/flash_mismatch.py
	mkdir -p build/flash_mismatch
	for entry in $(FLASH_SAMPLES); do \
		corner=$${entry%%:*}; count=$${entry##*:}; \
		$(SIGNOFF) sim $(CONFIG) flash --corner $$corner --samples $$count -j $(FLASH_JOBS) \
			--out build/flash_mismatch/run.$$corner > build/flash_mismatch/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/flash_mismatch.py $(foreach c,$(FLASH_CORNERS),$(c)=build/flash_mismatch/run.$(c)) \
		> build/flash_mismatch/summary.txt
	cat build/flash_mismatch/summary.txt

# COMPARATOR OFFSET BREAKDOWN, OUTSIDE CI
# The threshold shift of t3 and t6 for each mismatch parameter of each comparator device,
# scaled to the kit's sigma and summed by device and group. The configuration adds the bench
# to the modulator's, and the three corners run side by side on two cores.
BREAKDOWN_CORNERS ?= tt,ss_cold,ff_hot

flash-offset-breakdown: benches/comparator_offset.sp scripts/offset_breakdown.py
	mkdir -p build/offset_breakdown
	printf '%s\n' 'include = "$(CONFIG)"' 'name = "offset_breakdown"' '' '[[bench]]' \
		'name = "comparator_offset"' 'deck = "benches/comparator_offset.sp"' 'minutes = 120' \
		> build/offset_breakdown/config.toml
	$(SIGNOFF) sim build/offset_breakdown/config.toml comparator_offset --corner $(BREAKDOWN_CORNERS) --schematic \
		-j 2 --out build/offset_breakdown/run > build/offset_breakdown/sim.log 2>&1 || { tail -20 build/offset_breakdown/sim.log; exit 1; }
	$(PYTHON) scripts/offset_breakdown.py build/offset_breakdown/run > build/offset_breakdown/summary.txt
	cat build/offset_breakdown/summary.txt

clean:
	rm -rf build
