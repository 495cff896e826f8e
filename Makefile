SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ariboost.toml
NPROC := $(shell nproc)
TT_BENCHES := filter_ac settle power startup ota_dc ota_noise ota_loop model logic_tb logic_flow

.PHONY: all coefficients test unit layout signoff pending sweeps crossings behaviour slowramp noise-shares clean
comma := ,

# main job: every bench at tt side by side, every figure with met or missed; fails only when a
# bench cannot run
all: coefficients layout logic
	@mkdir -p build; status=0; \
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt --samples 0 -j $(NPROC) --out build/main \
	  2>&1 | tee build/main.log || true; \
	if grep -qE "not measured|gave no value|runs failed|Error" build/main.log; then \
	  echo "a bench could not run: see build/main.log"; exit 1; fi

coefficients:
	$(PYTHON) model/coefficients.py

# ci: the project's own tests, the drawn core, both sign-off runs, the open items
test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(MAKE) -C layout gds rules merged

# the core alone, then the leaves' run beside the filter's (its few runs fill the cores that the
# filter's longest runs and faults leave idle); each run's log whole, in turn
signoff:
	@mkdir -p build; status=0; \
	run() { start=$$(date +%s); \
	  /usr/bin/time -f "cpu time of signoff run $$1: %U s user, %S s system" signoff run $$1; rc=$$?; \
	  echo "wall time of signoff run $$1: $$(( $$(date +%s) - start )) s on $(NPROC) cores"; return $$rc; }; \
	run signoff/ota.toml || status=1; \
	run signoff/blocks.toml > build/signoff_blocks.log 2>&1 & blocks=$$!; \
	run $(CONFIG) || status=1; \
	wait $$blocks || status=1; cat build/signoff_blocks.log; \
	$(PYTHON) benches/run_times.py build/signoff/ota/spec build/signoff/blocks/spec \
	  build/signoff/ariboost/spec || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# switch on-resistance from 0.3 to 0.8 v, at ss_cold 1.08 v and at tt
sweeps:
	signoff sim $(CONFIG) switch_ron --corner ss_cold --samples 0
	signoff sim $(CONFIG) switch_ron --corner tt --samples 0

# outside ci: every bench of each block at the crossings of the ranges (scratch corners,
# signoff/crossings.toml.in), two runs at a time (J=1 for one); make crossings BENCHES="ota_dc
# ota_noise" runs a subset; figures land in build/crossings.log
CROSSINGS := ss_cold_hv ff_hot_lv tt_cap_slow tt_cap_fast
CROSSING_BENCHES := filter_ac power startup settle switch_ron ota_dc ota_noise ota_loop model
crossings: BENCHES ?= $(CROSSING_BENCHES)
crossings:
	@mkdir -p build; { echo "# written by make crossings from signoff/crossings.toml.in and $(CONFIG)"; \
	  cat signoff/crossings.toml.in; grep -v '^include' $(CONFIG) | \
	  awk '/^\[/ { skip = ($$0 == "[[fault]]") } !skip'; } > build/crossings.toml; \
	signoff sim build/crossings.toml $(BENCHES) --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) \
	  --samples 0 -j $(or $(J),2) --out $(or $(OUT),build/crossings) 2>&1 | tee build/crossings.log

# outside ci: the datasheet's behaviour benches (signoff/behaviour.toml.in): supply rejection at
# tt, nominal and over mismatch samples; overload recovery at tt and ss_hot; re-enable of the
# whole top at tt; the hold-phase kick on v1 at ss_hot; two runs at a time; make behaviour
# BENCHES="overload" runs a subset; figures land in build/behaviour.log
BEHAVIOUR_BENCHES := supply_rej overload reenable kick
BEHAVIOUR_SAMPLES := 5
behaviour: BENCHES ?= $(BEHAVIOUR_BENCHES)
behaviour:
	@mkdir -p build; { echo "# written by make behaviour from signoff/ariboost.toml and signoff/behaviour.toml.in"; \
	  cat $(CONFIG) signoff/behaviour.toml.in; } > build/behaviour.toml; \
	out=$(or $(OUT),build/behaviour); status=0; \
	( for b in $(BENCHES); do case $$b in \
	  supply_rej) signoff sim build/behaviour.toml $$b --corner tt --samples 0 -j 2 --out $$out/$$b || status=1; \
	    signoff sim build/behaviour.toml $$b --corner tt --samples $(BEHAVIOUR_SAMPLES) -j 2 \
	      --out $$out/$${b}_mismatch || status=1;; \
	  overload) signoff sim build/behaviour.toml $$b --corner tt,ss_hot --samples 0 -j 2 --out $$out/$$b || status=1;; \
	  reenable) signoff sim build/behaviour.toml $$b --corner tt --samples 0 -j 1 --out $$out/$$b || status=1;; \
	  kick) signoff sim build/behaviour.toml $$b --corner ss_hot --samples 0 -j 1 --out $$out/$$b || status=1;; \
	  *) echo "make behaviour: no bench $$b"; status=1;; \
	esac; done; exit $$status ) 2>&1 | tee build/behaviour.log; exit $${PIPESTATUS[0]}

# the analog part after a 100 us supply ramp at ss_hot, its reset held by the bench through the ramp
# and released where ctrl would release it (benches/slowramp.sp; the whole top holds about 150
# cpu-minutes); settling of each signal, the rail check from en (0.4 us after the ramp) and four
# hours for the run (signoff's default is 30 minutes)
SLOWRAMP_POST := python3 benches/startup_fit.py --file slowramp.txt --t-phase 95e-9 --band-mv 2 \
  --names vdd vbn vbp vbcn vbcp vcm vcmi vcmc nb1p nb1n pb1p pb1n nb2p nb2n pb2p pb2n cm1 cm2 \
  ncs1p ncs1n fold1p fold1n ncs2p ncs2n fold2p fold2n \
  --band vbn=1 --band vbp=1 --band vbcn=1 --band vbcp=1 --band vcm=1 --band vcmi=1 --band vcmc=1 \
  --off-rails nb1p nb1n pb1p pb1n nb2p nb2n pb2p pb2n ncs1p ncs1n fold1p fold1n ncs2p ncs2n \
  fold2p fold2n --t-valid 100.4e-6 --vdd vdd --rail-mv 50
slowramp:
	@mkdir -p build; { echo "# written by make slowramp from signoff/ariboost.toml"; cat $(CONFIG); \
	  printf '\n[[bench]]\nname = "slowramp"\ndeck = "benches/slowramp.sp"\nminutes = 240\n'; \
	  printf 'post = """%s"""\n' "$(SLOWRAMP_POST)"; } > build/slowramp.toml
	signoff sim build/slowramp.toml slowramp --corner ss_hot --samples 0 -j 1 \
	  --out $(or $(OUT),build/slowramp) 2>&1 | tee build/slowramp.log

# ota_noise's share of each device group at 1 mhz, on the schematic, at 85 c and 1.08 v at tt,
# ss and ff (the noise row's worst points)
NOISE_GROUPS := --group 'pair=xi1.xota.xm[12][.]' --group 'tail=xi1.xota.xmt[.]' \
  --group 'psource=xi1.xota.xmps' --group 'pcascode=xi1.xota.xmpc' \
  --group 'ncascode=xi1.xota.xmnc' --group 'sink=xi1.xota.xmns' \
  --group 'boost_n=xi1.xota.xbn' --group 'boost_p=xi1.xota.xbp' --vn 'vn_1mhz_nv=xi1.xota.'
noise-shares:
	@for c in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) ota_noise --corner $$c --at temp=85 --at vdd=1.08 --samples 0 --schematic \
	    --out build/noise >/dev/null; \
	  echo "== ota_noise shares at $$c, 85 c, 1.08 v (schematic)"; \
	  SIGNOFF_DIR=build/noise/spec/ota_noise/$${c}_temp_85.0_vdd_1.08 $(PYTHON) benches/noise_share.py --file noise.raw \
	    --freq 1e6 $(NOISE_GROUPS) || exit 1; done 2>&1 | tee build/noise-shares.log

clean:
	rm -rf build

# the model bench at tt: the ota's runs, the whole filter at 250 khz and the model
.PHONY: model
model:
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model

# control logic: the stock flow, the routed netlist as the kit's transistor-level cells
# (build/flow/ctrl.spice) and as an icarus simulation for filter_ac's d_cosim
# (build/flow/ctrl.vvp), the bench on the rtl and the routed netlist; about 1 cpu-minute.
# signoff reads the flow's reports and netlist, so it runs after this.
.PHONY: logic ctrl-tr ctrl-png
logic:
	bash flow/run.sh
	$(PYTHON) tb/run_tb.py --netlist build/flow/results/ihp-sg13g2/ctrl/base/6_final.v --workdir build/tb

signoff: logic

# outside ci: cells/ctrl.spice alone at ss_hot and ff_cold (benches/ctrl_tr.sp, about 3.3 cpu-minutes
# a corner); figures in build/ctrl_tr.log
ctrl-tr:
	@mkdir -p build; echo "# written by make ctrl-tr from signoff/ariboost.toml" > build/ctrl_tr.toml; \
	cat $(CONFIG) >> build/ctrl_tr.toml; \
	printf '\n[[bench]]\nname = "ctrl_tr"\ndeck = "benches/ctrl_tr.sp"\n' >> build/ctrl_tr.toml; \
	{ signoff sim build/ctrl_tr.toml ctrl_tr --corner ss_hot --samples 0 --out build/ctrl_tr/ss_hot; \
	  signoff sim build/ctrl_tr.toml ctrl_tr --corner ff_cold --samples 0 --at trap=1 \
	    --out build/ctrl_tr/ff_cold; } 2>&1 | tee build/ctrl_tr.log

# the routed ctrl's image for the repository, after make logic
ctrl-png:
	$(PYTHON) flow/png.py build/flow/reports/ihp-sg13g2/ctrl/base/final_routing.webp.png doc/ctrl_routed.png

# the ota without boosters against the ota (ota_dc, settle at tt and ss_hot); outside ci; figures
# in build/plain/plain.md
.PHONY: plain plots
plain: layout
	$(PYTHON) benches/plain.py --corners tt ss_hot

# the datasheet's plots into doc/img, from their own runs and make plain's; outside ci; needs
# matplotlib
plots: layout
	@test -f build/plain/plain.md || $(MAKE) plain
	$(PYTHON) doc/plots.py

# outside ci: the analog part's harmonics at 0.8 vpp differential near 195 khz, a coherent record
# of 256 output samples (benches/tone_hd.sp), at TONE_CORNER (default ss_hot; about an hour);
# figures in build/tone_hd.log
TONE_CORNER ?= ss_hot
.PHONY: tone
tone: layout
	@mkdir -p build; echo "# written by make tone from signoff/ariboost.toml" > build/tone.toml; \
	cat $(CONFIG) >> build/tone.toml; \
	printf '\n[[bench]]\nname = "tone_hd"\ndeck = "benches/tone_hd.sp"\nminutes = 120\npost = "python3 benches/tone_hd.py --t-out 95e-9 --n-rec 256 --tone-bin 5"\n' >> build/tone.toml; \
	signoff sim build/tone.toml tone_hd --corner $(TONE_CORNER) --samples 0 $(TONE_AT) \
	  --out build/tone/$(TONE_CORNER) 2>&1 | tee build/tone_hd.log
