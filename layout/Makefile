# make -C layout: the core's GDS in ../build/layout, its rule figures and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
B := ../build/layout

.PHONY: all gds rules merged png
all: gds rules merged

gds: $(B)/ota.gds
$(B)/ota.gds: ota.tcl
	mkdir -p $(B)
	rm -f $@
	cd .. && OTA_GDS=build/layout/ota.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout/ota.log 2>&1 </dev/null
	@grep -q '^ota: ' $(B)/ota.log || { grep -i error $(B)/ota.log; exit 1; }

# magic's extraction through signoff, its parallel fingers merged: the netlist the filter's
# benches simulate (signoff/ariboost.toml's extracted key)
merged: $(B)/ota.gds
	cd .. && signoff extract signoff/ota.toml ota && $(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/layout/ota_merged.spice

rules: $(B)/ota.gds
	$(PYTHON) rules.py $<

png: $(B)/ota.gds
	$(PYTHON) png.py $< ota.png 1600 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
