CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
BLOCKS := ota bias bootsw clkgen
SIM = build/signoff/laosha.sim

.PHONY: check test signoff tone blocks cases layout clean

# CHECK
check: test signoff

test:
	python3 -m pytest -q tests

signoff: layout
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

# DRAWN CORE
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota_core.gds

build/layout/ota_core.gds: layout/ota_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota_core.tcl < /dev/null
	test -s $@

clean:
	rm -rf build
