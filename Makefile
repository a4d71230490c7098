PDK_ROOT ?= /opt/pdk
comma := ,
space := $(empty) $(empty)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := delay_cell

.PHONY: layout gds
layout: $(CELLS:%=build/mag/%.mag)
gds: $(CELLS:%=build/gds/%.gds)

# drawing scripts write into LAYOUT_DIR; the committed mag/*.mag are their output
build/mag/%.mag: mag/%.tcl mag/draw.tcl data/size/ring4.csv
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

# predictions and written views of the committed sizes from the committed fits and the gate's
# verdicts; the committed copies are compared with these by signoff/delay_cell.toml. bin/andelay
# exits 1 when every row that misses a sizing limit is in signoff/pending, which passes here; an
# unlisted miss (3) or a sizes table it can't evaluate (2) fails
.PHONY: size search point
size: build/gate/verdicts.csv
	rm -rf build/size
	@mkdir -p build
	bin/andelay size -design data/size/ring4.csv -fits data/fits -gate build/gate/verdicts.csv -out build/size \
		-listed signoff/pending >build/size.txt; status=$$?; cat build/size.txt; \
		case $$status in 0) ;; 1) echo "size: every miss is listed in signoff/pending" ;; \
		*) echo "size failed with status $$status"; exit 1 ;; esac

# the sizing search that chose the committed sizes, about 25 minutes of one Tcl process, so outside
# CI (andelay:size_search); it fails when it chooses other sizes than data/size/ring4.csv holds.
# Its choice misses where the committed sizes miss, so a miss listed for make size passes here too
search: build/gate/verdicts.csv
	rm -rf build/search
	@mkdir -p build
	bin/andelay size -fits data/fits -gate build/gate/verdicts.csv -out build/search -listed signoff/pending \
		>build/search.txt; status=$$?; cat build/search.txt; \
		case $$status in 0|1) ;; *) echo "search failed with status $$status"; exit 1 ;; esac; \
		diff data/size/ring4.csv build/search/data/size/ring4.csv || \
		{ echo "search: the search chose other sizes than data/size/ring4.csv"; exit 1; }

build/gate/verdicts.csv:
	$(MAKE) --no-print-directory check-model

# the written ring4 in ngspice at tt 27 C against the prediction; a listed miss passes here
point:
	@mkdir -p build
	bin/andelay point -corner tt_27c -dir build/point -listed signoff/pending >build/point.txt; status=$$?; \
		cat build/point.txt; case $$status in 0|1) ;; *) echo "point failed with status $$status"; exit 1 ;; esac

.PHONY: signoff test clean
# the main job: size the ring from the fits, draw the delay cell from the sizes and sign it off
signoff: size layout gds fits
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

# the bias loop's step at every corner, the ring's power-up at both supply ends and its slow
# power-up at sf_0c
.PHONY: bias starts
bias:
	@mkdir -p build
	bin/andelay bias -dir build/bias -listed signoff/pending >build/bias.txt; status=$$?; \
		cat build/bias.txt; case $$status in 0|1) ;; *) echo "bias failed with status $$status"; exit 1 ;; esac

# the start matrix: ten corners, four supplies, both ends of the control range and the current for
# 100 MHz, each after a 1 us and a 20 us ramp and from the .op (360 runs, outside CI for its time)
starts:
	@mkdir -p build
	bin/andelay bias -starts -dir build/starts -listed signoff/pending >build/starts.txt; status=$$?; \
		cat build/starts.txt; case $$status in 0|1) ;; *) echo "starts failed with status $$status"; exit 1 ;; esac

# the written ring4 in ngspice at the ten corners against the predictions; listed misses pass here
.PHONY: verify
verify:
	@mkdir -p build
	bin/andelay verify -dir build/verify -listed signoff/pending >build/verify.txt; status=$$?; \
		cat build/verify.txt; case $$status in 0|1) ;; *) echo "verify failed with status $$status"; exit 1 ;; esac

# pushing by the specification at the ten corners, about 400 s of ngspice per corner, outside CI
# the delay equation where it was not tuned: two further designs of the search space
# (tests/cases/designs), each sized from its table and run at three corners at both ends of its
# control range and for 100 MHz against its own predictions; listed misses pass here. About seven
# minutes on two cores, so outside CI (andelay:verify_designs)
DESIGNS := wide long
.PHONY: verify-designs
verify-designs: build/gate/verdicts.csv
	@mkdir -p build/designs
	@# a further design's misses of the sizing limits are not the ring's, so status 1 passes; 2 fails
	@for design in $(DESIGNS); do \
		bin/andelay size -design tests/cases/designs/$$design.csv -fits data/fits -gate build/gate/verdicts.csv \
			-out build/designs/$$design >build/designs/$$design.txt; status=$$?; \
		case $$status in 0|1) ;; *) cat build/designs/$$design.txt; exit 1 ;; esac; \
		grep -E '^(control range|at tt 27)' build/designs/$$design.txt; \
		bin/andelay verify -from build/designs/$$design -tag $$design -corners ss_0c,tt_0c,ff_85c \
			-dir build/verify-designs/$$design -listed signoff/pending >build/designs/$$design-verify.txt; status=$$?; \
		cat build/designs/$$design-verify.txt; case $$status in 0|1) ;; *) exit 1 ;; esac; \
	done

.PHONY: verify-pushing
verify-pushing:
	@mkdir -p build
	bin/andelay verify -pushing -dir build/verify-pushing -listed signoff/pending >build/verify-pushing.txt; \
		status=$$?; cat build/verify-pushing.txt; case $$status in 0|1) ;; *) exit 1 ;; esac

# the jitter bench on the schematic ring (doc/jitter.md): the ten corners and tt 27 C, with the
# parts, TS halved and the pair halves following their noise at tt 27 C, seeds 1 to 4 pooled at
# tt 27 C and at the corner of largest sigma at seed 1, outside CI for its time
# (andelay:jitter_corners). CI runs jitter-ci, tt 27 C and the two corners with the largest
# predicted jitter. Both keep stdout and stderr in their record, whose last line is the verdict.
# A listed miss passes here
JITTER_CORNERS := tt_27c,tt_0c,tt_85c,ss_0c,ss_85c,ff_0c,ff_85c,fs_0c,fs_85c,sf_0c,sf_85c
.PHONY: jitter jitter-ci jitter-share jitter-floor
jitter:
	@mkdir -p build
	bin/andelay jitter -corners $(JITTER_CORNERS) -parts tt_27c -bias-parts tt_27c -halving tt_27c -pooled tt_27c -pool-worst 1 \
		-following tt_27c -dir build/jitter -listed signoff/pending >build/jitter.txt 2>&1; status=$$?; \
		cat build/jitter.txt; case $$status in 0|1) ;; *) echo "jitter failed with status $$status"; exit 1 ;; esac

jitter-ci:
	@mkdir -p build
	bin/andelay jitter -corners tt_27c -worst 2 -parts tt_27c -halving tt_27c -dir build/jitter-ci \
		-listed signoff/pending >build/jitter-ci.txt 2>&1; status=$$?; cat build/jitter-ci.txt; \
		case $$status in 0|1) ;; *) echo "jitter failed with status $$status"; exit 1 ;; esac

# the vbp filter alone on the sizes before the resize (tests/cases/designs/filter_only.csv), at
# tt 27 C with the stage, tail and bias parts and the bias cell's two paths (doc/ring4.md, Levers)
LEVER_NETLISTS := $(subst $(space),$(comma),$(foreach cell,delay_cell tail_mirror bias_cell ring4,build/lever/netlist/$(cell).spice))
.PHONY: jitter-lever
jitter-lever: build/gate/verdicts.csv
	rm -rf build/lever
	@mkdir -p build
	bin/andelay size -design tests/cases/designs/filter_only.csv -fits data/fits -gate build/gate/verdicts.csv \
		-out build/lever >build/lever-size.txt; status=$$?; \
		case $$status in 0|1) ;; *) cat build/lever-size.txt; exit 1 ;; esac
	bin/andelay jitter -corners tt_27c -parts tt_27c -bias-parts tt_27c -no-unloaded -netlists $(LEVER_NETLISTS) \
		-predictions build/lever/data/size/prediction.csv -dir build/jitter-lever -listed signoff/pending \
		>build/jitter-lever.txt 2>&1; status=$$?; cat build/jitter-lever.txt; \
		case $$status in 0|1) ;; *) echo "jitter-lever failed with status $$status"; exit 1 ;; esac

# the pfet sources' share of the period jitter at tt 27 C: the nfet and the pfet sources alone
# and all of them, seeds 1 to 4 each, without the unloaded and floor runs (doc/jitter.md)
jitter-share:
	@mkdir -p build
	bin/andelay jitter -corners tt_27c -no-unloaded -no-floor -share tt_27c -dir build/jitter-share \
		-listed signoff/pending >build/jitter-share.txt 2>&1; status=$$?; cat build/jitter-share.txt; \
		case $$status in 0|1) ;; *) echo "jitter-share failed with status $$status"; exit 1 ;; esac

# the floor at sf 0 C, where it was largest, with the largest step at TS, TS/2 and TS/4 and with
# reltol 1e-4, each read on cubic and on linear crossings (doc/jitter.md)
jitter-floor:
	@mkdir -p build
	bin/andelay jitter -corners sf_0c -no-unloaded -floor-study sf_0c -dir build/jitter-floor \
		-listed signoff/pending >build/jitter-floor.txt 2>&1; status=$$?; cat build/jitter-floor.txt; \
		case $$status in 0|1) ;; *) echo "jitter-floor failed with status $$status"; exit 1 ;; esac
