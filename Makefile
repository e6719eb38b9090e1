PDK_ROOT ?= /opt/pdk
RUN ?= build/signoff/cadbiquad
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical crossings test pytest signoff plots model records

typical: CONFIG := signoff/cadbiquad.toml
typical: CORNERS := tt
typical: RUNS := build/typical
crossings: CONFIG := benches/crossings.toml
crossings: CORNERS = $(shell python3 benches/results.py corners benches/crossings.toml)
crossings: RUNS := build/crossings

# the benches side by side, one signoff sim of one ngspice thread for each core;
# a missed row is only printed, and a bench that did not run fails the target
typical crossings: layout
	@rm -rf $(RUNS) && mkdir -p $(RUNS)
	@benches=$$(python3 benches/results.py benches $(CONFIG)) || exit 2; \
	cores=$$(nproc 2>/dev/null || getconf _NPROCESSORS_ONLN 2>/dev/null || echo 1); \
	for corner in $(CORNERS); do \
		for bench in $$benches; do echo "$$bench $$corner"; done; \
	done | xargs -n 2 -P "$$cores" sh -c '\
		echo "$$0 at $$1"; \
		signoff sim -j 1 $(CONFIG) "$$0" --corner "$$1" --samples 0 --out "$(RUNS)/$$0.$$1" \
			> "$(RUNS)/$$0.$$1.log" 2>&1; \
		echo $$? > "$(RUNS)/$$0.$$1.status"'
	@python3 benches/results.py table $(CONFIG) $(RUNS) $(CORNERS)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# every bench at a corner must have applied the code of the response bench there
signoff: layout model
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	python3 benches/results.py codes signoff/cadbiquad.toml build/signoff/cadbiquad || status=1; \
	python3 benches/results.py codes signoff/cadbiquad_schematic.toml build/signoff/cadbiquad_schematic || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

plots:
	python3 doc/plots.py $(RUN) doc

# the drawn core, its amplifier table written from the schematics, built in an empty folder
# because Magic loads a stale .mag of the same name
.PHONY: layout
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@python3 layout/devices.py build/layout/devices.tcl
	@cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/integrator_core.tcl < /dev/null > magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	@test -s build/layout/integrator_core.gds

# the verilog-a current amplifier; the model bench compiles its own copy as well
model:
	@mkdir -p build/model
	@openvaf model/current_amp.va -o build/model/current_amp.osdi > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# long records through the model, not run in CI: the trim sweep with the model fitted at each corner,
# where a run without figures fails the sweep and a missed agreement is only printed,
# and at tt the thd sweep and the image spectrum; every table is kept in build/records, failures too
RECORD_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
records: layout
	@rm -rf build/records && mkdir -p build/records
	@status=0; \
	for corner in $(RECORD_CORNERS); do \
		echo "model at $$corner"; \
		signoff sim -j 1 signoff/cadbiquad.toml model --corner $$corner --samples 0 --out build/records/model.$$corner \
			> build/records/model.$$corner.log 2>&1; \
	done; \
	run=build/records/model.tt/spec/model/tt; \
	python3 model/records.py trim build/records $(RECORD_CORNERS) > build/records/trim.txt 2>&1 || status=1; \
	python3 model/records.py thd $$run build/records/thd > build/records/thd.txt 2>&1 || status=1; \
	python3 model/records.py spectrum $$run build/records/spectrum > build/records/spectrum.txt 2>&1 || status=1; \
	cat build/records/trim.txt build/records/thd.txt build/records/spectrum.txt; \
	exit $$status
