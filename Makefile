# pukres: benches, tests and sign-off
CONFIG := signoff/pukres.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
TONE_DIR = build/signoff/pukres.sim.tone/spec/tone/$(CORNER)
TONE_ARGS ?=
TONE_SETTLE ?= 128
TONE_WINDOW ?= 512
TONE_PLOT ?= doc/plots/tone_$(CORNER).png

.PHONY: all tone test pytest signoff pending tuning qtune noise cmfb comparator dac resonator idle op sndr corners crossings comparator_offset clean

all: tone

# main job: the transistor tone run, its recovered amplitude and spectrum
# signoff sim exits non-zero while the agreement row has no model to compare with, so the run is
# judged by the bench's own figures: error_db is printed only once the transient has worked.
tone:
	-PUKRES_TONE_ARGS="$(TONE_ARGS) --settle $(TONE_SETTLE) --window $(TONE_WINDOW)" $(SIM) tone --corner $(CORNER)
	@grep -q '^error_db = ' $(TONE_DIR)/command.log || { echo "tone: the transistor run gave no tone figure" >&2; exit 1; }
	$(PYTHON) tools/spectrum.py $(TONE_DIR)/tone_bits.txt $(TONE_PLOT) $(TONE_SETTLE) $(TONE_WINDOW)

# what CI runs
test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# one bench at one corner
tuning qtune noise cmfb comparator dac resonator gmin idle:
	$(SIM) $@ --corner $(CORNER)

op:
	$(SIM) op --corner ss_cold

# in-band SNDR of the transistor loop, about an hour a corner, outside CI
sndr:
	signoff sim records/pukres_records.toml sndr --corner $(CORNER)

# comparator offset and hysteresis referred to node 2, with mismatch samples, outside CI
comparator_offset:
	signoff sim records/pukres_records.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 5

# block benches, tuning, Q and tone at the crossings of the specification's ranges, outside CI
# Rows that miss there make signoff sim exit non-zero; the table records them, and a run that
# printed no figure fails the target.
# The full tuning sweep runs where it finishes within signoff's 30 minutes; at -40 C with res and
# cap low it needs gmin stepping at every code, so tuning_ends covers both ends everywhere.
CROSSINGS := ff_lowv_hot,ss_highv_cold,ss_fastrc_cold,ff_fastrc_cold,ff_slowrc_hot,ss_slowrc_hot
CROSSINGS_TUNING := ff_lowv_hot,ss_highv_cold,ff_slowrc_hot,ss_slowrc_hot
CROSSING_BENCHES := comparator dac gmin resonator cmfb noise tuning_ends qtune tone
crossings:
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim records/crossings.toml $$bench --corner $(CROSSINGS) -j 6 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1; echo "$$bench: signoff sim exit $$?"; done
	signoff sim records/crossings.toml tuning --corner $(CROSSINGS_TUNING) -j 4 --out build/crossings/tuning \
	  > build/crossings/tuning.log 2>&1; echo "tuning: signoff sim exit $$?"
	$(PYTHON) tools/crossings.py build/crossings $(CROSSINGS) $(CROSSING_BENCHES) tuning=$(CROSSINGS_TUNING) > doc/crossings.md

# every bench at the three corners, for the records in the README
corners:
	for c in tt ss_cold ff_hot; do for b in tuning qtune noise cmfb tone; do $(SIM) $$b --corner $$c; done; done

clean:
	rm -rf build
