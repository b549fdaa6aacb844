# -----------------------------------------------------------------------------
# Makefile    netlists, co-simulation library, model tests, signoff
# -----------------------------------------------------------------------------

CELLS   := receiver phase_adjuster coarse_line fine_line output_mirror \
           phase_detector divider monitor
BUILD   := build
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set undo_type memory'

export HOME ?= /root

.PHONY: all netlists cosim test signoff clean

all: netlists cosim

# Netlists
netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) $<
	@test -s $@

clean:
	rm -rf $(BUILD)
