PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
BLOCKS := ota bias bootsw clkgen
SIM = build/signoff/laosha.sim

.PHONY: check test model-test signoff tone plots blocks crossings iref-source headroom step-sweep tone-cm-sweep sndr-sweep cases layout rules plot clean

# PYTHON PACKAGES
build/requirements.done: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# CHECK
check: test model-test rules signoff

test: build/requirements.done
	$(PYTHON) -m pytest -q tests

model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb_laosha_sha.vvp model/laosha_sha.sv model/tb_laosha_sha.sv
	vvp -n build/model/tb_laosha_sha.vvp

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# MAIN JOB
tone: build/requirements.done
	signoff sim signoff/laosha.toml tone --corner $(CORNER)
	$(PYTHON) meas/plot_tone.py $(SIM).tone/spec/tone/$(CORNER)/tone.txt doc/tone_$(CORNER).png --title "Held tone, extracted core, $(CORNER), make tone on commit $(COMMIT)"

# DATASHEET PLOTS
PLOTS ?= build/plots
PLOT_CORNERS := tt ss_cold ff_hot
JOBS ?= 2
COMMA := ,
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo -dirty)
PLOT_RUN = extracted core, make plots on commit $(COMMIT)

plots: build/requirements.done layout
	signoff sim signoff/laosha.toml settle_fast loop_fast --corner $(subst $() ,$(COMMA),$(PLOT_CORNERS)) --samples 0 -j $(JOBS) --out $(PLOTS)/corners
	signoff sim signoff/laosha.toml cm_fast --corner tt --samples 0 -j $(JOBS) --out $(PLOTS)/cm
	$(PYTHON) meas/plot_settle.py doc/settle.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/corners/spec/settle_fast/$(corner)/settle.txt) \
		--title "Last rising full-scale hold of settle_fast at $(subst $() ,$(COMMA) ,$(PLOT_CORNERS)), $(PLOT_RUN)"
	$(PYTHON) meas/plot_loop.py doc/loop.png \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/corners/spec/loop_fast/$(corner)) \
		--title "Differential loop gain in hold, loop_fast at $(subst $() ,$(COMMA) ,$(PLOT_CORNERS)), $(PLOT_RUN)"
	$(PYTHON) meas/plot_cm.py $(PLOTS)/cm/spec/cm_fast/tt/cm.txt doc/cm.png --enable 2e-6 --change 16e-6 \
		--title "Held output CM of cm_fast at tt, 1 MS/s then 125 kS/s, $(PLOT_RUN)"

# BLOCK BENCHES
blocks:
	@for block in $(BLOCKS); do signoff sim signoff/laosha.toml block_$$block --corner $(CORNER) || exit 1; done

# CROSSINGS
# Corners that the specification's ranges allow beyond those of signoff/, run once
# and recorded in doc/crossings.md.
CROSSING_CORNERS := ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_hv,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := block_ota block_bias block_bootsw block_clkgen settle_fast loop_fast

crossings: build/requirements.done layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings

# IREF SOURCE
# The bias and the whole SHA with a stiffer (2 MOhm) and a softer (200 MOhm) iref
# source than the benches' 20 MOhm, at the sign-off corners. Recorded in doc/crossings.md.
iref-source: build/requirements.done layout
	signoff sim signoff/laosha.toml block_bias block_ota settle_fast --corner tt,ss_cold,ff_hot --samples 0 --at rref=2meg,200meg -j 2 --out build/iref_source

# Output-branch saturation while the stage slews, on the schematic at ss_cold.
headroom:
	signoff sim sweeps/headroom.toml headroom_fast headroom_slow --corner ss_cold --schematic --samples 0 --out build/headroom

# STEP AND INPUT CM SWEEPS
# Run once on the extracted core and recorded in doc/sweeps.md. The plot is drawn
# even when a run fails, to keep the failure in its table, and the target then
# exits with the status of signoff.
STEP_SIZES := 0.1,0.2,0.5,1.0,1.5,2.0
STEP_OUT ?= build/step_sweep
TONE_CM_OUT ?= build/tone_cm_sweep
SWEEP_JOBS ?= 3

step-sweep: build/requirements.done layout
	status=0; signoff sim sweeps/steps.toml steps_fast steps_slow --corner ss_cold,ff_hot --samples 0 \
	    --at vstep=$(STEP_SIZES) -j $(SWEEP_JOBS) --out $(STEP_OUT) || status=$$?; \
	$(PYTHON) meas/plot_steps.py $(STEP_OUT) doc/step_sweep.png \
	    --title "Settling against step size, make step-sweep, commit $$(git describe --always --dirty), $$(date +%F), extracted core" \
	    && exit $$status

tone-cm-sweep: build/requirements.done layout
	signoff sim signoff/laosha.toml tone --corner ss_cold --samples 0 --at vicm=1.8,1.2 -j $(SWEEP_JOBS) --out $(TONE_CM_OUT)

# The model bench at tt fits the parameters that the sweep then uses.
sndr-sweep: build/requirements.done layout
	signoff sim signoff/laosha.toml model --corner tt --samples 0 --out build/sndr_sweep
	$(PYTHON) meas/sndr_sweep.py build/sndr_sweep/spec/model/tt/laosha_params.svh build/sndr_sweep/amplitudes

cases: build/requirements.done
	$(PYTHON) tests/make_cases.py
	$(PYTHON) tests/make_stress_cases.py

# DRAWN CORE
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota_core.gds

# The klayout module is in the EDA Python named by PYTHON_EXE.
rules: build/layout/ota_core.gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/rules.py build/layout/ota_core.gds

plot: build/layout/ota_core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ota_core.gds doc/ota_core.png

build/layout/ota_core.gds: layout/ota_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota_core.tcl < /dev/null
	test -s $@

clean:
	rm -rf build
