SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

CELLS := inv_1 tap dly_nand2_1 dly_inv_4 tdc_samp_dff_1 fill_1 fill_4
# cells with Liberty and Verilog; the sampler's come with its sequential arcs
MODEL_CELLS := $(filter-out tdc_samp_dff_1,$(CELLS))
JOBS ?= $(shell nproc)
BEADLINE := build/cmake/beadline
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tool layouts stream views lef-views lib-views extract lib lib-write char-benchmark check test signoff sizings twins stage-mc stage-loads stage-sizings sampler sampler-sizings sampler-sizing-study sampler-offset sampler-offset-kit block stack3 block-picture block-hops block-extract tap-wiring clean

all: layouts stream

tool: $(BEADLINE)

$(BEADLINE): CMakeLists.txt $(wildcard src/*.cpp src/*.hpp) tests/CMakeLists.txt $(wildcard tests/*.cpp)
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/cmake -j $(JOBS)
	touch $@

# the generator writes under build/, and the stream script reads the committed layout
define cell_rules
build/cells/$(1)/$(1).mag: cells/$(1)/$(1).slice tech/template.toml $(BEADLINE)
	@mkdir -p $$(@D)
	$(BEADLINE) -t tech/template.toml -o $$@ $$<

build/cells/$(1)/$(1).lef build/gds/$(1).gds &: cells/$(1)/$(1).mag tech/stream.tcl
	@mkdir -p build/cells/$(1) build/gds
	CELL=$(1) $(MAGIC) tech/stream.tcl </dev/null >build/stream_$(1).log 2>&1 || { cat build/stream_$(1).log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

layouts: $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).mag)

stream: $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).lef)

views: layouts
	for cell in $(CELLS); do cp build/cells/$$cell/$$cell.mag cells/$$cell/$$cell.mag; done
	$(MAKE) lef-views
	$(MAKE) lib lib-views

lef-views: stream
	for cell in $(CELLS); do cp build/cells/$$cell/$$cell.lef cells/$$cell/$$cell.lef; done

lib-views:
	mkdir -p lib
	cp build/lib/beadline__*.lib lib/
	for cell in $(MODEL_CELLS); do cp build/cells/$$cell/$$cell.v cells/$$cell/$$cell.v; done

# characterisation: netlists from signoff's extraction, tables from ngspice, then Liberty and Verilog
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
CHAR_SOURCES := char/cells.py char/tables.py char/measure.py benches/ngspice.py signoff/beadline.limits.toml \
	$(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)

$(EXTRACTED) &: $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag cells/$(cell)/$(cell).spice) signoff/beadline.toml
	signoff extract signoff/beadline.toml $(CELLS)

extract: $(EXTRACTED)

build/char/measured: $(EXTRACTED) $(CHAR_SOURCES)
	rm -f $@
	python3 char/measure.py --jobs $(JOBS)
	touch $@

lib: build/char/measured
	$(MAKE) --no-print-directory lib-write

lib-write:
	python3 char/write.py

# characterisation time on one core, two and all, each into its own folder
char-benchmark: extract
	for jobs in 1 2 $(JOBS); do python3 char/measure.py --jobs $$jobs --out build/char_benchmark/$$jobs; done

# sizings for the stage bench, and a twin of dly_nand2_1 with EN on a plain pin, extracted with and without
# wire resistance; nand_plain_c is nand_plain under another name
SIZINGS := nand_w084 nand_w110 nand_l025 inv_w100 inv_f3 nand_plain

build/sizings/%.slice: benches/sizings/%.slice
	@mkdir -p $(@D)
	cp $< $@

build/sizings/nand_plain_c.slice: benches/sizings/nand_plain.slice
	@mkdir -p $(@D)
	sed 's/^cell nand_plain$$/cell nand_plain_c/' $< > $@

define sizing_rule
build/sizings/$(1)/$(1).mag: build/sizings/$(1).slice tech/template.toml $(BEADLINE)
	@mkdir -p $$(@D)
	$(BEADLINE) -t tech/template.toml -o $$@ $$<
endef
$(foreach cell,$(SIZINGS) nand_plain_c,$(eval $(call sizing_rule,$(cell))))

sizings: $(foreach cell,$(SIZINGS) nand_plain_c,build/sizings/$(cell)/$(cell).mag)
	signoff extract benches/sizings/sizings.toml $(SIZINGS) nand_plain_c

# sizings of the sampler's D inverter and master latch for its decision-offset Monte Carlo
SAMPLER_SIZINGS := samp_d2 samp_m2 samp_m3 samp_m4

# the LEF is only for the drc and lvs checks of signoff run benches/sampler_sizings/sampler_sizings.toml
define sampler_sizing_rule
build/sampler_sizings/$(1)/$(1).mag: benches/sampler_sizings/$(1).slice tech/template.toml $(BEADLINE)
	@mkdir -p $$(@D)
	$(BEADLINE) -t tech/template.toml -o $$@ $$<

build/sampler_sizings/cells/$(1)/$(1).lef build/sampler_sizings/gds/$(1).gds &: build/sampler_sizings/$(1)/$(1).mag \
		tech/stream.tcl
	@mkdir -p build/sampler_sizings/cells/$(1) build/sampler_sizings/gds
	CELL=$(1) LAYOUT_DIR=build/sampler_sizings BUILD_DIR=build/sampler_sizings $(MAGIC) tech/stream.tcl </dev/null \
		>build/sampler_sizings/stream_$(1).log 2>&1 || { cat build/sampler_sizings/stream_$(1).log; exit 1; }
endef
$(foreach cell,$(SAMPLER_SIZINGS),$(eval $(call sampler_sizing_rule,$(cell))))

sampler-sizings: $(foreach cell,$(SAMPLER_SIZINGS),build/sampler_sizings/$(cell)/$(cell).mag \
		build/sampler_sizings/cells/$(cell)/$(cell).lef)
	signoff extract benches/sampler_sizings/sampler_sizings.toml $(SAMPLER_SIZINGS)

# the offset bench and the sampler bench (tt) on the library's sampler and each sizing, and the table that weighs
# them; the sampler bench takes a netlist only under the library cell's name, so each sizing's is renamed in a copy
SAMPLER_STUDY := tdc_samp_dff_1 $(SAMPLER_SIZINGS)

sampler-sizing-study: sampler-sizings extract benches/tap_wiring.toml stage-mc
	for cell in $(SAMPLER_STUDY); do \
		mkdir -p build/sampler_sizings/$$cell; \
		sed -e "s/^\.subckt $$cell /.subckt tdc_samp_dff_1 /" -e "s/^\.ends $$cell\$$/.ends tdc_samp_dff_1/" \
			build/extracted/$$cell.spice > build/sampler_sizings/$$cell/tdc_samp_dff_1.spice; \
		python3 benches/sampler.py --netlist build/sampler_sizings/$$cell/tdc_samp_dff_1.spice --cell tdc_samp_dff_1 \
			--corner tt --out build/sampler_sizings/$$cell/sampler; \
		python3 benches/sampler_offset.py --netlist build/extracted/$$cell.spice \
			--work build/sampler_sizings/$$cell/offset --no-limit; \
	done
	python3 benches/sampler_sizing.py $(foreach cell,$(SAMPLER_STUDY),--sizing $(cell):$(if $(filter tdc_samp_dff_1,$(cell)),cells/$(cell),benches/sampler_sizings)/$(cell).slice:build/sampler_sizings/$(cell)/offset/sampler_offset.json:build/sampler_sizings/$(cell)/sampler/sampler.json)

# capacitance-only twins of the inverter and the sampler: the committed layout and schematic under the name
# NAME_c, for the stage bench's loads and the tap wiring of the routed block (dly_nand2_1 is extracted so already)
TWINS := dly_inv_4 tdc_samp_dff_1
TWIN_NETLISTS := $(foreach cell,$(TWINS),build/extracted/$(cell)_c.spice)

define twin_rules
build/twins/$(1)_c/$(1)_c.mag: cells/$(1)/$(1).mag
	@mkdir -p $$(@D)
	cp $$< $$@

build/twins/$(1)_c/$(1)_c.spice: cells/$(1)/$(1).spice
	@mkdir -p $$(@D)
	sed -e 's/^\.subckt $(1) /.subckt $(1)_c /' -e 's/^\.ends $(1)$$$$/.ends $(1)_c/' $$< > $$@
endef
$(foreach cell,$(TWINS),$(eval $(call twin_rules,$(cell))))

$(TWIN_NETLISTS) &: $(foreach cell,$(TWINS),build/twins/$(cell)_c/$(cell)_c.mag build/twins/$(cell)_c/$(cell)_c.spice) \
		benches/twins/twins.toml
	signoff extract benches/twins/twins.toml $(foreach cell,$(TWINS),$(cell)_c)

twins: $(TWIN_NETLISTS)

# stage mismatch bench on the library's delay cells with the stand-in load on its taps, checked against the full
# sampler on ten seeds; the comparison of the sizings; and the cost and nominal delay of each tap load
stage-mc: all extract benches/tap_wiring.toml
	python3 benches/stage_mc.py

stage-loads: all extract twins benches/tap_wiring.toml
	python3 benches/stage_loads.py

stage-sizings: all sizings extract benches/tap_wiring.toml
	python3 benches/stage_mc.py --samples 1000 --devices --work build/stage_sizings \
		--sizing base:build/extracted/dly_nand2_1.spice:build/extracted/dly_inv_4.spice \
		--sizing nand_w084:build/extracted/nand_w084.spice:build/extracted/dly_inv_4.spice \
		--sizing nand_w110:build/extracted/nand_w110.spice:build/extracted/dly_inv_4.spice \
		--sizing nand_l025:build/extracted/nand_l025.spice:build/extracted/dly_inv_4.spice \
		--sizing inv_w100:build/extracted/dly_nand2_1.spice:build/extracted/inv_w100.spice \
		--sizing inv_f3:build/extracted/dly_nand2_1.spice:build/extracted/inv_f3.spice \
		--sizing plain_rc:build/extracted/nand_plain.spice:build/extracted/dly_inv_4.spice \
		--sizing plain_c:build/extracted/nand_plain_c.spice:build/extracted/dly_inv_4.spice

# the sampler beside the kit's dfxtp_1, both extracted with wire resistance, at tt and ss
build/extracted/sky130_fd_sc_hd__dfxtp_1.spice: benches/kit/kit.toml
	signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1

sampler: extract build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
	python3 benches/sampler.py --jobs $(JOBS)

# the sampler's decision offset over mismatch against a sensitivity estimate, and the kit's dfxtp_1 on the same
# bench for the manual
sampler-offset: extract benches/tap_wiring.toml
	python3 benches/sampler_offset.py

sampler-offset-kit: extract build/extracted/sky130_fd_sc_hd__dfxtp_1.spice benches/tap_wiring.toml
	python3 benches/sampler_offset.py --netlist build/extracted/sky130_fd_sc_hd__dfxtp_1.spice \
		--work build/sampler_offset_kit --no-limit

# the routed delay line: Yosys elaborates, OpenROAD places and routes, Magic writes the GDS. Router
# violations leave every output written; only a tool error fails the target. stack3 is the three-row
# stack (one measured slice) in build/block/stack3.
BLOCK_CELLS := tap dly_nand2_1 dly_inv_4 tdc_samp_dff_1 inv_1 fill_1 fill_4
BLOCK_VIEWS := $(foreach cell,$(BLOCK_CELLS),cells/$(cell)/$(cell).lef cells/$(cell)/$(cell).mag) \
	$(foreach cell,$(filter $(MODEL_CELLS),$(BLOCK_CELLS)),cells/$(cell)/$(cell).v) block/tdc_samp_dff_1.ports.v

define block_rules
$(1)/delay_line.flat.v: block/delay_line.v block/synth.tcl block/netlist.py $(BLOCK_VIEWS)
	@mkdir -p $(1)
	N=$(2) BLOCK_DIR=$(1) yosys -q -l $(1)/synth.log -c block/synth.tcl >/dev/null
	python3 block/netlist.py $$@ --measured $(2)

$(1)/delay_line.odb $(1)/delay_line.def &: $(1)/delay_line.flat.v block/delay_line.tcl block/wire_total.tcl \
		tech/beadline16_site.lef \
		lib/beadline__tt_025C_1v80.lib $(BLOCK_VIEWS)
	N=$(2) BLOCK_DIR=$(1) THREADS=$(JOBS) openroad -no_init -exit block/delay_line.tcl \
		>$(1)/pnr.log 2>&1 || { tail -n 30 $(1)/pnr.log; exit 1; }

$(1)/delay_line.gds: $(1)/delay_line.def block/def2gds.tcl block/read_def.tcl
	BLOCK_DIR=$(1) $(MAGIC) block/def2gds.tcl </dev/null >$(1)/def2gds.log 2>&1 \
		|| { tail -n 30 $(1)/def2gds.log; exit 1; }
endef
$(eval $(call block_rules,build/block,16))
$(eval $(call block_rules,build/block/stack3,1))

block: build/block/delay_line.gds

stack3: build/block/stack3/delay_line.gds

# routed length of each hop of the chain, by the orientations of the two rows
block-hops: build/block/delay_line.def
	python3 block/hops.py --def $< --out build/block/delay_line.hops.rpt

# the block extracted flat with capacitance only, as sign-off extracts the cells; Magic leaves its .ext
# files in build/block/extract
build/block/delay_line.c.spice: build/block/delay_line.def block/extract.tcl block/read_def.tcl \
		$(foreach cell,$(BLOCK_CELLS),cells/$(cell)/$(cell).mag)
	rm -f $@
	BLOCK_DIR=build/block $(MAGIC) block/extract.tcl </dev/null >build/block/extract.log 2>&1 \
		|| { tail -n 30 build/block/extract.log; exit 1; }
	test -s $@ || { tail -n 30 build/block/extract.log; echo "Magic wrote no $@"; exit 1; }

block-extract: build/block/delay_line.c.spice

# the wiring on each measured tap, less the cells' own pins, for the stage bench
tap-wiring: build/block/delay_line.c.spice build/block/delay_line.def $(TWIN_NETLISTS) build/extracted/dly_nand2_1.spice
	python3 block/tap_wiring.py --out benches/tap_wiring.toml

# the committed picture of the block in the manual
block-picture: build/block/delay_line.gds
	python3 block/picture.py --gds $< --out doc/block_delay_line.png

test: $(BEADLINE) extract twins block-extract
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)
	python3 -m pytest -q -p no:cacheprovider -n $(JOBS) tests/python

signoff: all lib
	signoff run signoff/beadline.toml | tee build/signoff_beadline.txt
	tail -n 1 build/signoff_beadline.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

# every step runs whatever the ones before it did, so that signoff judges the block even when make
# block failed, and any failure fails make check at the end; the block comes first because the
# unit tests read it
CHECK_STEPS := block test lib signoff stage-mc sampler sampler-offset

check:
	@failed=""; for step in $(CHECK_STEPS); do \
		start=$$SECONDS; $(MAKE) --no-print-directory $$step || failed="$$failed $$step"; \
		echo "make $$step took $$((SECONDS - start)) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf build
