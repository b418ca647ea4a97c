# Derlo: the two commands that the README gives.
#   make sim   the oscillator at typical: period, duty, current (one bench, one corner)
#   make test  the extractor's known-answer tests, then the whole sign-off (minutes)
#   make layout  draws the op-amp: build/layout/derlo_opamp.gds (layout/opamp.py)
.PHONY: sim test pytest signoff layout

sim:
	signoff sim signoff/derlo.toml osc --corner tt --samples 0

test: pytest signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/derlo.toml

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/opamp.py
