SIGNOFF ?= signoff
CONFIG  := signoff/hulmod.toml
COSIM   := build/cosim/hulmod_seq_cosim.so
RTL     := rtl/hulmod_seq.sv rtl/hulmod_seq_cosim.v

.PHONY: all cosim lint test unit signoff modulator clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen \
		$(abspath rtl/hulmod_seq_cosim.v) $(abspath rtl/hulmod_seq.sv) > vlnggen.log 2>&1 \
		|| (cat vlnggen.log; exit 1)
	test -f $(COSIM) || (cat build/cosim/vlnggen.log; exit 1)

lint:
	verilator --lint-only -Wall --top-module hulmod_seq_cosim $(RTL)

unit:
	python3 -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: lint unit signoff

modulator: cosim
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --at vin=0.3

clean:
	rm -rf build
