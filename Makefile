# xosc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := xosc_core xosc_reg xosc_cmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_n40C_1v62 ss_125C_1v62 ff_n40C_1v98 ff_125C_1v98

.PHONY: test unit layout extracted png signoff pending run counter datasheet regsweep crossings dcrange clean

test: unit layout extracted signoff pending

unit:
	$(PYTHON) -m pytest -v tests

# Magic returns 0 after a failed script, so its log is read and the GDS is removed first and checked after.
# The logs stay out of build/layout, which the scripts clear.
layout:
	@mkdir -p build/layout build/magic
	@for cell in $(DRAWN); do \
		echo "== magic layout/$$cell.tcl"; \
		log=build/magic/$$cell.log; \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > $$log 2>&1 \
			|| { tail -20 $$log; echo "layout: magic failed on layout/$$cell.tcl"; exit 1; }; \
		if grep -E '^Error' $$log; then echo "layout: layout/$$cell.tcl stopped on an error, see $$log"; exit 1; fi; \
		[ -s build/layout/$$cell.gds ] \
			|| { tail -20 $$log; echo "layout: layout/$$cell.tcl wrote no build/layout/$$cell.gds"; exit 1; }; \
	done

# Magic's extraction through signoff, then each set of parallel fingers as one device for the
# whole-circuit benches of signoff/xosc.toml.
extracted: layout
	@mkdir -p build/merged
	@for cell in $(DRAWN); do \
		echo "== signoff extract signoff/$$cell.toml $$cell"; \
		rm -f build/extracted/$$cell.spice build/merged/$$cell.spice; \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) -m xosc.merge build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

png: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# The configurations run side by side, since the drawn blocks' own runs would otherwise wait
# for the long whole-circuit run. Each log is printed once all have ended.
signoff: extracted
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config, log build/logs/signoff-$$name.log"; \
		signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/logs/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

run: extracted
	signoff sim signoff/xosc.toml zcore --corner tt
	signoff sim signoff/xosc.toml osc --corner tt --samples 0

counter:
	signoff sim signoff/xosc.toml counter_tb counter_flow --corner tt

# RUN is a finished signoff run of signoff/xosc.toml; LABEL names it in the table
RUN ?= build/signoff/xosc
datasheet:
	@[ -n "$(LABEL)" ] || { echo 'datasheet: give LABEL="CI run of commit ..."'; exit 1; }
	$(PYTHON) -m xosc.datasheet $(RUN) --label "$(LABEL)"

regsweep:
	@mkdir -p doc/results
	@echo "# make regsweep: xosc_reg alone, I_ICORE against the XI amplitude (schematic)" > doc/results/regsweep.txt
	@for corner in $(CORNERS); do \
		echo "== $$corner"; \
		signoff sim sweeps/xosc_sweeps.toml regsweep --corner $$corner > /dev/null || exit 1; \
		echo "== $$corner" >> doc/results/regsweep.txt; \
		grep -E '^(istart_ua|a90_mv|a50_mv|ripple_db|i_[0-9]+mv_ua) ' build/signoff/xosc_sweeps.sim.regsweep/spec/regsweep/$$corner/run.log >> doc/results/regsweep.txt || exit 1; \
	done

crossings:
	@mkdir -p doc/results
	@config=$${SWEEPS:-sweeps/xosc_sweeps.toml}; out=build/crossings; failed=0; \
	crossings="ss_n40C_1v98 ff_125C_1v62 ss_125C_1v62_rclow ff_n40C_1v98_rchigh"; \
	echo "# make crossings: zcore, regsweep and cmpchar once at each crossing corner that CI does not run (schematic)" > doc/results/crossings.txt; \
	output=$$(signoff sim $$config zcore regsweep cmpchar --corner $$(echo $$crossings | tr ' ' ',') --samples 0 -j $${JOBS:-6} --out $$out 2>&1) || { echo "$$output" | tail -20; failed=1; }; \
	for corner in $$crossings; do \
		for bench in zcore regsweep cmpchar; do \
			echo "== $$bench $$corner" >> doc/results/crossings.txt; \
			cat $$out/spec/$$bench/$$corner/run.log $$out/spec/$$bench/$$corner/post.log 2>/dev/null \
				| grep -E '^[a-z][a-z0-9_]*_(ohm|ratio|ms|gds|v|ua|mv|ns|pct|db|gain) = ' | grep -vE '^(i|r)_[0-9]+mv_' >> doc/results/crossings.txt || { echo "no figures" >> doc/results/crossings.txt; failed=1; }; \
		done; \
	done; \
	cat doc/results/crossings.txt; exit $$failed

dcrange:
	@mkdir -p doc/results
	@config=$${SWEEPS:-sweeps/xosc_sweeps.toml}; out=build/dcrange; corners=$$(echo $(CORNERS) | tr ' ' ','); \
	echo "# make dcrange: the core alone, XO's rest level and the gain device's headroom against ICORE (schematic)" > doc/results/dcrange.txt; \
	output=$$(signoff sim $$config dcrange --corner $$corners --samples 0 -j $${JOBS:-5} --out $$out 2>&1) || { echo "$$output" | tail -20; exit 1; }; \
	echo "$$output" | grep -E '^dcrange ' >> doc/results/dcrange.txt || { echo "dcrange: no figures"; exit 1; }; \
	cat doc/results/dcrange.txt

clean:
	rm -rf build spec
