PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := gm vco_bias vco_stage sampler clkbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists candidates layout extract rtl unit signoff cpu test convert clean

all: netlists layout extract

# XSCHEM NETLISTS
netlists: $(NETLISTS)

# The schematic is netlisted from its own folder, and its log sits beside the netlist.
define netlist_schematic
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(<D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<) > $(abspath $(basename $@)).log 2>&1 \
	  || { cat $(abspath $(basename $@)).log; rm -f $(abspath $@); exit 1; }
	@test -s $@
endef

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	$(netlist_schematic)

# CANDIDATE RINGS
# Two candidate rings for the next stage of the design, run outside CI from
# benches/outside/candidates (design notes, Candidate rings).
CANDIDATES := build/candidates/rail/rail_bias.spice build/candidates/rail/rail_stage.spice \
  build/candidates/rail/rail_front.spice \
  build/candidates/light/vco_bias.spice build/candidates/light/vco_stage.spice

candidates: $(NETLISTS) $(CANDIDATES)

build/candidates/%.spice: xschem/candidates/%.sch xschem/candidates/%.sym
	$(netlist_schematic)

# PYTHON PACKAGES
# The benches' post-processing needs numpy and scipy, so they are checked before any
# simulation starts.
deps:
	@python3 -c "import numpy, scipy" 2> /dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy scipy
	@python3 -c "import numpy, scipy"

# LAYOUT
layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/gds/ring.log 2>&1 \
	  || { cat build/gds/ring.log; rm -f $@; exit 1; }
	@test -s $@

# EXTRACTED RING
# Magic extracts the drawn ring finger by finger (931 devices). The macro benches
# simulate it with the fingers of each device merged back into one kit device of ng
# fingers, as the schematic has them, with every wiring capacitance kept: 276 devices,
# about 2.5 times less CPU per ring (design notes, Extracted ring in the macro benches).
extract: build/extracted/ring_merged.spice

build/extracted/ring_merged.spice: build/gds/ring.gds $(NETLISTS) scripts/merge_fingers.py
	signoff extract signoff/ring.toml ring
	python3 scripts/merge_fingers.py build/extracted/ring.spice $@

# RTL BENCHES
# Verilator builds the encoder bench with its own optimisation flags (no -march).
rtl: build/rtl/encoder/Vencoder build/rtl/reset/encoder_reset.vvp

# The bench compares the encoder with the model's decode, both in one build.
ENCODER_BENCH = rtl/encoder.sv model/traphos_decode.sv benches/encoder/encoder_pair.sv benches/encoder/bench.cpp

build/rtl/encoder/Vencoder: $(ENCODER_BENCH)
	@mkdir -p $(@D)
	verilator --cc --exe --build -j 2 -Wall --top-module encoder_pair --Mdir $(@D) -o Vencoder \
	  $(ENCODER_BENCH) > $(@D)/build.log 2>&1 \
	  || { cat $(@D)/build.log; rm -f $@; exit 1; }

build/rtl/reset/encoder_reset.vvp: rtl/encoder.sv benches/encoder/reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/encoder.sv benches/encoder/reset.sv

# TESTS
unit: deps
	python3 -m pytest -q tests

signoff: deps netlists layout extract
	@mkdir -p build/cpu
	@for config in $(CONFIGS); do \
	  /usr/bin/time -f "%U %S" -o build/cpu/$$(basename $$config .toml).txt signoff run $$config || exit 1; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

# CPU ACCOUNT
# time20 simulates the frozen first cut (scripts/freeze_yardstick.py), so the unit does
# not grow with the design. The benches run with every core busy, and one copy alone runs
# faster than each of several at once (design notes, CPU account), so the account divides
# by the median of one copy per core run together. The alone figure is printed beside it.
COPIES := $(shell nproc)
cpu:
	@mkdir -p build/cpu
	/usr/bin/time -f "%U %S" -o build/cpu/time20.txt signoff sim benches/outside/yardstick.toml time20 --corner tt --out build/time20
	@pids=""; for copy in $$(seq 1 $(COPIES)); do \
	  /usr/bin/time -f "%U %S" -o build/cpu/time20_loaded_$$copy.txt \
	    signoff sim benches/outside/yardstick.toml time20 --corner tt --out build/time20_loaded/$$copy \
	    > build/cpu/time20_loaded_$$copy.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || { echo "a loaded time20 copy failed"; exit 1; }; done
	python3 scripts/cpu_account.py build/cpu/time20.txt \
	  --loaded $(foreach copy,$(shell seq 1 $(COPIES)),build/cpu/time20_loaded_$(copy).txt) -- \
	  $(foreach config,$(CONFIGS),build/cpu/$(basename $(notdir $(config))).txt:build/signoff/$(basename $(notdir $(config))))

test: netlists unit signoff cpu

# MAIN JOB
convert: deps netlists layout extract
	signoff sim signoff/traphos.toml convert --corner tt

clean:
	rm -rf build
