# luncoil: draw the coils, test, and sign off

CARGO ?= cargo
LUNCOIL := target/release/luncoil
COILS := designs/coil.toml $(sort $(wildcard tests/cases/coils/*.toml))

.PHONY: coil layout views test signoff deck-check luncoil

# the default coil, with its committed views
coil: luncoil
	$(LUNCOIL) draw designs/coil.toml

luncoil:
	$(CARGO) build --release --locked

# every coil from source: GDS, and the LEF and schematic beside the committed ones
layout: luncoil
	@for coil in $(COILS); do \
		$(LUNCOIL) draw $$coil --gds build/gds --lef build/lef --cells build/cells || exit 1; \
	done

# rewrite the committed LEF and schematics
views: luncoil
	@for coil in $(COILS); do $(LUNCOIL) draw $$coil || exit 1; done

test:
	$(CARGO) test --release --locked

signoff: layout
	signoff run signoff/vco.toml

# luncoil's sizes against the netlists that the kit's deck extracted in the last signoff runs
deck-check: luncoil
	$(LUNCOIL) deck-check designs/coil.toml build/signoff/vco/cells/coil/deck/layout.cir
	@for coil in $(filter tests/%,$(COILS)); do \
		name=$$(basename $$coil .toml); \
		$(LUNCOIL) deck-check $$coil build/signoff/coils/cells/$$name/deck/layout.cir || exit 1; \
	done
