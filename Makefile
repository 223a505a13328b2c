SHELL := /bin/bash
PYTHON := .venv/bin/python
RUN := $(PYTHON) -m degrade_correlator
SEQUENTIAL := sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1
CELLS := $(SEQUENTIAL) sg13g2_buf_4 sg13g2_inv_2
CORNERS := typ slow fast
PROOF_POINTS := 0
SAMPLE_POINTS := 1

# the full proof, and the proofs of the arcs added or remade since it ran, which make library folds back in
PROOF := $(sort $(wildcard reports/proof.csv reports/proof-added.csv reports/proof-load.csv))

.PHONY: run test unit library paths bench report

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job on the embedded default: sg13g2_dlhq_1 at typ, into build/run; its setup and hold tables
# but the first come from results/, as in the CI sample
run: .venv/ready
	$(RUN) characterise --parts constraints delay
	$(RUN) characterise --parts checks --arcs D_setup_rise
	$(RUN) write-lib --results build/run/results results:sg13g2_dlhq_1

unit: .venv/ready
	time $(PYTHON) -m pytest -q tests

# what CI runs; see doc/method.md for each step
test: unit
	time $(RUN) write-lib --results results --out build/rewritten --proof $(PROOF) --corners $(CORNERS)
	diff -r liberty build/rewritten
	time $(RUN) characterise --cells sg13g2_dlhq_1 --corners $(CORNERS) --parts constraints delay --results build/sample
	time $(RUN) characterise --cells sg13g2_dlhq_1 --corners typ --parts checks --arcs D_setup_rise --results build/sample
	time $(RUN) write-lib --results build/sample:sg13g2_dlhq_1 results --out build/liberty --proof $(PROOF) --corners $(CORNERS)
	time $(RUN) prove --cells $(CELLS) --corners $(CORNERS) --results results --points $(SAMPLE_POINTS) \
		--known $(PROOF) --report build/proof-sample.csv
	time $(RUN) correlate --corners $(CORNERS) --out build/paths
	for corner in $(CORNERS); do \
		diff <(tail -n +2 reports/paths/$$corner.csv) <(tail -n +2 build/paths/$$corner.csv) || exit 1; \
	done
	$(RUN) pending
	time signoff run signoff/degrade.toml

library: .venv/ready
	$(RUN) characterise --cells $(CELLS) --corners $(CORNERS) --results results
	$(RUN) prove --cells $(CELLS) --corners $(CORNERS) --results results --points $(PROOF_POINTS) \
		--report reports/proof.csv --record
	rm -f reports/proof-added.csv reports/proof-load.csv
	$(RUN) write-lib --results results --out liberty --proof reports/proof.csv --corners $(CORNERS)

# OpenSTA's pulse-width checks on the fixed clock trees, one table per corner
paths: .venv/ready
	$(RUN) correlate --corners $(CORNERS) --out reports/paths

bench: .venv/ready
	$(RUN) bench --cells $(SEQUENTIAL) --corners $(CORNERS)

# error histograms of every cell and corner, against our direct runs and against the kit
report: .venv/ready
	signoff run signoff/degrade.toml --only reference
	$(RUN) report --proof $(PROOF) --reference build/signoff/degrade/models --out reports
