CONFIG := signoff/lna.toml
BENCHES := gain noise sparam startup tran interstage bias_points
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim test tools deps signoff noise-table crossings clean $(BENCHES)

sim: tools
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo
	@echo "results at $(CORNER), schematic"
	@sed -n '1,2p' build/signoff/lna.sim.gain/spec/table.md
	@for bench in $(BENCHES); do sed -n '3,$$p' build/signoff/lna.sim.$$bench/spec/table.md; done

$(BENCHES): tools
	signoff sim $(CONFIG) $@ --corner $(CORNER)

noise-table: tools
	signoff sim $(CONFIG) noise_parts --corner ss_hot --schematic

crossings: tools
	crossings/run.sh

test: tools deps
	$(PYTHON) -m pytest -q tests

signoff: tools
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
