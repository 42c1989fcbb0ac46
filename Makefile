CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
BLOCKS := ota bias bootsw clkgen
SIM = build/signoff/laosha.sim

.PHONY: check test signoff tone blocks cases clean

# CHECK
check: test signoff

test:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# MAIN JOB
tone:
	signoff sim signoff/laosha.toml tone --corner $(CORNER)
	python3 meas/plot_tone.py $(SIM).tone/spec/tone/$(CORNER)/tone.txt doc/tone_$(CORNER).png --title "Held tone, schematic, $(CORNER), make tone"

# BLOCK BENCHES
blocks:
	@for block in $(BLOCKS); do signoff sim signoff/laosha.toml block_$$block --corner $(CORNER) || exit 1; done

cases:
	python3 tests/make_cases.py

clean:
	rm -rf build
