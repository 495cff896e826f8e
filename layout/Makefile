# make -C layout: the drawn cells' GDS in ../build/layout, the core's rule figures, its merged
# extraction and the pictures
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
B := ../build/layout
LEAVES := tgate tgate_s tgate_bs tgate_bs_s cmfb bias clkdrv rstgate arr1 arr2
CELLS := ota $(LEAVES)

.PHONY: all gds rules merged png
all: gds rules merged

gds: $(CELLS:%=$(B)/%.gds)
$(B)/%.gds: %.tcl lib.tcl
	mkdir -p $(B)
	rm -f $@
	cd .. && GDS=build/layout/$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 </dev/null
	@grep -q '^$*: ' $(B)/$*.log || { grep -i error $(B)/$*.log; exit 1; }

# the cmfb places its switches' cells; the switches and the arrays share their procs
$(B)/cmfb.gds: $(B)/tgate_bs_s.gds $(B)/tgate_s.gds
$(B)/tgate.gds $(B)/tgate_s.gds $(B)/tgate_bs.gds $(B)/tgate_bs_s.gds: switch.tcl
$(B)/arr1.gds $(B)/arr2.gds: array.tcl

# magic's extraction through signoff, its parallel fingers merged: the netlist the filter's
# benches simulate (signoff/ariboost.toml's extracted key)
merged: $(B)/ota.gds
	cd .. && signoff extract signoff/ota.toml ota && $(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/layout/ota_merged.spice

rules: $(CELLS:%=$(B)/%.gds)
	@for g in $^; do echo "== rules.py $$g"; $(PYTHON) rules.py $$g || exit 1; done

png: $(B)/ota.gds
	$(PYTHON) png.py $< ota.png 1600 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
