# nova-merge: the circuit's runs and the checks CI makes.
#   make tt        every bench once at the typical corner, figures printed (signoff sim, schematic)
#   make test      what CI runs: the pytest cases, then the whole sign-off, then the pending list
#   make pytest    the pytest cases alone
#   make signoff   the whole sign-off alone (minutes; its last line is the verdict)
#   make review    the headroom figures of the design review (DR3, DR4) at ss_hot and ss_cold
#   make corners   the tune and conv benches at every corner (DR1, DR2), one after the other
#   make gmid      remake the gm/ID tables (tools/gmid) and check them against ngspice
#   make kick      remake cells/nova_kick.spice (tools/noise.py) from .noise
# Results of the long targets are written to runs/ with their logs, failures too.

PY ?= python3
CFG := signoff/nova.toml
BENCHES := tune conv loft startup power
CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: tt test pytest signoff review corners gmid kick pending

tt:
	@set -e; for b in $(BENCHES); do signoff sim $(CFG) $$b --corner tt; done

test: pytest signoff pending

pytest:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CFG)

pending:
	@echo "== signoff/pending (open items, printed by CI)"
	@cat signoff/pending

review:
	@mkdir -p runs
	@for c in ss_hot ss_cold; do signoff sim $(CFG) power --corner $$c 2>&1 | tee runs/review_$$c.log; done

corners:
	@mkdir -p runs
	@for b in tune conv; do for c in $(CORNERS); do \
	  signoff sim $(CFG) $$b --corner $$c 2>&1 | tee runs/$${b}_$$c.log; done; done

gmid:
	$(PY) tools/gmid/sweep.py
	$(PY) tools/gmid/check.py

kick:
	$(PY) tools/noise.py
