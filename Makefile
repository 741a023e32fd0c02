# SUCIL: make targets. The two a user needs first:
#   make loop   the main job: the whole-transistor settled run at the typical corner (bench `loop`
#               with SUCIL_PATH=whole; the bench's default, which CI runs, is the specification's
#               two runs: SUCIL_PATH=two)
#   make test   the project's own tests (pytest), which .ci/run calls
# Every simulation goes through the project's sign-off command `signoff`; runs land in build/.
CONFIG  := signoff/sucil.toml
BCONFIG := benches/blocks.toml   # the sign-off configuration plus the block benches (not in CI)
CORNERS := tt ss ff
BLOCKS  := repbias inj trim phbuf pmux div fcnt pfd cp pregen pgen dcdl sampler phsnap kicksync
PY      ?= python3

.PHONY: loop loop-corners test osc osc-step-check osc-mm osc-mm-64 osc-nom blocks signoff wire2x plots clean model-held model-rtl rtl-check reset-test logic-bench model-bench crossings jitter jitter-plot jitter-isf-half

# the loop bench's two runs at all three corners, the injection-off step at every corner too
# (CI runs the bench at tt only, for its cost: doc/loopbench.md section 13, doc/ci-time.md)
loop-corners:
	for c in $(CORNERS); do SUCIL_CORNERS=tt,ss,ff SUCIL_PUMP_CORNERS=tt,ss,ff signoff sim $(CONFIG) loop --corner $$c --out build/loop_$$c || exit 1; done

loop:
	SUCIL_PATH=whole signoff sim $(CONFIG) loop --corner tt --out build/loop_tt

test:
	$(PY) -m pytest -q

osc:
	for c in $(CORNERS); do signoff sim $(CONFIG) osc --corner $$c --out build/osc_$$c || exit 1; done

# The osc bench with its step-halving check (outside CI, which runs the bench without it): the
# tuning runs that give f_high and f_low run again at half their step, and a point that moves over
# 0.3 % fails the run (scripts/osc.py STEP_CHECK, STEP_TOL); two tuning runs more than the bench.
# STEP_CORNERS picks the corners (signoff adds a -40 C run at tt and ss for the rows held there);
# doc/osc-design.md records its runs.
STEP_CORNERS ?= tt
osc-step-check:
	for c in $(STEP_CORNERS); do OSC_STEP_CHECK=1 signoff sim $(CONFIG) osc --corner $$c --out build/osc_step_$$c || exit 1; done

# The oscillator mismatch bench (scripts/oscmm.py) at every corner (8 seeds, as CI runs it), and
# with 64 seeds a corner and the half-step check (outside CI: eight times a corner's 8-seed CPU,
# about 2 to 4.5 CPU-hours at the rates of doc/osc-mm.md; MM_CORNERS picks the corners;
# doc/osc-mm.md records its runs).
MM_CORNERS ?= tt
osc-mm:
	for c in $(CORNERS); do signoff sim $(CONFIG) osc_mm --corner $$c --out build/mm_$$c || exit 1; done

osc-mm-64:
	for c in $(MM_CORNERS); do OSCMM_SEEDS=64 OSCMM_STEP_CHECK=1 signoff sim $(CONFIG) osc_mm --corner $$c --out build/mm64_$$c || exit 1; done

# The short nominal bench (scripts/oscmm.py --nominal, bench osc_nom: the row phase_spacing_nominal
# and the circuit fault aimed at it) at every corner.
osc-nom:
	for c in $(CORNERS); do signoff sim $(CONFIG) osc_nom --corner $$c --out build/nom_$$c || exit 1; done

# Block benches at every corner (their figures feed the datasheet; no row reads them).
blocks:
	for b in $(BLOCKS); do for c in $(CORNERS); do \
	  signoff sim $(BCONFIG) $$b --corner $$c --out build/blk_$${b}_$$c || exit 1; done; done

signoff:
	signoff run $(CONFIG)

# Doubled wire load (0.3 fF) on every bench at every corner; the results are recorded by hand in
# doc/ only from the logs this target leaves in build/wire2x_*.
wire2x:
	for b in osc loop $(BLOCKS); do for c in $(CORNERS); do \
	  signoff sim $(BCONFIG) $$b --corner $$c --at cwire=0.3e-15 --out build/wire2x_$${b}_$$c || exit 1; done; done

# The logic (rtl/): Yosys reads and synthesises it; any warning, latch or multiple driver fails.
rtl-check:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -s rtl/synth.ys > /dev/null
	@if grep -Ein '^warning:|latch inferred|conflicting driver|multiple driver' build/rtl/yosys.log; then \
	  echo "rtl-check: FAILED: warnings above (build/rtl/yosys.log)"; exit 1; fi
	@grep -E ' cells$$|DFF' build/rtl/yosys.log | tail -7
	@echo "rtl-check: no latch, no multiple driver, no warning"

# The reset test (Icarus) and the logic bench (Verilator), as the benches `reset` and `logic` run them.
reset-test:
	bash tb/reset.sh

logic-bench:
	bash tb/logic.sh

# Crossings (design review R11), outside CI: every block bench and the osc bench once at slow and
# cold (sc: ss, -40 C), fast and hot at low supply (fh: ff, 0.665 V, 125 C), and with the passives at
# the opposite end to the devices (sp: ss, R x0.85, C x0.9; fp: ff, R x1.15, C x1.1).
# Figures go to doc/crossings.md from the logs this target leaves in build/xing_*.
XBENCH   ?= osc $(BLOCKS)
XINGS    ?= sc fh sp fp
# sp and fp set only the passives that a bench uses (signoff refuses a parameter a deck never uses);
# a bench with neither is its corner and is not rerun.
crossings:
	mkdir -p build
	for b in $(XBENCH); do for x in $(XINGS); do \
	  case $$x in sc) c=ss; a="--at temp=-40";; fh) c=ff; a="--at vdd=0.665 --at temp=125";; \
	    sp) c=ss; r=0.85; k=0.9;; fp) c=ff; r=1.15; k=1.1;; esac; \
	  if [ $$x = sp ] || [ $$x = fp ]; then a="--at rscale=$$r --at cscale=$$k"; fi; \
	  o=build/xing_$${b}_$$x; \
	  signoff sim $(BCONFIG) $$b --corner $$c $$a --out $$o > $$o.txt 2>&1; rc=$$?; \
	  if [ $$rc != 0 ] && grep -q "never uses {cscale}" $$o.txt; then a="--at rscale=$$r"; \
	    signoff sim $(BCONFIG) $$b --corner $$c $$a --out $$o > $$o.txt 2>&1; rc=$$?; fi; \
	  if [ $$rc != 0 ] && grep -q "never uses {rscale}" $$o.txt; then a="--at cscale=$$k"; \
	    signoff sim $(BCONFIG) $$b --corner $$c $$a --out $$o > $$o.txt 2>&1; rc=$$?; fi; \
	  echo "$$b $$x --corner $$c $$a: exit $$rc" >> build/xing_runs.txt; done; done

# MM_RUNS: the osc_mm runs that doc/osc-mm.md records (one folder a corner)
MM_RUNS ?= build/mm_tt2 build/mm_ss3
plots:
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py
	$(PY) scripts/plot_oscmm.py $(MM_RUNS)

# The loop model (model/): Verilator builds, with held codes or with the RTL as the logic.
VERILATOR ?= verilator
MODEL_SV  := model/sucil_refgen.sv model/sucil_plant.sv model/sucil_model.sv
MODEL_VFLAGS := --binary --timing -j 2 -Wno-ZERODLY -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND --top-module sucil_model

# the model bench at every corner (block decks, fits, model runs with the RTL; about 6 to 13
# minutes of wall a corner here)
model-bench:
	for c in $(CORNERS); do signoff sim $(CONFIG) model --corner $$c --out build/model_$$c || exit 1; done

# the random-jitter budget (an estimate) at every corner; jitter-plot draws the ss run's
jitter:
	for c in $(CORNERS); do signoff sim $(CONFIG) jitter --corner $$c --out build/jit_$$c || exit 1; done

# the ISF's halving check (outside CI): the ss run with the ISF runs at half the step
jitter-isf-half:
	JITTER_ISF_HALF=1 signoff sim $(CONFIG) jitter --corner ss --out build/jit_ss_half

jitter-plot:
	$(PY) budget/plot_phase_noise.py build/jit_ss/spec/jitter/ss/phase_noise.csv doc/plots/phase_noise.png \
	  "signoff sim signoff/sucil.toml jitter --corner ss (schematic, ESTIMATE)"

model-held: build/model/held/vmodel
model-rtl: build/model/rtl/vmodel

build/model/held/vmodel: $(MODEL_SV) model/sucil_regport.svh
	@mkdir -p build/model/held
	$(VERILATOR) $(MODEL_VFLAGS) -Mdir build/model/held -o vmodel $(MODEL_SV)

build/model/rtl/vmodel: $(MODEL_SV) model/sucil_regport.svh $(wildcard rtl/*.sv)
	@mkdir -p build/model/rtl
	$(VERILATOR) $(MODEL_VFLAGS) +define+SUCIL_RTL -Mdir build/model/rtl -o vmodel $(wildcard rtl/*.sv) $(MODEL_SV)

clean:
	rm -rf build
