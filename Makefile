XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := kenab_bias kenab_fold kenab_ab kenab_comp kenab_fb
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := loop drive step idle wake
CONFIG := signoff/kenab.toml

.PHONY: all typical netlists test tcltest signoff clean

all: typical

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $* in the netlist" >&2; rm -f $@; exit 1; }

typical: netlists
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

tcltest:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

test: tcltest signoff

clean:
	rm -rf build
