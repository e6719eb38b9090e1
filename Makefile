CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := response noise linearity power separation stability startup

.PHONY: typical test pytest signoff

typical:
	@mkdir -p build
	@for bench in $(BENCHES); do \
		signoff sim signoff/cadbiquad.toml $$bench --corner tt > build/typical.$$bench.log 2>&1; \
		status=$$?; \
		grep -E '^ *[a-z_0-9]+ = ' build/typical.$$bench.log | sed "s/^ */$$bench./"; \
		test $$status -eq 0 || echo "$$bench: signoff sim exit $$status, see build/typical.$$bench.log"; \
	done

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
