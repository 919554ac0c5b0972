PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
START_RUN := build/signoff/start_plot/spec/start/tt_pin_dbm_-8.0

.PHONY: test pytest layout layout-png signoff start pgramp cputime clean

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the rectifier's GDS, always redrawn (a few seconds), so a patched script is never skipped
layout:
	$(KLAYOUT) -r layout/rect.py

layout-png: layout
	$(KLAYOUT) -r layout/png.py

signoff: layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

start:
	signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-8 --out build/signoff/start_plot
	$(PYTHON) tools/plot_start.py $(START_RUN)/start_wave.txt doc/img/start_8dbm.png

# pg bench on a 0.05 V/us ramp at slow_cold, against the stepped bench; results kept in runs/
pgramp:
	signoff sim signoff/allur.toml pg --corner slow_cold --at ramp=1 --out build/signoff/pgramp
	mkdir -p runs/pgramp
	cp build/signoff/pgramp/spec/table.md build/signoff/pgramp/spec/values.csv runs/pgramp/

# CPU time of each bench in the last whole sign-off run
cputime:
	$(PYTHON) tools/cputime.py build/signoff/allur/spec

clean:
	rm -rf build
