NETLIST := ../build/flow/results/ihp-sg13g2/ctrl/base/6_final.v

.PHONY: all rtl routed

all:
	python3 run_tb.py --netlist $(NETLIST) --workdir ../build/tb

rtl:
	python3 run_tb.py --workdir ../build/tb

routed:
	python3 run_tb.py --no-rtl --netlist $(NETLIST) --workdir ../build/tb
