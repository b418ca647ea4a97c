# Derlo
PYTHON ?= python3
SIM_OUT = build/signoff/derlo.sim.osc

# fail when a row of signoff sim's table in $(1) has no value (a run that failed)
# A run that stops leaves no line in values.csv, so the table's status is read as well.
every_row_has_a_value = awk -F, 'NR > 1 && $$3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/ { bad = 1 } \
  END { if (NR < 2 || bad) { print "a row has no value, so a simulation failed"; exit 1 } }' \
  $(1)/spec/values.csv && \
  if grep -q 'not measured' $(1)/spec/table.md; then \
    echo "a run gave no value, so a simulation failed"; exit 1; fi

.PHONY: setup sim test pytest layout signoff crossings ibias

# install the extractor's packages where they are missing
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

# run the oscillator at typical
# signoff sim exits non-zero for a missed row as well as for a failed run: a missed row is
# printed and the target still passes, and only a row left without a value fails it.
sim: setup layout
	-signoff sim signoff/derlo.toml osc --corner tt --samples 0 --out $(SIM_OUT)
	@$(call every_row_has_a_value,$(SIM_OUT))

test: pytest signoff

# draw the op-amp: build/layout/derlo_opamp.gds
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/opamp.py

pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup layout
	signoff run signoff/opamp.toml
	signoff run signoff/derlo.toml

# run each block's shortest bench at the crossings of the ranges, and the start on a 1 ms supply
# ramp (outside CI)
# The runs are recorded in the design notes; like make sim, a missed row is printed and only a
# row left without a value fails the target.
CROSS_OUT = build/signoff/crossings
crossings: setup layout
	-signoff sim tests/cases/crossings.toml gain loop comp vos fbb start osc ls drive bias nobias supply_check \
	  --corner ss_cold_lowrc,ff_hot_highrc --samples 0 --out $(CROSS_OUT)
	@$(call every_row_has_a_value,$(CROSS_OUT))
	-signoff sim tests/cases/crossings.toml start --corner ss_cold,ff_cold,ss_cold_lowrc,ff_hot_highrc \
	  --at tslow=1m --at tslowmax=20n --samples 0 -j 4 --out $(CROSS_OUT)_ramp
	@$(call every_row_has_a_value,$(CROSS_OUT)_ramp)

# run the oscillator and its starts with the reference 20% low and high (outside CI)
# The rows that scale with the bias are judged at 4 uA; here the period, duty and start rows
# must hold as well. Like make sim, a missed row is printed and only a run without a value fails
# the target.
IBIAS_OUT = build/signoff/ibias
ibias: setup layout
	-signoff sim signoff/derlo.toml osc start --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold \
	  --at iref=3.2u,4.8u --samples 0 -j 2 --out $(IBIAS_OUT)
	@$(call every_row_has_a_value,$(IBIAS_OUT))

# run the clock qualifier's testbenches, then its flow to routing
.PHONY: qual qual-flow
qual:
	signoff sim signoff/derlo.toml qual qual_reset --corner tt --out build/signoff/derlo.sim.qual

qual-flow:
	signoff sim signoff/derlo.toml qual_flow --corner tt --out build/signoff/derlo.sim.qual_flow

# sweep the model over temperature and offset samples (outside CI); writes doc/sweep and the
# datasheet's plots. Like make sim, a missed row is printed and a failed run is recorded.
# The transistor samples give the model's offset spread a figure to be compared with.
SWEEP_OUT = build/sweep
SWEEP_TEMPS = -40,-25,-10,5,20,35,50,65,80,95,110,125
SWEEP_JOBS = 2
.PHONY: sweep plots
sweep: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	-signoff sim signoff/derlo.toml model --corner tt \
	  --at temp=$(SWEEP_TEMPS) -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/temperature
	-signoff sim signoff/derlo.toml model --corner tt --out $(SWEEP_OUT)/typical
	-signoff sim signoff/derlo.toml vos comp model_rc --corner tt --samples 30 -j $(SWEEP_JOBS) \
	  --out $(SWEEP_OUT)/mismatch
	-signoff sim signoff/derlo.toml osc --corner tt --samples 30 -j $(SWEEP_JOBS) \
	  --out $(SWEEP_OUT)/transistors
	$(PYTHON) tools/model_sweep.py $(SWEEP_OUT)

# the loop gain plot and the op-amp's layout plot for the datasheet
plots: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	-signoff sim signoff/derlo.toml loop --corner tt --out build/plots/loop
	$(PYTHON) tools/plot_loop.py build/plots/loop
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
