PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup conv test unit signoff iso200 crossed leak-budget plots gds layout-plot clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
conv: setup gds
	signoff sim signoff/viedra.toml conv --corner tt

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

# At most four runs at once, because a run on shared cores takes more CPU time the more runs
# share them.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 4 ]; then n=4; fi; echo $$n)

signoff: setup gds
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# DRAWN CORE
# The kit's PCell library writes and deletes fixed-name files in the temporary folder, so two
# builds at once (the faults' copies) break each other unless each has its own.
gds:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/viedra_core.py

layout-plot: gds
	$(PYTHON) layout/plot.py build/gds/viedra_core.gds doc/plots/viedra_core_layout.png doc/plots/viedra_quad_rf.png

# LONG RUNS, OUTSIDE CI
iso200: setup gds
	mkdir -p runs
	signoff sim signoff/viedra.toml iso --corner tt --samples 200 -j $(JOBS) --out build/signoff/iso200 \
	  > runs/iso200.txt 2>&1; status=$$?; cat runs/iso200.txt; exit $$status

# Each block's shortest bench at the crossed conditions of benches/crossed.toml
CROSSED_CORNERS := slow_cold_high_supply,slow_hot_high_supply,fast_cold_low_supply,fast_hot_low_supply
CROSSED_CORNERS := $(CROSSED_CORNERS),slow_devices_fast_passives_cold,slow_devices_fast_passives_hot
CROSSED_CORNERS := $(CROSSED_CORNERS),fast_devices_slow_passives_cold,fast_devices_slow_passives_hot
JOBS ?= 2

crossed: setup gds
	mkdir -p runs
	signoff sim benches/crossed.toml loop settle balun fixed_leak conv --corner $(CROSSED_CORNERS) \
	  -j $(JOBS) --out build/signoff/crossed > runs/crossed.txt 2>&1; status=$$?; cat runs/crossed.txt; exit $$status

# Kinds that are run again at twice the kit sigma, to show that the leak is linear in each
CHECK ?= t1,t3

# The wired core is signoff's extraction of build/gds/viedra_core.gds with this wiring report, or
# LEAK_EXTRACTED when set
LEAK_REPORT ?= build/gds/viedra_core_wiring.json
LEAK_EXTRACTED ?=

leak-budget: setup
	mkdir -p build/leak
	@$(PYTHON) benches/leak_budget.py --check $(CHECK) --jobs 2 --report $(LEAK_REPORT) \
	  $(if $(LEAK_EXTRACTED),--extracted $(LEAK_EXTRACTED)) > build/leak/budget.txt; \
	status=$$?; cat build/leak/budget.txt; exit $$status

clean:
	rm -rf build

# DATASHEET PLOTS, from a finished sign-off run
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

# WIRING RECORDS, OUTSIDE CI
# Each record runs on the drawn core as it stands in build/gds (make gds first), runs at most
# JOBS simulations at once, keeps its runs under build/records and writes its table to runs/.
.PHONY: wired-compare rc-compare rc-check rc-wired zmid lo-up step-cost

RECORD = $(PYTHON) benches/wiring_runs.py
COMPARE_CORNERS ?= tt,slow_hot

wired-compare: setup
	$(RECORD) wired-compare --corners $(COMPARE_CORNERS) -j $(JOBS) --record runs/wired_compare.txt

rc-compare: setup
	$(RECORD) rc-compare --corners tt,slow_hot -j $(JOBS) --record runs/rc_compare.txt

rc-check: setup
	$(RECORD) rc-check --corner tt -j $(JOBS) --record runs/rc_check.txt

rc-wired: setup
	$(RECORD) rc-wired --corners tt,fast_cold,fast_hot -j $(JOBS) --record runs/rc_wired.txt

zmid: setup
	$(RECORD) zmid --corners fast_cold,slow_hot -j $(JOBS) --record runs/zmid.txt

lo-up: setup
	$(RECORD) lo-up --corners fast_cold -j $(JOBS) --record runs/lo_up.txt

step-cost: setup
	$(RECORD) step-cost --corner tt -j $(JOBS) --record runs/step_cost.txt
