CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff mixer rf-null clean

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

mixer:
	signoff sim signoff/akemix.toml mixer --corner tt
	signoff sim signoff/akemix.toml twotone --corner tt

rf-null:
	signoff sim signoff/akemix.toml twotone --corner tt
	cp build/signoff/akemix.sim.twotone/spec/twotone/tt/command.log runs/rf_null_tt.txt

clean:
	rm -rf build
