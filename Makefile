CONFIG := signoff/musth.toml
CORNER ?= tt
SAMPLES ?= 0
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS := clkgen trimdac bias

# The macro's benches simulate each block's extraction with its parallel fingers merged into one
# instance (m and mult), which runs three to four times faster. The blocks' own configurations sign off
# on signoff's extraction, which is also where the merge starts.
merge = mkdir -p build/merged && signoff extract signoff/$(1).toml $(1) > build/merged/$(1).log && \
	python3 -m musth.fingers build/extracted/$(1).spice build/merged/$(1).spice >> build/merged/$(1).log

.PHONY: typ corners layout core $(BLOCKS) trim model test check

typ:
	signoff sim $(CONFIG) hold --corner tt
	signoff sim $(CONFIG) sfdr --corner tt

corners: layout
	signoff run $(CONFIG)

core:
	mkdir -p build
	$(MAGIC) layout/musth_core.tcl > build/musth_core.magic.log 2>&1 || (tail -20 build/musth_core.magic.log; exit 1)
	test -s build/musth_core.gds
	$(call merge,musth_core)

# Each block other than the core is built in a folder of its own under build/.
$(BLOCKS):
	mkdir -p build/$@
	$(MAGIC) layout/$@.tcl > build/$@/magic.log 2>&1 || (tail -20 build/$@/magic.log; exit 1)
	test -s build/$@/$@.gds
	$(call merge,$@)

layout: core $(BLOCKS)

# SAMPLES=0 trims the nominal part; 2 or more run that many mismatch samples.
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES)

# The summary line of signoff sim is short, so the bench's own print follows it.
model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	cat build/signoff/musth.sim.model/spec/model/$(CORNER)/command.log

test:
	python3 -m pytest -q tests

check: test layout
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done
