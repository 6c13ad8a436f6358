PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dqdsm.toml

COSIM := build/cosim/dq_requant_cosim.so
RTL := rtl/dq_requant.sv rtl/dq_requant_cosim.v

.PHONY: all cosim selfcheck pytest signoff test spectrum clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v source, so the wrapper goes first
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/dq_requant_cosim.v ../../rtl/dq_requant.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@

build/selfcheck/requant: rtl/dq_requant.sv tests/rtl/requant_selfcheck.sv
	mkdir -p build/selfcheck
	iverilog -g2012 -o $@ $^

selfcheck: build/selfcheck/requant
	vvp -n $< | tee build/selfcheck/requant.log
	grep -q "requantizer self-check: 1 passed, 0 failed" build/selfcheck/requant.log
	vvp -n $< +case=tests/cases/requant_garbled_codes.txt | grep -q "0 passed, 1 failed (no odd flash code"
	vvp -n $< +case=tests/cases/missing_codes.txt | grep -q "0 passed, 1 failed (cannot open"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: pytest selfcheck signoff
	@echo "open rows and parts (signoff/pending):"
	@cat signoff/pending

spectrum: cosim
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/dqdsm.sim.sine/spec/sine/tt/codes.txt doc/spectrum_tt.png

clean:
	rm -rf build
