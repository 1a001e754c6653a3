PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup conv test unit signoff iso200 plots gds layout-plot clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
conv: setup gds
	signoff sim signoff/viedra.toml conv --corner tt

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup gds
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# DRAWN CORE
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/viedra_core.py

layout-plot: gds
	$(PYTHON) layout/plot.py build/gds/viedra_core.gds doc/plots/viedra_core_layout.png

# LONG RUNS, OUTSIDE CI
iso200: setup gds
	mkdir -p runs
	signoff sim signoff/viedra.toml iso --corner tt --samples 200 | tee runs/iso200.txt

clean:
	rm -rf build

# DATASHEET PLOTS, from a finished sign-off run
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py
