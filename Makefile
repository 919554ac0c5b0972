PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
START_RUN := build/signoff/allur.sim.start/spec/start/tt_pin_dbm_-8

.PHONY: test pytest signoff start sens clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

start:
	signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-8
	$(PYTHON) tools/plot_start.py $(START_RUN)/start_wave.txt doc/img/start_8dbm.png

clean:
	rm -rf build
