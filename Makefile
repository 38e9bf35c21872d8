# Rhisp: netlists, layouts and sign-off

KIT     ?= sky130
KITS    := sky130
RHISP   := bin/rhisp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all views gen gds test check signoff-% clean

all: signoff-$(KIT)

# rewrite the committed netlist and layout script from the sizing file
views:
	$(RHISP) netlist $(KIT)
	$(RHISP) layout $(KIT)

# fresh copies for the sign-off's comparison with the committed ones
gen: build/$(KIT)/gen/npath4.spice build/$(KIT)/gen/npath4.tcl

build/%/gen/npath4.spice: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) netlist $* --out $@

build/%/gen/npath4.tcl: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) layout $* --out $@

# the layout, from the committed script; a fault's patch to the script rebuilds only this
gds: build/$(KIT)/npath4.gds

build/sky130/npath4.gds: layout/sky130/npath4.tcl
	mkdir -p build/sky130
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/sky130/magic.log 2>&1 \
		|| { tail -n 20 build/sky130/magic.log; exit 1; }
	test -s $@

signoff-%: build/%/npath4.gds build/%/gen/npath4.spice build/%/gen/npath4.tcl
	signoff run signoff/npath4_$*.toml

test:
	tclsh tests/run.tcl

check: test
	status=0; for kit in $(KITS); do $(MAKE) --no-print-directory signoff-$$kit || status=1; done; exit $$status

clean:
	rm -rf build
