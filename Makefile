CONFIG := signoff/musth.toml
CORNER ?= tt
SAMPLES ?= 0

.PHONY: typ corners trim test check

typ:
	signoff sim $(CONFIG) hold --corner tt
	signoff sim $(CONFIG) sfdr --corner tt

corners:
	signoff run $(CONFIG)

# SAMPLES=0 trims the nominal part; 2 or more run that many mismatch samples.
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES)

test:
	python3 -m pytest -q tests

check: test
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done
