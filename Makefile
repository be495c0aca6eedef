CONFIG := signoff/lna.toml
BENCHES := gain noise sparam startup tran interstage bias_points powerdown gain_step steer_a steer_b steer_c ctrl_cosim model
CORNER ?= tt
PYTHON ?= python3

LAYOUTS := lna_core lna_bias cgm_ref sf_buffer

WAVE_BENCHES := gain_curve sparam_curve startup_wave wake_wave
WAVE_CORNERS := tt ss_hot ss_cold ff_cold
SIGNOFF_RUN ?= build/signoff

.PHONY: sim test tools deps signoff ctrl flow noise-table idle-table crossings layout layout-png steer-png datasheet-waves datasheet model-long clean $(BENCHES)

# the drawn blocks, from their klayout.db scripts; GDS stays in build/
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(PYTHON) layout/$*.py

# the layout plots in doc/, committed with their generator
layout-png: layout
	@for cell in $(LAYOUTS); do $(PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# the steering transient at ss_cold, code 3 to 0, for doc/design.rst, with its generator
STEER_WAVE := build/signoff/lna.sim.steer_wave/spec/steer_wave/ss_cold
steer-png: tools layout
	signoff sim $(CONFIG) steer_wave --corner ss_cold
	$(PYTHON) doc/plot_steer.py $(STEER_WAVE)/steer_wave.txt $(STEER_WAVE)/run.log doc/steer_ss_cold.png

sim: tools layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo
	@echo "results at $(CORNER), every block extracted"
	@sed -n '1,2p' build/signoff/lna.sim.gain/spec/table.md
	@for bench in $(BENCHES); do sed -n '3,$$p' build/signoff/lna.sim.$$bench/spec/table.md; done

$(BENCHES): tools layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# lna_ctrl's reset test and self-checking bench in icarus; no corner and no layout
ctrl: tools
	signoff sim $(CONFIG) ctrl

noise-table: tools
	signoff sim $(CONFIG) noise_parts --corner ss_hot --schematic

# supply current with en low by device, at the leakiest case, ff at 85 c and 1.98 v
idle-table: tools
	signoff sim $(CONFIG) idle_parts --corner ff_cold --at temp=85 --schematic

# the model's long records, outside ci: a two-tone sweep over levels and 2^24 noise samples
# at each corner, from parameter files that the model bench writes at the four corners
model-long: tools layout
	signoff sim $(CONFIG) model
	$(PYTHON) -m model.long build/signoff/lna.sim.model/spec/model

# lna_ctrl from its RTL to a routed GDS through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

crossings: tools layout
	crossings/run.sh

test: tools deps
	$(PYTHON) -m pytest -q tests

signoff: tools layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# curves for the datasheet, one corner at a time, since each sim run empties its own folder
datasheet-waves: tools layout
	rm -rf build/datasheet
	@for corner in $(WAVE_CORNERS); do \
		mkdir -p build/datasheet/$$corner || exit 1; \
		for bench in $(WAVE_BENCHES); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
			cp build/signoff/lna.sim.$$bench/spec/$$bench/$$corner/$$bench.txt build/datasheet/$$corner/ || exit 1; \
		done; \
	done
	signoff sim $(CONFIG) noise_parts --corner ss_hot --schematic
	cp build/signoff/lna.sim.noise_parts/spec/noise_parts/ss_hot/run.log build/datasheet/ss_hot/noise_parts.log

# from an earlier sign-off run (make signoff), which this target never starts
datasheet: $(SIGNOFF_RUN)/lna/report.json $(LAYOUTS:%=$(SIGNOFF_RUN)/%/report.json) datasheet-waves
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF_RUN) --waves build/datasheet

$(SIGNOFF_RUN)/%/report.json:
	@echo "datasheet: no sign-off run, $@ is missing (make signoff)"; exit 1

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

tools:
	@for tool in ngspice signoff iverilog vvp $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
