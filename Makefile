# rhotick: the main job and the tests.
#   make loop                 the whole loop on transistors at typical, from power-up: prints the locked frequency
#   make test                 the measurement tests, then `signoff run` on each configuration in signoff/
#   make bench B=vco C=slow   one bench at one corner while designing
CONFIG  := signoff/rhotick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY      ?= python3
B       ?= loop
C       ?= typical

.PHONY: loop test unit signoff bench pending

loop:
	signoff sim $(CONFIG) loop --corner typical

test: unit signoff

unit:
	$(PY) -m pytest -q tests

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off. signoff exits non-zero on
# SIGNOFF FAIL or ERROR, which fails this target.
signoff: pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)
