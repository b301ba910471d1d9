# rhotick: the main job and the tests.
#   make loop                 the whole loop on transistors at typical, from power-up: prints the locked frequency
#   make test                 the measurement tests, the drawn core (layout) and its extraction, then `signoff run` on each
#                             configuration in signoff/
#   make bench B=vco C=slow   one bench at one corner while designing
CONFIG  := signoff/rhotick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY      ?= python3
B       ?= loop
C       ?= typical

.PHONY: loop test unit signoff bench pending crossings flow mc-long
JOBS    ?= 8

# loop and bench simulate the drawn core's reduced extraction (build/extracted/core_reduced.spice), so they build it
# first: extract depends on layout.
loop: extract
	signoff sim $(CONFIG) loop --corner typical

test: unit extract signoff

unit:
	$(PY) -m pytest -q tests

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off. signoff exits non-zero on
# SIGNOFF FAIL or ERROR, which fails this target.
signoff: pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending

bench: extract
	signoff sim $(CONFIG) $(B) --corner $(C)

# flow: rtl/rhotick_ctrl.sv through the stock ORFS flow for ihp-sg13g2 (flow/run.sh) into build/flow; prints
# slack, derate and violations (the sign-off run's bench flow runs the same script).
flow:
	bash flow/run.sh

# crossings: each block bench once at each crossing of the specification's ranges, outside CI (which
# crossings: bench/crossings.toml; figures: doc/crossings.md). A crossing is NAME:CONFIG:CORNER:VDD, VDD
# empty where the corner's own: the first two are the locked slow and fast corners at the other end of the
# supply range, the last two the passive crossings of bench/crossings.toml. One run folder a run,
# build/crossings/NAME/BENCH, its printout in NAME/BENCH.log; XJOBS runs at a time, one ngspice each; the
# longest benches go first. Every printout is shown at the end, then the wall time; any failed run fails it.
# The loop and model benches run at the two supply crossings as well (the near-lock start is keyed on the
# corner's process, so a crossing starts from its own process's lock).
XBENCHES   := vco fvc div2 pulsegen opamp pm
XCROSSINGS := ss_1v32_m40:signoff/rhotick.toml:slow:1.32 ff_1v08_85:signoff/rhotick.toml:fast:1.08 \
              ss_bcs:bench/crossings.toml:ss_bcs: ff_wcs:bench/crossings.toml:ff_wcs:
XLOOP      := loop model
XLOOPCROSS := ss_1v32_m40:signoff/rhotick.toml:slow:1.32 ff_1v08_85:signoff/rhotick.toml:fast:1.08
XJOBS      ?= 3

crossings: extract
	@t0=$$(date +%s); date -u '+== crossings: started %Y-%m-%d %H:%M UTC'; rc=0; \
	{ for b in $(XLOOP); do for x in $(XLOOPCROSS); do echo "$$x:$$b"; done; done; \
	  for b in $(XBENCHES); do for x in $(XCROSSINGS); do echo "$$x:$$b"; done; done; } | \
	xargs -P $(XJOBS) -n 1 sh -c 'IFS=:; set -- $$1; IFS=" "; d=build/crossings/$$1; at=; \
	  if [ -n "$$4" ]; then at="--at vdd=$$4"; fi; mkdir -p $$d; \
	  signoff sim $$2 $$5 --corner $$3 $$at --out $$d/$$5 >$$d/$$5.log 2>&1; r=$$?; \
	  echo "== $$1 $$5: signoff sim $$2 $$5 --corner $$3 $$at: exit $$r"; exit $$r' run || rc=1; \
	for x in $(XLOOPCROSS); do n=$${x%%:*}; for b in $(XLOOP); do \
	  echo "== $$n $$b"; cat build/crossings/$$n/$$b.log; done; done; \
	for x in $(XCROSSINGS); do n=$${x%%:*}; for b in $(XBENCHES); do \
	  echo "== $$n $$b"; cat build/crossings/$$n/$$b.log; done; done; \
	echo "== crossings: wall time $$(( $$(date +%s) - t0 )) s"; exit $$rc

# layout: the drawn core (layout/core.py, the kit's PCells) into build/layout/core.gds; layout-png: its picture
# doc/core_layout.png from that GDS (scripts/plot_layout.py). `signoff run signoff/core.toml` judges the GDS.
KLAYOUT_ENV := KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout
.PHONY: layout layout-png extract

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/core.py

# extract: Magic's extraction of the drawn core (`signoff extract`, build/extracted/core.spice) and its reduction
# for the loop's benches (layout/reduce_pex.py: fingers and resistor segments merged, the wiring capacitance kept) into
# build/extracted/core_reduced.spice, the core that signoff/rhotick.toml simulates.
extract: layout
	signoff extract signoff/core.toml core
	$(PY) layout/reduce_pex.py

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -r scripts/plot_layout.py

# datasheet-plots: the datasheet's curves (doc/powerup.png, freq_temp.png, ripple.png, pm.png) from the run
# folders of the last `signoff run signoff/rhotick.toml` (build/signoff/rhotick); LABEL names that run.
LABEL ?= the last sign-off run in build/signoff/rhotick, extracted core
.PHONY: datasheet-plots

datasheet-plots:
	$(PY) scripts/plot_datasheet.py build/signoff/rhotick --label "$(LABEL)"

# model-records: the model's temperature ramp (-40 to 85 C) and supply step (1.2 to 1.08 V) outside CI, from
# block simulations at typical (scripts/model_records.py): doc/model_temp.png, doc/model_step.png
.PHONY: model-records
model-records:
	$(PY) scripts/model_records.py --config $(CONFIG)

# mc-long: the mismatch run of the sigma row at 100 samples at typical (DR-27), outside CI, with the loop,
# start-up and ripple decks at the three corners and 20 mismatch samples each at slow and fast: every loop
# record on the SoC domain's supply (bench/fixture.sp), at least 150 in one run. Each run folder's log says
# whether it ran through; the figures and every failure, with its time, are recorded in doc/notes.md.
mc-long: extract
	@t0=$$(date +%s); rc=0; \
	signoff sim $(CONFIG) mc --samples 100 -j $(JOBS) --out build/mc_long/typical > build/mc_long.typical.log 2>&1 || rc=1; \
	signoff sim $(CONFIG) loop startup_top startup_low ripple -j $(JOBS) --out build/mc_long/decks > build/mc_long.decks.log 2>&1 || rc=1; \
	signoff sim $(CONFIG) mc --corner slow,fast --samples 20 -j $(JOBS) --out build/mc_long/corners \
	  > build/mc_long.corners.log 2>&1 || rc=1; \
	cat build/mc_long.typical.log build/mc_long.decks.log build/mc_long.corners.log; \
	echo "== runs that stopped with 'timestep too small':"; grep -l 'timestep too small' -r build/mc_long --include=run.log || true; \
	echo "== mc-long: wall time $$(( $$(date +%s) - t0 )) s"; exit $$rc

# mismatch-split: the untrimmed frequency spread under mismatch split by device group, outside CI: one run of
# bench/mismatch_split.sp at typical on the schematic (DC sensitivities of the charge current and of the op-amp's
# offset to each device's Vt and current factor), times the kit's local sigmas (scripts/mismatch_split.py, which
# writes its own scratch configuration beside build/mismatch_split). Prints the table; figures in doc/notes.md.
.PHONY: mismatch-split
mismatch-split:
	$(PY) scripts/mismatch_split.py --config $(CONFIG) --out build/mismatch_split
