PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := gm lvlshift vco_bias vco_stage sampler clkbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout unit signoff test convert clean

all: netlists layout

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<) > $(abspath $(@D))/$*.log 2>&1 \
	  || { cat $(abspath $(@D))/$*.log; rm -f $(abspath $@); exit 1; }
	@test -s $@

# LAYOUT
layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/gds/ring.log 2>&1 \
	  || { cat build/gds/ring.log; rm -f $@; exit 1; }
	@test -s $@

# TESTS
unit:
	python3 -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

test: netlists unit signoff

# MAIN JOB
convert: netlists
	signoff sim signoff/traphos.toml convert --corner tt

clean:
	rm -rf build
