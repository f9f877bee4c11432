# Kokiva build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl flow layout pex gmid check test signoff convert crossings held-converter plots timed-plots yield clean

all: rtl layout pex

rtl:
	$(MAKE) -C rtl

# the sequencer through the stock ORFS flow on sky130hd; prints its slack, violations and power
flow:
	$(PYTHON) flow/run.py

# every drawn leaf: layout/CELL.py draws build/lay/CELL.gds with the kit's device generators and
# redraws its picture doc/CELL_layout.png; layout/kit.py holds the drawing helpers they share
DRAWN := $(filter-out kit,$(basename $(notdir $(wildcard layout/*.py))))

layout: $(DRAWN:%=build/lay/%.gds)

build/lay/%.gds: layout/%.py layout/kit.py netlist/%.spice
	$(PYTHON) layout/$*.py

# each drawn leaf extracted by Magic (signoff extract), then its fingers merged so that benches run it
# at the schematic's speed; every capacitor of the extraction is kept. The extraction reads the leaf's
# own configuration without its extracted key, which names this target's own output.
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/lay/%.gds tools/merge_fingers.py signoff/%.toml
	mkdir -p build/pex
	sed '/^extracted = /d' signoff/$*.toml > build/pex/$*.magic.toml
	$(SIGNOFF) extract build/pex/$*.magic.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

check:
	$(PYTHON) -m pytest -q

# the project's test command: own tests, then the whole sign-off on every configuration
test: all check
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# one conversion run at typical: sixteen inputs and their codes
convert: all
	$(SIGNOFF) sim signoff/kokiva.toml conv --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) tools/crossings.py

# the memory cells' held output read at their pins in the whole converter, outside CI: at ff and at
# ss, 1.62 V, 125 C, about 15 minutes each, with the table of every hold in each run's folder
held-converter: all
	@status=0; \
	$(SIGNOFF) sim tools/heldconv.toml heldconv --corner ff -j 1 --out build/heldconv/ff || status=1; \
	$(SIGNOFF) sim tools/heldconv.toml heldconv --corner ss --at temp=125 -j 1 --out build/heldconv/ss_1v62_125c || status=1; \
	exit $$status

# the datasheet's curves: the model at tt, mem at tt, cmp's mismatch samples at tt, ss and ff
# (about 20 minutes), then doc/plot_*.png from their run folders. signoff sim exits 1 when a row
# is missed (the model's dnl_3sigma at tt is), so its status is ignored here. The folders are
# emptied first, and tools/plots.py fails on any file that a run did not leave.
plots: all
	rm -rf build/plots
	-$(SIGNOFF) sim signoff/kokiva.toml model --corner tt -j 1 --out build/plots/model
	-$(SIGNOFF) sim signoff/kokiva.toml mem --corner tt -j 1 --out build/plots/mem
	-$(SIGNOFF) sim signoff/kokiva.toml cmp --corner tt,ss,ff -j 2 --out build/plots/cmp
	$(PYTHON) tools/plots.py

# the timed mode's wake diagram and power curve: the wake bench at tt and the flow (about 15 minutes),
# then doc/plot_wake.png and doc/plot_timed_power.png from their run folders
timed-plots: all
	rm -rf build/plots/wake build/plots/flow
	-$(SIGNOFF) sim signoff/kokiva.toml wake --corner tt -j 1 --out build/plots/wake
	-$(SIGNOFF) sim signoff/kokiva.toml flow -j 1 --out build/plots/flow
	$(PYTHON) tools/plot_timed.py

# DNL yield of 1,000 model converters at tt, ss and ff from the model bench's own mismatch samples,
# outside CI (about 25 minutes); writes doc/yield.rst and doc/plot_yield.png
yield: all
	rm -rf build/yield
	$(PYTHON) tools/yield.py

clean:
	rm -rf build
