# Nanoharvest: make targets. Every run goes through signoff, the project's
# sign-off tool; results land in build/signoff/.
CONFIG  := signoff/nanoharvest.toml
OUTSIDE := benches/outside_ci.toml
PYTHON  ?= python3

.PHONY: chain test pytest signoff sim-% corners-% onset brownout tune-lmatch clean

# The main job: the whole chain, carrier in, 1.20 V out, at typical.
chain:
	signoff sim $(CONFIG) chain --corner tt

# The test command (.ci/run calls it): unit tests, then the whole sign-off.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The pending list first, so that the verdict is the last line.
signoff:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	signoff run $(CONFIG)

# One bench at typical while designing: make sim-pce
sim-%:
	signoff sim $(CONFIG) $* --corner tt

# One bench at every corner: make corners-pce
corners-%:
	for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) $* --corner $$c --samples 0 || exit 1; done

# Outside CI (results recorded in docs/): the whole chain from zero at +3 dBm,
# and a brown-out of VRECT.
onset:
	signoff sim $(OUTSIDE) onset --corner tt

brownout:
	signoff sim $(OUTSIDE) brownout --corner tt

# The L-match values (benches/lmatch.spice) come from this sweep, run once at tt.
tune-lmatch:
	$(PYTHON) benches/tune_lmatch.py

clean:
	rm -rf build
