# luncoil: draw the coils, test, and sign off

CARGO ?= cargo
LUNCOIL := target/release/luncoil
COILS := designs/coil.toml $(sort $(wildcard tests/cases/coils/*.toml))
# the cells of signoff/vco.toml: the shipped coil and the five of the inductance proof
VCO_COILS := designs/coil.toml $(addprefix tests/cases/coils/,$(addsuffix .toml,coil_t2w6r50 coil_t2w20r150 coil_t3w10r120 coil_t4w6r100 coil_t5w4r80))
# the sized VCO's coil, drawn beside the test coils but kept out of the model's reference tables
SIZED := designs/vco36.sized.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: coil python-packages layout layout-vco reference views side-table capacitance-table test signoff deck-check luncoil bench-coil bench-sizing devices size FORCE

# the default coil, with its committed views and the inductor3 model
coil: luncoil
	$(LUNCOIL) draw designs/coil.toml
	$(LUNCOIL) model --out models/inductor3.spice

# The filament reference reads GDS with gdstk, which goes into a virtual environment
# of its own because the system's Python may refuse packages from pip.
python-packages:
	@test -x $(PYTHON) || python3 -m venv --system-site-packages $(VENV)
	@$(PYTHON) -c "import numpy" || { echo "$(PYTHON) has no numpy"; exit 1; }
	@$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check gdstk==1.0.3
	@$(PYTHON) -c "import sympy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check sympy==1.14.0

luncoil:
	$(CARGO) build --release --locked

# every coil from source: GDS, own extraction, and the LEF, schematic and model beside the committed ones
layout: luncoil
	@for coil in $(COILS) $(SIZED); do \
		$(LUNCOIL) draw $$coil --gds build/gds --lef build/lef --cells build/cells --extracted build/extracted || exit 1; \
	done
	$(LUNCOIL) model --out build/models/inductor3.spice

# the cells of signoff/vco.toml alone, which its faults rebuild: a fault that moves the
# windings can leave a test coil at the edge of the drawable space without room
layout-vco: luncoil
	@for coil in $(VCO_COILS); do \
		$(LUNCOIL) draw $$coil --gds build/gds --lef build/lef --cells build/cells --extracted build/extracted || exit 1; \
	done
	$(LUNCOIL) model --out build/models/inductor3.spice

# the filament reference: the shipped coil's card, and the sums, impedance solves
# and substrate solves on every coil that the model is fitted to
reference: layout python-packages
	$(MAKE) --no-print-directory build/models/coil_card.spice build/reference/filament_sums.csv \
		build/reference/filament_impedance.csv build/reference/substrate.csv

%/coil_card.spice: FORCE
	@mkdir -p $(dir $@)
	$(PYTHON) verify/neumann.py build/gds/coil.gds --card $@.new >/dev/null
	$(PYTHON) verify/impedance.py build/gds/coil.gds --whole --card $@.loss >/dev/null
	cat $@.loss >> $@.new && rm $@.loss
	$(LUNCOIL) sizes --card designs/coil.toml >> $@.new
	mv $@.new $@

%/filament_impedance.csv %/bar_skin.csv: FORCE
	@mkdir -p $*
	$(PYTHON) verify/loss_tables.py --luncoil $(LUNCOIL) --gds build/gds \
		--coils $*/filament_impedance.csv.new --bars $*/bar_skin.csv.new $(COILS)
	mv $*/filament_impedance.csv.new $*/filament_impedance.csv
	mv $*/bar_skin.csv.new $*/bar_skin.csv

%/substrate.csv: FORCE
	@mkdir -p $(dir $@)
	$(PYTHON) verify/substrate_table.py --luncoil $(LUNCOIL) --gds build/gds --out $@.new $(COILS)
	mv $@.new $@

%/filament_sums.csv: FORCE
	@mkdir -p $(dir $@)
	verify/filament_sums.sh $(PYTHON) $(LUNCOIL) build/gds $(COILS) > $@.new
	mv $@.new $@

# rewrite the committed LEF, schematics and models
views: layout
	@for coil in $(COILS) $(SIZED); do $(LUNCOIL) draw $$coil --gds build/gds --extracted build/extracted || exit 1; done
	$(LUNCOIL) model --out models/inductor3.spice
	$(MAKE) --no-print-directory models/coil_card.spice tests/cases/filament_sums.csv tests/cases/filament_impedance.csv \
		tests/cases/substrate.csv

# the side capacitance of TopMetal2 tracks driven against each other over oxide,
# which Cp's side terms are fitted to: about 5 minutes on 6 workers; neither CI nor
# `make views` runs it, and verify/test_laplace.py solves one of its rows again
side-table: python-packages
	$(PYTHON) verify/side_table.py --out tests/cases/side_capacitance.csv

# the whole differential capacitance of every coil and of the sized VCO's, which Cp
# and the ends' branches are held to: about 10 minutes on 7 workers, so neither CI
# nor `make views` runs it, and verify/test_substrate.py solves the shipped coil's row again
capacitance-table: layout python-packages
	$(PYTHON) verify/substrate_table.py --whole --luncoil $(LUNCOIL) --gds build/gds \
		--out tests/cases/coil_capacitance.csv $(COILS) $(SIZED)

# the first-order tables of the kit's devices at every corner of the VCO's description,
# and the sizing from them; `make views` does not copy either over the committed files
devices: python-packages
	$(PYTHON) verify/device_table.py designs/vco36.toml --out build/models/devices

size: luncoil
	@mkdir -p build/designs
	$(LUNCOIL) size designs/vco36.toml --out build/designs/vco36.sized.toml

FORCE:

test: python-packages
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest discover -s verify -t . -v

# the model against the filament sum on the bench's coils, timed in one run
bench-coil: layout python-packages
	$(CARGO) bench --locked --bench coil_model

# model-only sizing: evaluations a second and the time for 700
bench-sizing:
	$(CARGO) bench --locked --bench sizing

signoff: reference
	signoff run signoff/vco.toml

# luncoil's sizes against the netlists that the kit's deck extracted in the last signoff runs
deck-check: luncoil
	$(LUNCOIL) deck-check designs/coil.toml build/signoff/vco/cells/coil/deck/layout.cir
	@for coil in $(filter tests/%,$(COILS)); do \
		name=$$(basename $$coil .toml); \
		$(LUNCOIL) deck-check $$coil build/signoff/coils/cells/$$name/deck/layout.cir || exit 1; \
	done
