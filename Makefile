# Rhisp: netlists, layouts and sign-off

KIT     ?= sky130
KITS    := sky130 sg13g2
RHISP   := bin/rhisp
MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all views gen gds test check signoff-% response-% phases-% corners-% own-checks-sg13g2 clean

# kits whose block has its LO generator, and so a phase bench
GENERATOR_KITS := sky130

all: signoff-$(KIT) response-$(KIT) $(if $(filter $(KIT),$(GENERATOR_KITS)),phases-$(KIT)) corners-$(KIT)

# rewrite the committed views: device figures, sizing, prediction, netlists, layout script and benches
views:
	$(RHISP) characterise $(KIT)
	$(RHISP) size $(KIT)
	$(RHISP) predict $(KIT)
	$(RHISP) netlist $(KIT)
	$(RHISP) layout $(KIT)
	$(RHISP) bench $(KIT)
	$(if $(filter $(KIT),$(GENERATOR_KITS)),$(RHISP) bench $(KIT) --name phases)

# fresh copies for the sign-off's comparison with the committed ones
GEN_sky130 = devices.tcl npath4.sizing.tcl npath4.prediction.tcl npath4.spice npath4.tcl response.sp phases.sp
GEN_sg13g2 = devices.tcl npath4.sizing.tcl npath4.prediction.tcl npath4.spice npath4.tcl response.sp
gen: $(addprefix build/$(KIT)/gen/,$(GEN_$(KIT)))

build/%/gen/devices.tcl: views/%/npath4.search.tcl signoff/npath4_%.limits.toml rhisp/*.tcl
	$(RHISP) characterise $* --out $@

build/%/gen/npath4.sizing.tcl: views/%/npath4.search.tcl views/%/devices.tcl signoff/npath4_%.limits.toml rhisp/*.tcl
	$(RHISP) size $* --out $@

build/%/gen/npath4.prediction.tcl: views/%/devices.tcl views/%/npath4.sizing.tcl views/%/npath4.search.tcl rhisp/*.tcl
	$(RHISP) predict $* --out $@

build/%/gen/npath4.spice: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) netlist $* --out $@

build/%/gen/phases.sp: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) bench $* --name phases --out $@

build/%/gen/npath4.tcl: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) layout $* --out $@

build/%/gen/response.sp: views/%/npath4.sizing.tcl rhisp/*.tcl
	$(RHISP) bench $* --out $@

# the layout, from the committed script; a fault's patch to the script rebuilds only this
gds: build/$(KIT)/npath4.gds

build/%/npath4.gds: layout/%/npath4.tcl
	mkdir -p build/$*
	magic -dnull -noconsole -rcfile $(MAGICRC_$*) $< </dev/null >build/$*/magic.log 2>&1 \
		|| { tail -n 20 build/$*/magic.log; exit 1; }
	test -s $@

.SECONDEXPANSION:
signoff-%: build/%/npath4.gds $$(addprefix build/$$*/gen/,$$(GEN_$$*))
	signoff run signoff/npath4_$*.toml

# the response bench at the typical corner, with all that it prints; rows
# that are still open make sim exit 1, so only a run with no figures fails
response-%: build/%/npath4.gds
	signoff sim signoff/npath4_$*.toml response --corner tt --samples 0 >build/$*/response_tt.log 2>&1; \
		cat build/$*/response_tt.log
	grep -q '^response tt: .*loss_db=' build/$*/response_tt.log

# the phase bench on the extracted block at every corner and 30 mismatch
# samples at tt and at ff_cold, where the gap is least; fails when a gap at
# the switch threshold is not positive
phases-%: build/%/npath4.gds
	signoff extract signoff/npath4_$*.toml npath4
	$(RHISP) phases $* --sample-corner "tt ff_cold" --netlist build/extracted/npath4.spice

# the response bench on the layout extracted at each corner's wiring style
# with wiring resistance; fails unless loss, bandwidth, peak and LO power
# hold their rows at every corner or stand as listed misses in signoff/pending
corners-%: build/%/npath4.gds
	$(RHISP) corners $*

# the layout checks that the sign-off leaves out on ihp-sg13g2: Magic's DRC
# with all of the kit's rules, and the kit's KLayout LVS deck against the
# committed netlist; both run, and either one failing fails the target
own-checks-sg13g2: build/sg13g2/npath4.gds cells/sg13g2/npath4.spice
	status=0; \
	$(RHISP) drc sg13g2 || status=1; \
	$(RHISP) lvs sg13g2 || status=1; \
	exit $$status

test:
	tclsh tests/run.tcl

check: test
	status=0; for kit in $(KITS); do \
		$(MAKE) --no-print-directory signoff-$$kit || status=1; \
	done; \
	for kit in $(GENERATOR_KITS); do \
		$(MAKE) --no-print-directory phases-$$kit || status=1; \
	done; \
	for kit in $(KITS); do \
		$(MAKE) --no-print-directory corners-$$kit || status=1; \
	done; \
	$(MAKE) --no-print-directory own-checks-sg13g2 || status=1; \
	exit $$status

clean:
	rm -rf build
