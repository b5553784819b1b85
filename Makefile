# cumsize build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

LDO_CELLS := ldo_pass ldo_cgpair
NETLISTS := $(LDO_CELLS:%=build/ldo/%.spice)
LAYOUTS := $(LDO_CELLS:%=build/ldo/%.gds)
LIBRARY := lib/schematic.tcl lib/magic.tcl

.PHONY: all netlists layout signoff test unit clean

all: netlists layout

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# Netlist each cell as a subcircuit
build/ldo/%.spice: blocks/ldo/xschem/%.sch
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw each cell from its sized schematic
build/ldo/%.gds: blocks/ldo/magic/%.tcl blocks/ldo/xschem/%.sch $(LIBRARY)
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null > build/ldo/$*.magic.log 2>&1 || { cat build/ldo/$*.magic.log; exit 1; }
	@grep '^$*:' build/ldo/$*.magic.log

signoff: all
	signoff run signoff/ldo.toml
	signoff run signoff/bootsw.toml

unit:
	tclsh tests/all.tcl

test: unit signoff

clean:
	rm -rf build
