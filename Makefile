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

TABLE_DEVICES := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8
TABLE_CORNERS := tt ss_hot ss_cold ff_hot ff_cold sf_hot fs_cold
TABLE_LENGTHS := 0.15 0.5 1 2

.PHONY: all netlists layout tables check-tables signoff test unit clean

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

# Sweep every device at every corner into tests/cases/tables
tables:
	for device in $(TABLE_DEVICES); do for corner in $(TABLE_CORNERS); do \
	    tclsh bin/cumsize table -device $$device -L {$(TABLE_LENGTHS)} -corner $$corner || exit 1; \
	done; done

# Regenerate one committed table and compare it
check-tables:
	@rm -rf build/tables
	tclsh bin/cumsize table -device sky130_fd_pr__nfet_01v8 -L {$(TABLE_LENGTHS)} -corner tt -out build/tables
	@cmp build/tables/sky130_fd_pr__nfet_01v8.tt.tsv tests/cases/tables/sky130_fd_pr__nfet_01v8.tt.tsv \
	    || { echo "check-tables: the regenerated tt table of nfet_01v8 differs from the committed one"; exit 1; }
	@echo "check-tables: the tt table of nfet_01v8 matches the committed one"

signoff: all
	signoff run signoff/ldo.toml
	signoff run signoff/bootsw.toml

unit:
	tclsh tests/all.tcl

test: unit check-tables signoff

clean:
	rm -rf build
