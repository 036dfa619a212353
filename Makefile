# tiara-pairs build and sign-off

PYTHON ?= python3
CONFIGS := signoff/primitives.toml signoff/opamp_nmos.toml signoff/opamp_pmos.toml

.PHONY: all build cells schematic signoff tables parts sizing budget floorplan simulated decks offset mc compare parasitics bode tid study crossings test install clean

all: signoff

# write every layout and netlist under build/, and each op-amp's netlist with its supply meshes joined
OPAMPS := opamp_nmos opamp_pmos
build:
	$(PYTHON) -m tiara.build --out build
	for block in $(OPAMPS); do \
		signoff extract signoff/extract/$$block.toml $$block --to build/magic || exit 1; \
		$(PYTHON) -m tiara.netlist.supplies build/magic/$$block.spice build/extracted/$$block.spice || exit 1; \
	done

# characterise the lvt devices and the passives
tables:
	$(PYTHON) -m tiara.sizing.gmid --out build/gmid

# draw and extract an op-amp's primitives at its committed sizes
BLOCK ?= opamp_nmos
BLOCK_WORD := $(if $(filter-out opamp_nmos,$(BLOCK)), BLOCK=$(BLOCK))
parts:
	$(PYTHON) -m tiara.sizing.parts $(BLOCK) --out build/parts/$(BLOCK)

# size an op-amp (BLOCK=opamp_nmos or opamp_pmos) on its parasitic budget and rewrite its committed sizes
# Run it again while it says that the parts were drawn at other sizes. The dual exits 1, because no
# size keeps its tail floor on the threshold-shift grid, and still writes the size it keeps.
sizing: tables parts
	$(PYTHON) -m tiara.sizing $(BLOCK) --tables build/gmid --parts build/parts/$(BLOCK) --write cells/$(BLOCK).toml

# set the sizing's parasitic budget against the extracted op-amp (BLOCK=opamp_nmos or opamp_pmos)
budget: build parts
	commit=$$(git describe --always --dirty --abbrev=7) && \
	$(PYTHON) -m tiara.sizing.extracted $(BLOCK) --write doc/$(BLOCK)_budget.txt --commit $$commit

# write the op-amp's instance table and its picture for the documents
floorplan: build
	commit=$$(git describe --always --dirty --abbrev=7) && \
	$(PYTHON) -m tiara.views.floorplan $(BLOCK) doc/$(BLOCK)_floorplan.rst --commit $$commit && \
	$(PYTHON) -m tiara.views.layout_picture build/gds/$(BLOCK).gds doc/$(BLOCK)_layout.png

# refresh the committed netlists from a build
cells: build
	cp build/cells/*.spice cells/

# rewrite both op-amp schematics from their sizes
schematic:
	$(PYTHON) -m tiara.build --out build opamp_nmos opamp_pmos
	cp build/cells/opamp_nmos.spice build/cells/opamp_pmos.spice cells/

# compare predicted and simulated figures of both op-amps
# signoff sim exits 1 on a missed row, stretch rows included, so only a worse exit stops the comparison.
simulated:
	for block in opamp_nmos opamp_pmos; do \
		signoff sim signoff/$$block.toml ac bias --schematic; \
		[ $$? -le 1 ] || exit 2; \
		$(PYTHON) -m tiara.sizing $$block --tables build/gmid --simulated || exit 1; \
	done

# write the dual's decks from the NMOS op-amp's
decks:
	$(PYTHON) benches/opamp_pmos/decks.py

# run the whole sign-off on each configuration
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# predicted offset spread against 40 samples at tt_room
offset:
	signoff sim signoff/opamp_nmos.toml offset --schematic
	$(PYTHON) -m tiara.sizing opamp_nmos --tables build/gmid --offset

# 500 mismatch samples at every locked corner on the extracted layout, outside CI
# signoff sim takes the schematic of a configuration without a layout, and the page names the netlist
# that the values were taken on.
MC_SAMPLES := 500
MC_OUT := build/mc/$(BLOCK)
JOBS ?= $(shell nproc)
mc: build
	corners=$$($(PYTHON) -m tiara.views.mc corners $(BLOCK)) && \
	run="signoff sim signoff/$(BLOCK).toml offset --samples $(MC_SAMPLES) --corner $$corners -j $(JOBS)" && \
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(MC_OUT) && \
	{ $$run --out $(MC_OUT); status=$$?; } && \
	$(PYTHON) -m tiara.views.mc table $(BLOCK) $(MC_OUT)/spec/values.csv doc/mc_$(BLOCK).rst \
		--samples $(MC_SAMPLES) --commit $$commit --run "$$run" && \
	exit $$status

# every row at every corner on the schematic against the extracted layout (BLOCK=...), outside CI
COMPARE_BENCHES := ac bias offset tid tran
COMPARE_OUT := build/compare/$(BLOCK)
compare: build
	schematic_run="signoff sim signoff/$(BLOCK).toml $(COMPARE_BENCHES) --schematic -j $(JOBS)" && \
	extracted_run="signoff sim signoff/$(BLOCK).toml $(COMPARE_BENCHES) -j $(JOBS)" && \
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(COMPARE_OUT) && \
	{ $$schematic_run --out $(COMPARE_OUT)/schematic; [ $$? -le 1 ]; } && \
	{ $$extracted_run --out $(COMPARE_OUT)/extracted; [ $$? -le 1 ]; } && \
	$(PYTHON) -m tiara.views.compare $(BLOCK) $(COMPARE_OUT)/schematic/spec/values.csv \
		$(COMPARE_OUT)/extracted/spec/values.csv doc/$(BLOCK)_compare.rst --commit $$commit \
		--schematic-run "$$schematic_run" --run "$$extracted_run"

# split the extracted layout's change by kind of parasitic, outside CI
PARASITICS_BENCHES := ac tran
PARASITICS_OUT := build/parasitics/$(BLOCK)
# The dual's tran bench on the netlist without capacitors does not finish within signoff's 30 minutes
# a run at four corners, so it is left out there and the page says so.
PARASITICS_NOT_RUN := $(if $(filter opamp_pmos,$(BLOCK)),no_capacitors:tran)
parasitics: build
	run="signoff sim CONFIG $(PARASITICS_BENCHES) [--schematic] -j $(JOBS)" && \
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(PARASITICS_OUT) && \
	$(PYTHON) -m tiara.views.parasitics netlists $(BLOCK) build/extracted/$(BLOCK).spice $(PARASITICS_OUT)/netlists && \
	for entry in signoff/$(BLOCK).toml:schematic:--schematic \
			$(PARASITICS_OUT)/netlists/couplings.toml:couplings:--schematic \
			$(PARASITICS_OUT)/netlists/no_capacitors.toml:no_capacitors:--schematic \
			$(PARASITICS_OUT)/netlists/no_junctions.toml:no_junctions: \
			signoff/$(BLOCK).toml:extracted: ; do \
		set -- $$(echo "$$entry" | tr : ' '); \
		benches=; \
		for bench in $(PARASITICS_BENCHES); do \
			case " $(PARASITICS_NOT_RUN) " in *" $$2:$$bench "*) ;; *) benches="$$benches $$bench" ;; esac; \
		done; \
		signoff sim $$1 $$benches $${3:-} -j $(JOBS) --out $(PARASITICS_OUT)/$$2; \
		[ $$? -le 1 ] || exit 2; \
	done && \
	$(PYTHON) -m tiara.views.parasitics table $(BLOCK) $(PARASITICS_OUT) doc/$(BLOCK)_parasitics.rst \
		$(foreach item,$(PARASITICS_NOT_RUN),--not-run $(item)) --commit $$commit --run "$$run"

# plot the loop at tt_room and fs_hot
bode:
	signoff sim signoff/opamp_nmos.toml ac --schematic --corner tt_room,fs_hot
	$(PYTHON) -m tiara.views.bode doc/opamp_nmos_bode.png build/signoff/opamp_nmos.sim.ac/spec/ac tt_room fs_hot

# run the threshold-shift grid at every corner and redraw its views
TID_OUT := build/signoff/$(BLOCK).sim.tid
tid:
	run="signoff sim signoff/$(BLOCK).toml tid --schematic -j $(JOBS)" && \
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(TID_OUT) && \
	{ $$run --out $(TID_OUT); status=$$?; } && \
	$(PYTHON) -m tiara.views.tid_map $(BLOCK) $(TID_OUT)/spec/tid doc/$(BLOCK)_tid_table.rst \
		doc/$(BLOCK)_tid.png doc/$(BLOCK)_tid_points.csv --commit $$commit --run "$$run" && \
	exit $$status

# rank both op-amps on the threshold-shift grid of their extracted layouts, outside CI
# Each run's command is written beside its folder for the page. The runs past the grid and at the other
# common mode miss rows by design, so signoff sim's exit 1 goes on to the page.
STUDY_OUT := build/study
study: build
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(STUDY_OUT) && \
	for block in $(OPAMPS); do \
		out=$(STUDY_OUT)/$$block && mkdir -p $$out && \
		run="signoff sim signoff/$$block.toml tid -j $(JOBS)" && echo "$$run" > $$out/grid.run && \
		{ $$run --out $$out/grid; [ $$? -le 1 ]; } && \
		corners=$$($(PYTHON) -m tiara.study corners $$block $$out/grid) && \
		run="signoff sim signoff/$$block.toml tid --corner $$corners $$($(PYTHON) -m tiara.study at past) -j $(JOBS)" && \
		echo "$$run" > $$out/past.run && \
		{ $$run --out $$out/past; [ $$? -le 1 ]; } || exit 2; \
	done && \
	run="signoff sim signoff/opamp_pmos.toml tid $$($(PYTHON) -m tiara.study at vcm) -j $(JOBS)" && \
	echo "$$run" > $(STUDY_OUT)/opamp_pmos/vcm.run && \
	{ $$run --out $(STUDY_OUT)/opamp_pmos/vcm; [ $$? -le 1 ]; } && \
	$(PYTHON) -m tiara.study report $(STUDY_OUT) doc/study.rst --commit $$commit

# run the ac bench at every corner crossing and the start-up, outside CI
# signoff sim exits 1 on a missed row, so the table judges the runs and sets the exit status; the
# placement is written even when it finds no design point, which also exits 1.
CROSSINGS_CONFIG := signoff/crossings/$(BLOCK).toml
CROSSINGS_OUT := build/crossings/$(BLOCK)
CROSSINGS_PAGE := doc/$(if $(filter opamp_nmos,$(BLOCK)),,$(BLOCK)_)crossings
crossings: tables parts
	$(PYTHON) -m tiara.views.crossings config $(BLOCK) $(CROSSINGS_CONFIG)
	run="signoff sim $(CROSSINGS_CONFIG) ac --schematic -j $(JOBS)" && \
	corners=$$($(PYTHON) -m tiara.views.crossings startup $(BLOCK)) && \
	commit=$$(git describe --always --dirty --abbrev=7) && \
	rm -rf $(CROSSINGS_OUT) && \
	{ $$run --out $(CROSSINGS_OUT)/ac; \
	  signoff sim $(CROSSINGS_CONFIG) startup --schematic --corner $$corners -j $(JOBS) --out $(CROSSINGS_OUT)/startup; \
	  $(PYTHON) -m tiara.views.crossings table $(BLOCK) $(CROSSINGS_OUT)/ac/spec/values.csv \
		$(CROSSINGS_OUT)/startup/spec/values.csv $(CROSSINGS_PAGE)_table.rst --commit $$commit --run "$$run"; \
	  status=$$?; } && \
	[ $$status -le 1 ] && \
	{ $(PYTHON) -m tiara.sizing $(BLOCK) --tables build/gmid --jobs $(JOBS) \
		--crossings $(CROSSINGS_OUT)/ac/spec/values.csv > $(CROSSINGS_OUT)/placement.txt; placed=$$?; } && \
	[ $$placed -le 1 ] && \
	{ echo "Generated by make crossings$(BLOCK_WORD) from python -m tiara.sizing $(BLOCK) --crossings at commit $$commit."; echo; \
	  sed -n '/^Predicted against simulated/,$$p' $(CROSSINGS_OUT)/placement.txt | \
		sed '/^Sizing on the model/,/^Placement/{/^Placement/!d}'; \
	} > $(CROSSINGS_PAGE)_placement.txt && \
	cat $(CROSSINGS_PAGE)_placement.txt && \
	exit $$(( status > placed ? status : placed ))

install:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

test: install
	$(PYTHON) -m pytest

clean:
	rm -rf build
