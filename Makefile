CONFIG := signoff/lna.toml
BENCHES := gain noise sparam startup tran interstage bias_points
CORNER ?= tt
PYTHON ?= python3

LAYOUTS := lna_core lna_bias

.PHONY: sim test tools deps signoff noise-table crossings layout layout-png clean $(BENCHES)

# the drawn blocks, from their klayout.db scripts; GDS stays in build/
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(PYTHON) layout/$*.py

# the layout plots in doc/, committed with their generator
layout-png: layout
	@for cell in $(LAYOUTS); do $(PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

sim: tools layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo
	@echo "results at $(CORNER), extracted lna_core and lna_bias, schematic cgm_ref and sf_buffer"
	@sed -n '1,2p' build/signoff/lna.sim.gain/spec/table.md
	@for bench in $(BENCHES); do sed -n '3,$$p' build/signoff/lna.sim.$$bench/spec/table.md; done

$(BENCHES): tools layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

noise-table: tools
	signoff sim $(CONFIG) noise_parts --corner ss_hot --schematic

crossings: tools layout
	crossings/run.sh

test: tools deps
	$(PYTHON) -m pytest -q tests

signoff: tools layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

tools:
	@for tool in ngspice signoff $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
