# pukres: benches, tests and sign-off
CONFIG := signoff/pukres.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
SIM := signoff sim $(CONFIG)
TONE_DIR = build/signoff/pukres.sim.tone/spec/tone/$(CORNER)
TONE_ARGS ?=
TONE_SETTLE ?= 128
TONE_WINDOW ?= 512
TONE_PLOT ?= doc/plots/tone_$(CORNER).png

.PHONY: all tone test pytest signoff pending gds layout_plots bank resonator_q resonator_hd resonator_range tuning qtune noise cmfb comparator dac resonator idle op sndr startup corners crossings comparator_offset clean

all: tone

# main job: the transistor tone run, its recovered amplitude and spectrum
# signoff sim exits non-zero while the agreement row has no model to compare with, so the run is
# judged by the bench's own figures: error_db is printed only once the transient has worked.
tone: gds
	-PUKRES_TONE_ARGS="$(TONE_ARGS) --settle $(TONE_SETTLE) --window $(TONE_WINDOW)" $(SIM) tone --corner $(CORNER)
	@grep -q '^error_db = ' $(TONE_DIR)/command.log || { echo "tone: the transistor run gave no tone figure" >&2; exit 1; }
	$(PYTHON) tools/spectrum.py $(TONE_DIR)/tone_bits.txt $(TONE_PLOT) $(TONE_SETTLE) $(TONE_WINDOW)

# what CI runs
test: pytest pending gds signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the modulator and each drawn block alone, side by side, each run's output kept together
signoff: gds
	$(MAKE) --no-print-directory -j 3 --output-sync=target signoff-pukres $(DRAWN:%=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

# drawn blocks: each GDS from its Magic script, and the modulator's netlist of it
# signoff extracts every finger and unit as a device of its own; the modulator's benches
# simulate the same extraction with parallel devices merged (tools/merge_parallel.py).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pukres_resonator pukres_capbank
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

gds: $(GDS) $(MERGED)

# The resonator's own configuration simulates the merged netlist too, so it extracts without it.
EXTRACT_VARS_pukres_resonator := -D merged=

build/merged/%.spice: build/gds/%.gds cells/%.spice tools/merge_parallel.py
	signoff extract signoff/$*.toml $* $(EXTRACT_VARS_$*)
	$(PYTHON) tools/merge_parallel.py build/extracted/$*.spice $@

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log >&2; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log >&2; echo "$<: no GDS written" >&2; exit 1; }

# layout pictures for the README (klayout's Python)
layout_plots: gds
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/layout_png.py build/gds/$$cell.gds doc/plots/layout_$$cell.png; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# one bench at one corner
# The resonator and op benches probe devices by their schematic names, so they run on the schematic.
tuning qtune noise cmfb comparator dac gmin idle: gds
	$(SIM) $@ --corner $(CORNER)

resonator: gds
	$(SIM) $@ --corner $(CORNER) --schematic

op: gds
	$(SIM) op --corner ss_cold --schematic

bank: gds
	signoff sim signoff/pukres_capbank.toml bank --corner $(CORNER)

resonator_q resonator_hd: gds
	signoff sim signoff/pukres_resonator.toml $@ --corner $(CORNER)

# gm1 and gm2 at 2 MHz to 1.0 V on the drawn resonator, 12 mismatch samples, outside CI
resonator_range: gds
	signoff sim records/resonator_records.toml resonator_range --corner tt,ss_cold --samples 12

# the sizing loop's SNDR with the resonator's and the DAC's measured large-signal effects, at tt:
# gm1 and gm2 from their 2 MHz runs on the drawn resonator, node 1 and the DAC from their benches
sndr_budget: gds
	signoff sim records/resonator_records.toml resonator_range --corner tt
	$(SIM) resonator --corner tt --schematic
	$(SIM) dac --corner tt
	$(PYTHON) tools/sndr_budget.py --shapes build/signoff/resonator_records.sim.resonator_range/spec/resonator_range/tt \
	  build/signoff/pukres.sim.resonator/spec/resonator/tt build/signoff/pukres.sim.dac/spec/dac/tt

# in-band SNDR of the transistor loop at 2.004 and 2.000 MHz, about an hour each, outside CI;
# SNDR_ARGS=--schematic runs the schematic
SNDR_ARGS ?=
sndr: gds
	signoff sim records/pukres_records.toml sndr --corner $(CORNER) $(SNDR_ARGS) & \
	signoff sim records/pukres_records.toml sndr_2000 --corner $(CORNER) $(SNDR_ARGS); \
	second=$$?; wait $$! && test $$second -eq 0

# the core from power-up and from the resonator's latched state, about 20 min a run, outside CI
startup: gds
	signoff sim records/pukres_records.toml startup --corner tt,ss_cold,ff_hot -j 3
	signoff sim records/pukres_records.toml startup_latch --corner tt,ss_cold,ff_hot -j 3

# comparator offset and hysteresis referred to node 2, with mismatch samples, outside CI
comparator_offset: gds
	signoff sim records/pukres_records.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 5

# block benches, tuning, Q and tone at the crossings of the specification's ranges, outside CI
# Rows that miss there make signoff sim exit non-zero; the table records them, and a run that
# printed no figure fails the target.
# The full tuning sweep runs where it finishes within signoff's 30 minutes; at -40 C with res and
# cap low it needs gmin stepping at every code, so tuning_ends covers both ends everywhere.
CROSSINGS := ff_lowv_hot,ss_highv_cold,ss_fastrc_cold,ff_fastrc_cold,ff_slowrc_hot,ss_slowrc_hot
CROSSINGS_TUNING := ff_lowv_hot,ss_highv_cold,ff_slowrc_hot,ss_slowrc_hot
CROSSING_BENCHES := comparator dac gmin resonator cmfb noise tuning_ends qtune tone
crossings: gds
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim records/crossings.toml $$bench --corner $(CROSSINGS) -j 6 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1; echo "$$bench: signoff sim exit $$?"; done
	signoff sim records/crossings.toml tuning --corner $(CROSSINGS_TUNING) -j 4 --out build/crossings/tuning \
	  > build/crossings/tuning.log 2>&1; echo "tuning: signoff sim exit $$?"
	$(PYTHON) tools/crossings.py build/crossings $(CROSSINGS) $(CROSSING_BENCHES) tuning=$(CROSSINGS_TUNING) > doc/crossings.md

# every bench at the three corners, for the records in the README
corners: gds
	for c in tt ss_cold ff_hot; do for b in tuning qtune noise cmfb tone; do $(SIM) $$b --corner $$c; done; done

clean:
	rm -rf build
