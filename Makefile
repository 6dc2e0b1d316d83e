# Hogbit build and benches

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cosim gds model test check tt crossings cal layout sndr clean

all: netlist cosim gds model

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:?HOME must be set}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# Drawn CDAC array; KLayout's Python module comes with the kit's tools
gds: build/gds/cdac_array.gds

build/gds/cdac_array.gds: tools/draw_cdac.py
	$(PYTHON_EXE) tools/draw_cdac.py $@

# Sequencer for d_cosim. vlnggen names the library after a .v file and
# orders the output vectors itself, so the order is checked after each build.
COSIM_SOURCES := rtl/hogbit_cosim.sv rtl/hogbit_sequencer.sv
COSIM_ORDER := result controls

cosim: build/cosim/hogbit_cosim.so build/cosim/hogbit_cosim_msb.so build/cosim/hogbit_cosim_1r.so

build/cosim/hogbit_cosim.so: $(COSIM_SOURCES)
	$(call vlnggen,hogbit_cosim,)

build/cosim/hogbit_cosim_msb.so: $(COSIM_SOURCES)
	$(call vlnggen,hogbit_cosim_msb,-GCAL_FIRST=5 -GCAL_PAIRS_LOG2=0)

build/cosim/hogbit_cosim_1r.so: $(COSIM_SOURCES)
	$(call vlnggen,hogbit_cosim_1r,-GCAL_FIRST=0 -GCAL_PAIRS_LOG2=0)

# Real-number model: its runner, and the logic bench, which also writes the
# sequencer's activity VCD with +vcd=FILE
MODEL_SOURCES := rtl/hogbit_model.sv rtl/hogbit_sequencer.sv
VERILATOR_BINARY := verilator --binary --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style

model: build/model/hogbit_run build/model/hogbit_run_1r build/model/logic_tb

build/model/hogbit_run: benches/hogbit_run.sv $(MODEL_SOURCES)
	$(call verilate,hogbit_run,)

# The 1r-first build with one pair a weight, as make cal runs on transistors
build/model/hogbit_run_1r: benches/hogbit_run.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR_BINARY) -GCAL_FIRST=0 -GCAL_PAIRS_LOG2=0 --top-module hogbit_run --Mdir build/model/hogbit_run_1r_obj -o ../hogbit_run_1r $^ > build/model/hogbit_run_1r.log 2>&1 || { cat build/model/hogbit_run_1r.log; exit 1; }

build/model/logic_tb: benches/logic_trace.vlt benches/logic_tb.sv $(MODEL_SOURCES)
	$(call verilate,logic_tb,--trace)

define verilate
	@mkdir -p build/model
	$(VERILATOR_BINARY) $(2) --top-module $(1) --Mdir build/model/$(1)_obj -o ../$(1) $^ > build/model/$(1).log 2>&1 || { cat build/model/$(1).log; exit 1; }
endef

define vlnggen
	@mkdir -p build/cosim/$(1)
	ln -sf ../../../rtl/hogbit_cosim.sv build/cosim/$(1)/$(1).v
	cd build/cosim/$(1) && ngspice vlnggen -- -sv --top-module hogbit_cosim $(2) $(1).v ../../../rtl/hogbit_sequencer.sv > vlnggen.log 2>&1
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' build/cosim/$(1)/$(1)_obj_dir/outputs.h | tr '\n' ' ')" = "$(COSIM_ORDER) "
	cp build/cosim/$(1)/$(1).so $@
endef

# Benches of signoff/hogbit.toml, one corner at a time while designing
BENCHES := $(shell awk '/^\[\[/ {bench = ($$0 == "[[bench]]")} bench && /^name = / {gsub(/"/, "", $$3); print $$3}' signoff/hogbit.toml)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

test: all
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Every bench runs to the end, side by side on the machine's cores, the longest
# first; a stretch row, or a row on signoff/pending, is told apart from a failure
CORES ?= $(shell nproc)

tt: all
	@rm -rf build/tt && mkdir -p build/tt
	@printf '%s\n' $(BENCHES) | xargs -P $(CORES) -n 1 sh -c \
	  'signoff sim signoff/hogbit.toml $$0 --corner tt -j 2 --out build/tt/$$0 > build/tt/$$0.log 2>&1; \
	   echo $$? > build/tt/$$0.rc; echo "signoff sim signoff/hogbit.toml $$0 --corner tt: exit $$(cat build/tt/$$0.rc)"'
	@echo
	@python3 tools/tt_summary.py build/tt signoff/pending signoff/hogbit.toml

# Range crossings, outside CI: the shortest bench of each block at every crossing
# corner of benches/crossings.toml. Each bench has its own run folder and walks
# its corners in turn on two cores; `make -j5 crossings` runs the benches side by side.
CROSSING_CORNERS := $(shell awk '/^name = / {gsub(/"/, "", $$3); print $$3}' benches/crossings.toml)
CROSSING_BENCHES := settle stress dac comparator noise

crossings: $(CROSSING_BENCHES:%=crossings-%)

crossings-%: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner -j 2 --out build/crossings/$* \
	    > build/crossings/$*.$$corner.log 2>&1; \
	  echo "$* $$corner: exit $$?"; \
	done

# DRC, LVS, extraction and the array's own rows, then the picture in doc/
layout: all
	signoff run signoff/cdac.toml
	$(PYTHON_EXE) tools/draw_cdac.py build/gds/cdac_array.gds --png doc/cdac_array.png

# Full calibration on transistors, one pair a weight, then a mid-scale conversion.
# SEED=S runs two mismatch draws of that seed in place of the nominal circuit.
CORNER ?= tt
CAL_OUT := build/cal/$(CORNER)$(if $(SEED),_seed$(SEED))

cal: all
	signoff sim benches/cal.toml cal --corner $(CORNER) $(if $(SEED),--samples 2 --seed $(SEED) -j 2,--samples 0) --out $(CAL_OUT)

# The model's SNDR over SEEDS draws at each corner, one corner at a time on two cores,
# then the table and the two plots in doc/
SEEDS ?= 20
SNDR_CORNERS := tt ss_cold ss_hot ff_hot

sndr: all
	@rm -rf build/sndr && mkdir -p build/sndr
	@for corner in $(SNDR_CORNERS); do \
	  echo "signoff sim signoff/hogbit.toml sndr --corner $$corner --samples $(SEEDS)"; \
	  signoff sim -j 2 --out build/sndr/$$corner signoff/hogbit.toml sndr --corner $$corner \
	    --samples $(SEEDS) > build/sndr/$$corner.log 2>&1; \
	  grep -E '^(row|sndr )' build/sndr/$$corner.log; \
	done
	python3 tools/sndr_report.py build/sndr $(SNDR_CORNERS) --samples $(SEEDS) \
	  --spectrum doc/sndr_spectrum.png --histogram doc/sndr_histogram.png

clean:
	rm -rf build
