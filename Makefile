PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup conv test unit signoff iso200 leak-budget plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
conv: setup
	signoff sim signoff/viedra.toml conv --corner tt

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# LONG RUNS, OUTSIDE CI
iso200: setup
	mkdir -p runs
	signoff sim signoff/viedra.toml iso --corner tt --samples 200 | tee runs/iso200.txt

# Kinds that are run again at twice the kit sigma, to show that the leak is linear in each
CHECK ?= t1,t3

leak-budget: setup
	mkdir -p build/leak
	@$(PYTHON) benches/leak_budget.py --check $(CHECK) > build/leak/budget.txt; \
	status=$$?; cat build/leak/budget.txt; exit $$status

clean:
	rm -rf build

# DATASHEET PLOTS, from a finished sign-off run
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py
