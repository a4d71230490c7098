PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := delay_cell

.PHONY: layout gds
layout: $(CELLS:%=build/mag/%.mag)
gds: $(CELLS:%=build/gds/%.gds)

# drawing scripts write into LAYOUT_DIR; the committed mag/*.mag are their output
build/mag/%.mag: mag/%.tcl mag/draw.tcl
	mkdir -p build/mag
	LAYOUT_DIR=build/mag $(MAGIC) mag/$*.tcl </dev/null >build/mag/$*.out 2>&1 || { cat build/mag/$*.out; exit 1; }
	test -s $@

build/gds/%.gds: mag/%.mag mag/write_gds.tcl
	mkdir -p build/gds
	CELL=$* $(MAGIC) mag/write_gds.tcl </dev/null >build/gds/$*.out 2>&1 || { cat build/gds/$*.out; exit 1; }
	test -s $@

.PHONY: signoff test clean
# main job until sizing exists: build the delay cell and sign it off
signoff: layout gds
	signoff run signoff/delay_cell.toml

test:
	bash tests/run

clean:
	rm -rf build

# hand-sizing trials on the schematic ring with ideal tails (not part of sign-off)
TRIALS := tt_27c:iss=140u tt_27c:iss=80u tt_27c:iss=250u ss_0c:iss=170u ss_0c:iss=170u,cload=100f \
	tt_27c:hold_high=0
.PHONY: trials
trials:
	@rm -rf build/trials && mkdir -p build/trials
	@for trial in $(TRIALS); do \
		corner=$${trial%%:*}; set=$${trial#*:}; \
		echo "$$corner $$set" >build/trials/$$corner-$$set.txt; \
		bin/andelay bench benches/ring_trial.sp -figures f_mhz,start,swing -corner $$corner -set $$set \
			-dir build/trials/$$corner-$$set >>build/trials/$$corner-$$set.txt 2>&1 & \
	done; \
	bin/andelay bench benches/kit_op.sp -corner tt_27c -dir build/trials/kit_op \
		-figures vgs_pair,vsw,vth_load,gm_load,cgg_load,cdb_load,vth_pair,gm_pair,gds_pair,cgg_pair,cdb_pair,cgg_cap_high,cgg_cap_low \
		>build/trials/kit_op.txt 2>&1; \
	wait; cat build/trials/*.txt
