PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
START_RUN := build/signoff/start_plot/spec/start/tt_pin_dbm_-8.0

.PHONY: test pytest layout layout-png signoff start pgramp presets crossings datasheet datasheet-runs datasheet-doc cputime clean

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

# --at also puts the -6 dBm rows on this -8 dBm run, so signoff sim may exit 1 on a row that is
# not this run's; the wave file is there all the same
start: layout
	-signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-8 --out build/signoff/start_plot
	$(PYTHON) tools/plot_start.py $(START_RUN)/start_wave.txt doc/img/start_8dbm.png

# pg bench on a 0.05 V/us ramp at slow_cold, against the stepped bench; results kept in runs/
pgramp:
	signoff sim signoff/allur.toml pg --corner slow_cold --at ramp=1 --out build/signoff/pgramp
	mkdir -p runs/pgramp
	cp build/signoff/pgramp/spec/table.md build/signoff/pgramp/spec/values.csv runs/pgramp/

# the old preset (uic, .ic on the outer nodes) against the operating point, first 2 ns
# signoff sim exits 1 on a missed row, which these records are meant to show; a run that
# cannot start leaves no table, and the copy then fails
presets:
	-signoff sim benches/records.toml presets -j 2 --out build/signoff/presets
	mkdir -p runs/presets
	cp build/signoff/presets/spec/table.md build/signoff/presets/spec/values.csv runs/presets/

# each block's shortest bench once at the six crossings of benches/records.toml
JOBS ?= 3
CROSSINGS := ss_hot,ff_cold,sf,fs,ss_cold_fast_passives,ff_hot_slow_passives
crossings: layout
	-signoff sim benches/records.toml idle loop pg clamp --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings/blocks
	-signoff sim benches/records.toml start --corner $(CROSSINGS) --at pin_dbm=-6 -j $(JOBS) --out build/signoff/crossings/start
	-signoff sim benches/records.toml steady --corner $(CROSSINGS) --at pin_dbm=-8 --at iload=1e-5 -j $(JOBS) --out build/signoff/crossings/steady
	for part in blocks start steady; do \
	  mkdir -p runs/crossings/$$part; \
	  cp build/signoff/crossings/$$part/spec/table.md build/signoff/crossings/$$part/spec/values.csv runs/crossings/$$part/; \
	done

# the datasheet's sweeps (benches/datasheet.toml), kept in runs/datasheet/, then its tables and plots
# Every part runs at the corners in DATASHEET_CORNERS, the comparison at typical only. A part
# that cannot start leaves no table, and its copy then fails. DATASHEET_CI is the CI record
# whose rows the datasheet lists.
DATASHEET_CI ?= runs/ci-87b4e21
DATASHEET_CORNERS ?= tt,slow_cold,fast_hot
SHEET_JOBS ?= 2
SHEET := build/signoff/datasheet
SHEET_ALL := $(DATASHEET_CORNERS),ss_hot,ff_cold,sf,fs,ss_cold_fast_passives,ff_hot_slow_passives
define sheet_record
	mkdir -p runs/datasheet/$(1)
	cp $(SHEET)/$(1)/spec/table.md $(SHEET)/$(1)/spec/values.csv runs/datasheet/$(1)/
	echo "$(2) at commit $$(git rev-parse --short HEAD)" > runs/datasheet/$(1)/run.txt
endef
SHEET_SIM = signoff sim benches/datasheet.toml sheet --corner $(DATASHEET_CORNERS) -j $(SHEET_JOBS)
COMPARE_SIM = signoff sim benches/datasheet.toml compare --corner tt -j $(SHEET_JOBS)
CLAMP_SIM = signoff sim benches/datasheet.toml clamp --corner $(DATASHEET_CORNERS) --at pin_dbm=-4,3,10 -j $(SHEET_JOBS)
PG_SIM = signoff sim benches/records.toml pg --corner $(SHEET_ALL) --samples 0 -j $(SHEET_JOBS)
SURGE_SIM = signoff sim benches/datasheet.toml surgewave --corner tt -j $(SHEET_JOBS)

datasheet: datasheet-runs datasheet-doc

datasheet-runs: layout
	$(PYTHON) tools/sheet_deck.py benches/steady.sp build/datasheet/sheet.sp
	-$(SHEET_SIM) --out $(SHEET)/sheet
	$(call sheet_record,sheet,$(SHEET_SIM))
	-$(COMPARE_SIM) --out $(SHEET)/compare
	$(call sheet_record,compare,$(COMPARE_SIM))
	-$(CLAMP_SIM) --out $(SHEET)/clamp
	$(call sheet_record,clamp,$(CLAMP_SIM))
	-$(PG_SIM) --out $(SHEET)/pg
	$(call sheet_record,pg,$(PG_SIM))
	-$(SURGE_SIM) --out $(SHEET)/surge
	$(call sheet_record,surge,$(SURGE_SIM))

# tables and plots from the records alone; the surge plot needs the surge runs in build/, and
# MODEL_CURVE (a CSV of pin_dbm, iload_ua, vload_v, eff_pct) adds the model's curve at tt
datasheet-doc:
	$(PYTHON) -m tools.datasheet $(DATASHEET_CI)
	$(PYTHON) -m tools.plot_datasheet --ci $(DATASHEET_CI) --surge $(SHEET)/surge/spec/surgewave \
	  $(if $(MODEL_CURVE),--model $(MODEL_CURVE))

# CPU time of each bench in the last whole sign-off run
cputime:
	$(PYTHON) tools/cputime.py build/signoff/allur/spec

clean:
	rm -rf build
