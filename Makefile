SIGNOFF ?= signoff
CONFIG  := signoff/hulmod.toml
ANALOG  := signoff/hulmod_int1.toml
COSIM   := build/cosim/hulmod_seq_cosim.so
RTL     := rtl/hulmod_seq.sv rtl/hulmod_seq_cosim.v

.PHONY: all cosim lint test unit signoff modulator model validation switches plots results layout crossings clean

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

# the drawn configuration runs first because it is short, and a failure in one still runs the other
signoff: cosim layout
	status=0; $(SIGNOFF) run $(ANALOG) || status=1; $(SIGNOFF) run $(CONFIG) || status=1; exit $$status

test: lint unit signoff

modulator: cosim
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --at vin=0.3
	cat build/signoff/hulmod.sim.modulator/spec/modulator/tt_vin_0.3/post.log

# the model bench at one corner, its block decks included
CORNER ?= tt
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the transistor validation of the model at tt, outside CI: one whole-modulator transient of 3200
# master cycles with a -6 dBFS tone, some hours of one core each, then the noiseless model on the
# same record; TIGHT=1 reruns with reltol and the truncation tolerance tightened (each run empties the
# bench's build folder, so keep the first run's post.log before the second)
VALIDATION := signoff/hulmod_validation.toml
TIGHT ?= 0
validation: cosim layout
	$(SIGNOFF) sim $(VALIDATION) validation --corner tt --at tight=$(TIGHT)
	cat build/signoff/hulmod_validation.sim.validation/spec/validation/tt_tight_$(TIGHT)*/post.log

switches:
	@for setting in "ss_cold mos_ss -40" "ss_hot mos_ss 105" "ff_hot mos_ff 105"; do \
		set -- $$setting; dir=build/switches/$$1; \
		rm -rf $$dir && mkdir -p $$dir || exit 1; \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
		{ sed -n 1p benches/switches.sp; \
		  echo ".lib cornerMOSlv.lib $$2"; echo ".temp $$3"; echo ".param vdd=1.08"; \
		  sed 1d benches/switches.sp; } > $$dir/run.sp; \
		(cd $$dir && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { cat $$dir/run.log; exit 1; }; \
		if grep -qi "error" $$dir/run.log; then grep -i "error" $$dir/run.log; exit 1; fi; \
		echo "$$1 ($$2, 1.08 V, $$3 C)"; grep "_ohm = " $$dir/run.log; \
	done

# needs matplotlib and a finished signoff run; slow is the model's worst corner
plots:
	python3 scripts/plot_modulator.py build/signoff/hulmod/spec/modulator/tt_vin_0.3 doc/plots/modulator_tt.png \
		"hulmod at tt, vin = 0.3 V, first integrator extracted (signoff run, modulator bench)"
	@for corner in tt slow; do \
		python3 scripts/plot_model.py build/signoff/hulmod/spec/model/$$corner doc/plots/model_spectrum_$$corner.png \
			doc/plots/model_sndr_$$corner.png "model at $$corner, first integrator extracted (signoff run, model bench)" \
			|| exit 1; \
	done

# the README's results table, from the last signoff run
results:
	python3 scripts/results_table.py build/signoff/hulmod/report.json

# Magic writes each generated device cell beside the top cell, so it runs in build/layout.
# It exits 0 after a script error, so the log and the GDS decide.
LAYOUT_CELLS := hulmod_int1_sc hulmod_ota1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CAP_UNIT ?=

# Device cells are saved as .mag too, and the old ones are removed first so
# that no stale generated cell is read back.
layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	@for cell in $(LAYOUT_CELLS); do \
		(cd build/layout && CAP_UNIT=$(CAP_UNIT) magic -dnull -noconsole -rcfile $(MAGICRC) \
			$(abspath layout)/$$cell.tcl < /dev/null > $$cell.log 2>&1); \
		if grep -q "^Error" build/layout/$$cell.log || ! test -s build/layout/$$cell.gds; then \
			grep -A3 "^Error" build/layout/$$cell.log; echo "layout of $$cell failed"; exit 1; fi; \
		grep "^$$cell:" build/layout/$$cell.log; \
	done

# each block's shortest bench at the crossings of the ranges, from its tt run; results recorded in doc/crossings.md
CROSSING_BENCHES := int1_step int2_step int3_step int1_ac int2_ac int3_ac comp_tran comp_offset
crossings: cosim layout
	@for bench in $(CROSSING_BENCHES) tracking_distortion int1_loop; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt > /dev/null 2>&1 || true; done
	@status=0; \
	for bench in $(CROSSING_BENCHES); do scripts/crossings.sh $$bench || status=1; done; \
	scripts/crossings.sh tracking_distortion "python3 scripts/tracking_figures.py" || status=1; \
	scripts/crossings.sh int1_loop "python3 scripts/int1_loop_figures.py" || status=1; \
	$(MAKE) switches || status=1; exit $$status

clean:
	rm -rf build
