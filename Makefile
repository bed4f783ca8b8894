# pohquadtone
PYTHON ?= python3
CONFIG := signoff/pohquadtone.toml
CORE_CONFIG := signoff/qosc_core.toml
OSC_RUN := build/signoff/pohquadtone.sim.osc/spec/osc/tt/osc_main
NOISE_RUN := build/signoff/noise_phase
MODEL_CONFIG := benches/model.toml
TUNING_RUN := build/signoff/model_tuning
SPECTRUM_RUN := build/signoff/model_spectrum
PROCESS_RUN := build/signoff/model_process
LEAVES := bias_cgm peak_det agc_amp vtoi q_servo
LAYOUTS := qosc_core $(LEAVES)
LOOP_CONFIG := signoff/loop_bias.toml
RUN ?= build/signoff/pohquadtone
CORE_RUN ?= build/signoff/qosc_core

.PHONY: all tables sizing sim blocks crossings headroom phase-noise model-tuning model-spectrum model-process \
	gds layout datasheet test pytest signoff clean

all: sim

tables:
	$(PYTHON) design/gmid_sweep.py

sizing:
	@for script in design/size_*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

sim: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0
	$(PYTHON) benches/plot_iq.py $(OSC_RUN)/osc_main.txt build/plots/iq_tt.png

blocks:
	@for config in benches/blocks_*.toml; do \
		for bench in $$($(PYTHON) -c "import sys, tomllib; print(' '.join(b['name'] for b in tomllib.load(open(sys.argv[1], 'rb')).get('bench', [])))" $$config); do \
			echo "== $$config $$bench"; signoff sim $$config $$bench --corner tt || exit 1; \
		done; \
	done

# run every crossing even where one misses a row, and fail at the end if any did
crossings: layout
	@status=0; \
	signoff sim benches/crossings.toml osc opamp_loop bias_start ag_gm_op --samples 0 --out build/crossings \
		--corner slow_cold_high_vdd,fast_hot_low_vdd,ss_passives_low,ff_passives_high -j 4 || status=1; \
	signoff sim benches/crossings.toml trim --out build/crossings_trim --corner ss_passives_low,ff_passives_high \
		--at temp=-20,85 --at vdd=1.62,1.98 -j 4 || status=1; \
	signoff sim benches/crossings.toml slow_ramp --out build/crossings_ramp \
		--corner tt,slow_cold,fast_hot,slow_cold_high_vdd,fast_hot_low_vdd,ss_passives_low,ff_passives_high \
		-j 4 || status=1; \
	exit $$status

headroom: layout
	signoff sim benches/crossings.toml headroom --corner slow_cold --schematic --out build/headroom

phase-noise: layout
	signoff sim benches/noise.toml phase_noise --corner tt,slow_cold,fast_hot --out $(NOISE_RUN) -j 2
	$(PYTHON) benches/phase_noise_table.py $(NOISE_RUN) doc/phase_noise.csv

model-tuning: layout
	signoff sim $(MODEL_CONFIG) model_tuning --corner tt,slow_cold,fast_hot --out $(TUNING_RUN) -j 3
	$(PYTHON) doc/model_tables.py tuning $(TUNING_RUN)
	$(PYTHON) doc/plot_curves.py $(RUN) freq_code

model-spectrum: layout
	signoff sim $(MODEL_CONFIG) model_spectrum --corner tt --out $(SPECTRUM_RUN)
	$(PYTHON) doc/model_tables.py spectrum $(SPECTRUM_RUN)
	$(PYTHON) doc/plot_curves.py $(RUN) spectrum

# the process bench runs its own pool of three characterisations
model-process: layout
	signoff sim $(MODEL_CONFIG) model_process --corner tt --out $(PROCESS_RUN)
	$(PYTHON) doc/model_tables.py process $(PROCESS_RUN)
	$(PYTHON) doc/plot_curves.py $(RUN) model_process

# draw every block
gds:
	@for block in $(LAYOUTS); do $(PYTHON) layout/$$block.py || exit 1; done

# extract each drawn block and merge the parallel fingers of Magic's netlist for the simulations
layout: gds
	signoff extract -D merged= $(CORE_CONFIG) qosc_core
	$(PYTHON) layout/merge_fingers.py build/extracted/qosc_core.spice build/merged/qosc_core.spice
	@for leaf in $(LEAVES); do \
		signoff extract -D merged= $(LOOP_CONFIG) $$leaf || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$leaf.spice build/merged/$$leaf.spice || exit 1; \
	done

datasheet:
	$(PYTHON) doc/make_tables.py $(RUN) $(CORE_RUN) --readme README.md
	$(PYTHON) doc/plot_block_diagram.py
	$(PYTHON) doc/plot_curves.py $(RUN)
	$(PYTHON) layout/plot_layout.py
	$(PYTHON) benches/plot_iq.py $(RUN)/spec/osc/tt/osc_main/osc_main.txt doc/plots/iq_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CORE_CONFIG)
	signoff run $(LOOP_CONFIG)
	signoff run $(CONFIG)

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
