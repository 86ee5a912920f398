# rouse-zoom: build and run.
#   make        builds the controller for the benches and converts +0.1 V once at typical (after the start-up
#               calibration), printing the code
#   make test   runs all that CI runs: the controller's smoke bench, then signoff run on every configuration
SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
export TMPDIR := /tmp

CTRL_SRC := rtl/zoom_ctrl.sv sim/zoom_ctrl_cosim.sv

.PHONY: all ctrl one plots test ctrl-smoke signoff clean

all: one

# the controller as the benches run it (d_cosim on Icarus)
ctrl: $(BUILD)/ctrl
$(BUILD)/ctrl: $(CTRL_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(CTRL_SRC)

# one +0.1 V conversion at typical on transistors
one: ctrl
	signoff sim signoff/zoom.toml one --corner typ | tee $(BUILD)/one.log
	@grep -E '^one typ:' $(BUILD)/one.log >/dev/null || { echo "make: the conversion printed no figures"; exit 1; }

# the datasheet's waveform plots: the first 30 us at typical on transistors (about an hour), then doc/plots.py
plots: ctrl
	signoff sim signoff/zoom.toml conv_start --corner typ | tee $(BUILD)/conv_start.log
	$(PYTHON) doc/plots.py $(BUILD)/signoff/zoom.sim.conv_start/spec/conv_start/typ

# the controller around an ideal converter (a smoke bench, not the specification's logic bench)
ctrl-smoke: $(BUILD)/tb_ctrl
	vvp -n $(BUILD)/tb_ctrl | tee $(BUILD)/ctrl_smoke.log
	@grep -qE '^[0-9]+ passed, 0 failed$$' $(BUILD)/ctrl_smoke.log
$(BUILD)/tb_ctrl: rtl/zoom_ctrl.sv tests/ctrl/tb_zoom_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# sign-off: every configuration in signoff/; only SIGNOFF PASS is signed off, SIGNOFF OPEN lists what is pending
signoff: ctrl
	@set -o pipefail; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg 2>&1 | tee $(BUILD)/signoff-$$(basename $$cfg .toml).log || exit 1; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$cfg .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: ctrl-smoke signoff
	@echo "pending items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf $(BUILD)
