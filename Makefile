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
	@echo "# make regsweep: xosc_reg alone, I_ICORE against the XI amplitude (schematic)" > doc/results/regsweep.txt
	@for corner in $(CORNERS); do \
		echo "== $$corner"; \
		signoff sim sweeps/xosc_sweeps.toml regsweep --corner $$corner > /dev/null || exit 1; \
		echo "== $$corner" >> doc/results/regsweep.txt; \
		grep -E '^(istart_ua|isettle_ua|athr_mv|ripple_db|i_[0-9]+mv_ua) ' build/signoff/xosc_sweeps.sim.regsweep/spec/regsweep/$$corner/run.log >> doc/results/regsweep.txt || exit 1; \
	done

clean:
	rm -rf build spec
