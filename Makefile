PDK_ROOT ?= /opt/pdk
RUN ?= build/signoff/cadbiquad
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical crossings test pytest signoff plots

typical: CONFIG := signoff/cadbiquad.toml
typical: CORNERS := tt
typical: RUNS := build/typical
crossings: CONFIG := benches/crossings.toml
crossings: CORNERS = $(shell python3 benches/results.py corners benches/crossings.toml)
crossings: RUNS := build/crossings

# one signoff sim at a time; a missed row is only printed, and a bench that did not run fails the target
typical crossings: layout
	@rm -rf $(RUNS) && mkdir -p $(RUNS)
	@benches=$$(python3 benches/results.py benches $(CONFIG)) || exit 2; \
	for corner in $(CORNERS); do \
		for bench in $$benches; do \
			echo "$$bench at $$corner"; \
			signoff sim -j 1 $(CONFIG) $$bench --corner $$corner --samples 0 --out $(RUNS)/$$bench.$$corner \
				> $(RUNS)/$$bench.$$corner.log 2>&1; \
			echo $$? > $(RUNS)/$$bench.$$corner.status; \
		done; \
	done
	@python3 benches/results.py table $(CONFIG) $(RUNS) $(CORNERS)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

plots:
	python3 doc/plots.py $(RUN) doc

# the drawn core, built in an empty folder because Magic loads a stale .mag of the same name
.PHONY: layout
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/integrator_core.tcl < /dev/null > magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	@test -s build/layout/integrator_core.gds
