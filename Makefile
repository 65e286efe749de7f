# Nanoharvest: make targets. Every run goes through signoff, the project's
# sign-off tool; results land in build/signoff/.
CONFIG  := signoff/nanoharvest.toml
OUTSIDE := benches/outside_ci.toml
PYTHON  ?= python3

.PHONY: chain test pytest signoff layout dnw-net layout-plot sim-% corners-% onset onset-stress brownout command-rf command-feed command-curve crossings plots minutes tune-lmatch clean

# The main job: the whole chain, carrier in, 1.20 V out, at typical.
chain:
	signoff sim $(CONFIG) chain --corner tt

# The test command (.ci/run calls it): unit tests, then the whole sign-off.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The pending list first, so that the verdict is the last line; the drawn
# rectifier's own configuration, then the macro's.
signoff: layout dnw-net
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	signoff run signoff/rectifier.toml
	signoff run $(CONFIG)

# The rectifier's layout from its Magic script, into build/layout/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build && rm -f build/layout/rectifier.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s build/layout/rectifier.gds || { echo "no layout written: build/layout.log"; exit 1; }

# The deep n-well's net, read from Magic's extraction: LVS cannot see it,
# as the well's ring is no device's body.
dnw-net: layout
	$(PYTHON) layout/dnw_net.py build/layout/rectifier.gds

# The layout's picture (KLayout's Python module of $PYTHON_EXE).
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/rectifier.gds doc/plots/rectifier_layout.png

# One bench at typical while designing: make sim-pce
sim-%:
	signoff sim $(CONFIG) $* --corner tt

# One bench at every corner: make corners-pce
corners-%:
	for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) $* --corner $$c --samples 0 || exit 1; done

# Outside CI (results in the run records): the whole chain from zero at +3 dBm
# at every corner (about an hour each, side by side),
# and a brown-out of VRECT.
onset:
	signoff sim $(OUTSIDE) onset

# Device stress at carrier onset, +3 and +6 dBm, every corner (about 45
# minutes side by side).
onset-stress: layout
	signoff sim $(OUTSIDE) onset_stress

brownout:
	signoff sim $(OUTSIDE) brownout --corner tt

# A reader command on the carrier itself, 6.8 nF on VRECT, from a settled
# preset (several hours a corner, side by side; one corner: CORNERS=tt).
CORNERS ?= tt,ss_cold,ff_hot
command-rf: layout
	signoff sim $(OUTSIDE) command_rf --corner $(CORNERS) --samples 0

# The least feed that carries a reader command, on the model fitted at each
# corner in turn (run records); the transistors at tt and 100 uA each side
# of it. A load that no feed carries fails the target.
FEED_RUNS ?= build/signoff/command_feed
command-feed: layout
	status=0; for c in tt ss_cold ff_hot; do \
	  MODEL_WORKERS=2 nice signoff sim $(OUTSIDE) command_feed --corner $$c --samples 0 -j 1 --out $(FEED_RUNS)_$$c || status=1; \
	done; \
	$(PYTHON) model/command_feed.py gather $(foreach c,tt ss_cold ff_hot,$(FEED_RUNS)_$(c)) && exit $$status

# The command bench's curve at the three corners, two at a time, drawn into
# doc/plots/command.png.
CURVE_RUN ?= build/signoff/command_curve
command-curve: layout
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check matplotlib
	nice signoff sim $(OUTSIDE) command_curve --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(CURVE_RUN)
	build/venv/bin/python doc/command_curve.py --draw $(CURVE_RUN) doc/plots/command.png

# The plan's crossed corners (benches/crossings.toml), outside CI, no mismatch.
CROSSED := ss_cold_rclow,ff_hot_rchigh,ff_hot_145,ss_hot_145,ff_cold_175,sf_cold_145,fs_hot_145
crossings:
	signoff sim benches/crossings.toml chain startup startup_slow dropout iq trim_dc onset_dc ldo_loop bgr_loop lim_loop psrr --corner $(CROSSED) --samples 0

# The datasheet's curves (doc/plots.py), into doc/plots/: the three corners
# two at a time, then the drawing from their records.
PLOTS_RUN := build/signoff/outside_ci.sim.plots
plots: layout
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check matplotlib
	signoff sim $(OUTSIDE) plots --samples 0 -j 2 --out $(PLOTS_RUN)
	build/venv/bin/python doc/plots.py --draw $(PLOTS_RUN)/spec/plots doc/plots

# Minutes per bench (design review R8): each bench of the configuration alone,
# at every corner and sample that signoff runs, one bench at a time; a bench
# whose row is missed is timed all the same and marked.
minutes:
	@for b in $$($(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))"); do \
	  s=$$(date +%s); \
	  if signoff sim $(CONFIG) $$b > build/minutes-$$b.log 2>&1; then m=""; else m=" (a row missed or the run failed: build/minutes-$$b.log)"; fi; \
	  e=$$(date +%s); echo "$$b: $$(( e - s )) s$$m"; \
	done

# The model's records (run records): fitted at each corner in turn, VOUT and turn-on against available power.
.PHONY: model-records yield
RECORDS := $(foreach c,tt ss_cold ff_hot,build/signoff/model_records_$(c))
model-records: layout
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check matplotlib
	status=0; for c in tt ss_cold ff_hot; do \
	  MODEL_WORKERS=2 nice signoff sim $(OUTSIDE) model_records --corner $$c --samples 0 -j 1 --out build/signoff/model_records_$$c || status=1; \
	done; \
	build/venv/bin/python model/records.py gather doc/plots $(RECORDS) && exit $$status

# Trim yield on the model (run records): 20 mismatch samples a corner, then 10000 draws each, trimmed and judged.
YIELDS := $(foreach c,tt ss_cold ff_hot,build/signoff/yield_$(c))
yield: layout
	status=0; for c in tt ss_cold ff_hot; do \
	  nice signoff sim $(OUTSIDE) yield_samples --corner $$c --samples 20 -j 2 --out build/signoff/yield_samples_$$c || status=1; \
	  MODEL_WORKERS=2 nice signoff sim $(OUTSIDE) yield --corner $$c --samples 0 -j 1 --out build/signoff/yield_$$c || status=1; \
	done; \
	python3 model/yield_.py table $(YIELDS) && exit $$status

# The L-match values (benches/lmatch.spice) come from this sweep, run once at tt.
tune-lmatch:
	$(PYTHON) benches/tune_lmatch.py

clean:
	rm -rf build
