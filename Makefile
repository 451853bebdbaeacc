PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm lvlshift vco_bias vco_stage sampler clkbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists unit signoff test convert clean

all: netlists

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<) > $(abspath $(@D))/$*.log 2>&1 \
	  || { cat $(abspath $(@D))/$*.log; rm -f $(abspath $@); exit 1; }
	@test -s $@

# TESTS
unit:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

test: netlists unit signoff

# MAIN JOB
convert: netlists
	signoff sim signoff/traphos.toml convert --corner tt

clean:
	rm -rf build
