# The controller's logic bench outside signoff: benches/logic.py (the controller's RTL around
# the real-number model, and the reset test, in Icarus) in a fresh build/logic, as signoff
# runs it in its run folder. Included by the top Makefile; run from the repository root.
#
#   logic    prints the failed checks and the figures failures, checks, reset_unknown_outputs;
#            logs and compiled benches in build/logic

PYTHON ?= python3

.PHONY: logic

logic:
	rm -rf build/logic
	mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) benches/logic.py > build/logic/run.log 2>&1; \
	  rc=$$?; cat build/logic/run.log; exit $$rc
