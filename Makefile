# SUCIL: make targets. The two a user needs first:
#   make loop   the main job: the whole transistor loop at the typical corner (bench `loop`)
#   make test   the project's own tests (pytest), which .ci/run calls
# Every simulation goes through the project's sign-off command `signoff`; runs land in build/.
CONFIG  := signoff/sucil.toml
CORNERS := tt ss ff
BLOCKS  := repbias inj phbuf pmux div fcnt pfd cp pregen pgen dcdl sampler phsnap
PY      ?= python3

.PHONY: loop test osc blocks signoff wire2x plots clean

loop:
	signoff sim $(CONFIG) loop --corner tt --out build/loop_tt

test:
	$(PY) -m pytest -q

osc:
	for c in $(CORNERS); do signoff sim $(CONFIG) osc --corner $$c --out build/osc_$$c || exit 1; done

# Block benches at every corner (their figures feed the datasheet; no row reads them).
blocks:
	for b in $(BLOCKS); do for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $$b --corner $$c --out build/blk_$${b}_$$c || exit 1; done; done

signoff:
	signoff run $(CONFIG)

# Doubled wire load (0.3 fF) on every bench at every corner; the results are recorded by hand in
# doc/ only from the logs this target leaves in build/wire2x_*.
wire2x:
	for b in osc loop $(BLOCKS); do for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $$b --corner $$c --at cwire=0.3e-15 --out build/wire2x_$${b}_$$c || exit 1; done; done

plots:
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py

clean:
	rm -rf build
