CONFIG := signoff/musth.toml
CORNER ?= tt
SAMPLES ?= 0
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS := clkgen trimdac bias

# The macro's benches simulate each block's extraction with its parallel fingers merged into one
# instance (m and mult), which runs three to four times faster. The blocks' own configurations sign
# off on signoff's extraction. signoff extract refuses a layout that does not match its schematic,
# so the merge stays out of the drawing targets, whose planted layout faults lvs must catch.
CELLS := musth_core $(BLOCKS)

.PHONY: typ corners layout core $(BLOCKS) netlists trim model test check

typ:
	signoff sim $(CONFIG) hold --corner tt
	signoff sim $(CONFIG) sfdr --corner tt

corners: layout netlists
	signoff run $(CONFIG)

core:
	mkdir -p build
	$(MAGIC) layout/musth_core.tcl > build/musth_core.magic.log 2>&1 || (tail -20 build/musth_core.magic.log; exit 1)
	test -s build/musth_core.gds

# Each block other than the core is built in a folder of its own under build/.
$(BLOCKS):
	mkdir -p build/$@
	$(MAGIC) layout/$@.tcl > build/$@/magic.log 2>&1 || (tail -20 build/$@/magic.log; exit 1)
	test -s build/$@/$@.gds

layout: core $(BLOCKS)

netlists:
	mkdir -p build/merged
	for cell in $(CELLS); do \
		signoff extract signoff/$$cell.toml $$cell > build/merged/$$cell.log && \
		python3 -m musth.fingers build/extracted/$$cell.spice build/merged/$$cell.spice >> build/merged/$$cell.log || \
		{ cat build/merged/$$cell.log; exit 1; }; \
	done

# SAMPLES=0 trims the nominal part; 2 or more run that many mismatch samples.
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES)

# The summary line of signoff sim is short, so the bench's own print follows it.
model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	cat build/signoff/musth.sim.model/spec/model/$(CORNER)/command.log

test:
	python3 -m pytest -q tests

check: test layout netlists
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done
