MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DESIGN := design/ldo.tcl
SIZES := design/ldo.sizes.tcl
SIZED := build/design/ldo.sizes.tcl
CELLS := ldo ldo_pass ldo_divider ldo_bias ldo_first ldo_second ldo_trec ldo_compensation
DRAWN := ldo_pass ldo_divider
PACKAGE := $(wildcard tcl/ldosizer/*.tcl)
GMID_LENGTHS := 0.5 0.6 0.8 1 2 4
GMID_TABLES := $(foreach device,nfet pfet,$(GMID_LENGTHS:%=build/gmid/$(device)_%.tsv))

.PHONY: all gmid sizes netlist layout check-guard-ring test clean

all: gmid sizes netlist layout

gmid: $(GMID_TABLES)

build/gmid/nfet_%.tsv: gmid/nfet.sp $(PACKAGE) bin/ldo-sizer
	bin/ldo-sizer table nfet $* $@

build/gmid/pfet_%.tsv: gmid/pfet.sp $(PACKAGE) bin/ldo-sizer
	bin/ldo-sizer table pfet $* $@

# The sizer's copy is built beside the committed sizes, which signoff's
# rebuilt check compares with it.
sizes: $(SIZED)

$(SIZED): $(DESIGN) $(GMID_TABLES) gmid/passives.sp gmid/pass_finger.sp gmid/pass_small_signal.sp $(PACKAGE) bin/ldo-sizer
	bin/ldo-sizer size $(DESIGN) --out $@

netlist: $(CELLS:%=build/cells/%.spice)

$(CELLS:%=build/cells/%.spice) &: $(SIZES) $(PACKAGE) bin/ldo-sizer
	bin/ldo-sizer netlist $(SIZES) --out build/cells

layout: $(DRAWN:%=build/gds/%.gds)

# Magic exits 0 when a script fails, so the old GDS is removed first and a
# missing one afterwards is the failure.
build/gds/%.gds: layout/%.tcl $(SIZES) $(PACKAGE)
	@mkdir -p build/gds build/layout/$*
	@rm -f $@
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1 \
		|| { tail -n 30 magic.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

check-guard-ring: build/gds/ldo_pass.gds
	$(PYTHON_EXE) layout/guard_ring.py build/gds/ldo_pass.gds

test: all
	tclsh tests/all.tcl
	signoff run signoff/ldo.toml

clean:
	rm -rf build
