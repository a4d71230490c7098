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

# device sweeps at every corner and their fits; data/fits holds the committed copy
.PHONY: fits
fits:
	rm -rf build/fits build/characterise
	bin/andelay characterise -out build/fits -dir build/characterise

# the hand model of the committed fits against ngspice at every corner. bin/andelay exits 1 when
# every missed region is a row of signoff/pending, which passes here; an unlisted miss (3) or a
# run that cannot be read (2) fails
.PHONY: check-model
check-model:
	rm -rf build/gate build/check-model
	@mkdir -p build
	bin/andelay check-model -fits data/fits -out build/gate -dir build/check-model -listed signoff/pending \
		>build/check-model.txt; status=$$?; cat build/check-model.txt; \
		case $$status in 0) ;; 1) echo "check-model: every miss is listed in signoff/pending" ;; \
		*) echo "check-model failed with status $$status"; exit 1 ;; esac

.PHONY: signoff test clean
# main job until sizing exists: build the delay cell and sign it off
signoff: layout gds fits
	signoff run signoff/delay_cell.toml

test:
	bash tests/run

clean:
	rm -rf build

# hand-sizing and start-up trials on the schematic, not part of sign-off
.PHONY: trials
trials:
	rm -rf build/trials
	@mkdir -p build
	@# no pipe into tee, so a failed trial fails make
	bin/andelay trials benches/trials.csv -dir build/trials >build/trials.txt; status=$$?; \
		cat build/trials.txt; exit $$status
