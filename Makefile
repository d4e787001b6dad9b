# xosc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_n40C_1v62 ss_125C_1v62 ff_n40C_1v98 ff_125C_1v98

.PHONY: test unit signoff pending run regsweep clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

run:
	signoff sim signoff/xosc.toml zcore --corner tt
	signoff sim signoff/xosc.toml osc --corner tt --samples 0

regsweep:
	@mkdir -p doc/results
	@for corner in $(CORNERS); do \
		signoff sim sweeps/xosc_sweeps.toml regsweep --corner $$corner || exit 1; \
	done | tee doc/results/regsweep.txt

clean:
	rm -rf build spec
