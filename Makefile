# luvran build, main simulation and tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias det_string comp mode fb_string osc flying_cell unit_driver vboot_pump lin out_cap
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim slow test check clean

all: $(NETLISTS)

# xschem needs its user folder, and an undo buffer in memory when several run at once
build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

sim: all
	signoff sim signoff/luvran.toml reg --corner tt --samples 0 --at vdd=3.3 --at iload=1e-5

# the start-up from the operating point and the light-load run at 2.86 V, at
# every corner: rows of the project's own kept out of CI for their time
slow: all
	signoff sim signoff/slow/luvran_slow.toml startup_dc low_range

test: all check
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check:
	tclsh tests/run.tcl

clean:
	rm -rf build spec
