SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
export TMPDIR := /tmp

CTRL_SRC := rtl/zoom_ctrl.sv sim/zoom_ctrl_cosim.sv

.PHONY: all ctrl layout one accuracy plots model-plots datasheet test ctrl-smoke model-test signoff clean

all: one

# the controller as the benches run it (d_cosim on Icarus)
ctrl: $(BUILD)/ctrl
$(BUILD)/ctrl: $(CTRL_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(CTRL_SRC)

# int1 drawn from the kit's PCells (build/gds/int1.gds; the ota1 core alone in build/gds/ota1.gds)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout: $(BUILD)/gds/int1.gds
$(BUILD)/gds/int1.gds: layout/int1.py layout/int1_caps.py
	@mkdir -p $(BUILD)/gds
	klayout -zz -r layout/int1.py

# one +0.1 V conversion at typical on transistors, after the start-up calibration
one: ctrl layout
	@mkdir -p $(BUILD)
	signoff sim signoff/zoom.toml one --corner typ | tee $(BUILD)/one.log
	@sed -nE 's/^one typ:.*(code_conv1=-?[0-9]+).*/\1/p' $(BUILD)/one.log | grep . || { echo "make: the conversion printed no code"; exit 1; }

# the same conversion at the benches' settings and at gear, reltol 1e-4, trtol 1, side by side (the reference takes
# hours); both codes and their difference in LSB
accuracy: ctrl layout
	@mkdir -p $(BUILD)
	signoff sim signoff/zoom.toml one one_ref --corner typ -j 2 | tee $(BUILD)/accuracy.log
	@a=$$(sed -nE 's/^one typ:.*code_conv1=(-?[0-9]+).*/\1/p' $(BUILD)/accuracy.log); \
	 b=$$(sed -nE 's/^one_ref typ:.*code_conv1=(-?[0-9]+).*/\1/p' $(BUILD)/accuracy.log); \
	 [ -n "$$a" ] && [ -n "$$b" ] || { echo "make: a conversion printed no code"; exit 1; }; \
	 echo "code at the benches' settings: $$a"; echo "code at reltol 1e-4, trtol 1: $$b"; \
	 echo "difference: $$((a - b)) LSB"

# the datasheet's waveform plots: the first 30 us at typical on transistors (about an hour), then doc/plots.py
plots: ctrl layout
	signoff sim signoff/zoom.toml conv_start --corner typ | tee $(BUILD)/conv_start.log
	$(PYTHON) doc/plots.py $(BUILD)/signoff/zoom.sim.conv_start/spec/conv_start/typ

# the datasheet's model plots: the model bench at every corner and seed (about half an hour on three cores), then the
# INL of the worst seed at each corner and the calibrated offset's histogram (doc/model_inl.png, doc/model_offset.png)
model-plots:
	signoff sim signoff/zoom.toml model -j 3 | tee $(BUILD)/model.log
	$(PYTHON) model/plots.py $(BUILD)/signoff/zoom.sim.model/spec/model doc

# the datasheet's table of electrical characteristics from the last sign-off run (make test); generated text in
# doc/datasheet.md between its markers
datasheet:
	$(PYTHON) doc/datasheet_table.py doc/datasheet.md $(BUILD)/signoff/zoom $(BUILD)/signoff/int1

# the controller around an ideal converter (a smoke bench, not the specification's logic bench)
ctrl-smoke: $(BUILD)/tb_ctrl
	vvp -n $(BUILD)/tb_ctrl | tee $(BUILD)/ctrl_smoke.log
	@grep -qE '^[0-9]+ passed, 0 failed$$' $(BUILD)/ctrl_smoke.log
$(BUILD)/tb_ctrl: rtl/zoom_ctrl.sv tests/ctrl/tb_zoom_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# the model's own tests (known answers, worst picks in both orders, missing or garbled block figures)
model-test:
	$(PYTHON) -m unittest model.test_zoom_model

# sign-off: every configuration in signoff/, side by side (the whole converter sets the time; int1's checks fit
# beside it); only SIGNOFF PASS is signed off, SIGNOFF OPEN lists what is pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: ctrl layout
	@for cfg in $(CONFIGS); do \
	  log=$(BUILD)/signoff-$$(basename $$cfg .toml).log; \
	  echo "== signoff run $$cfg (log $$log)"; \
	  { signoff run $$cfg > $$log 2>&1; echo "exit $$?" >> $$log; } & \
	done; wait
	@status=0; for cfg in $(CONFIGS); do \
	  log=$(BUILD)/signoff-$$(basename $$cfg .toml).log; \
	  echo "== signoff run $$cfg"; sed '$$d' $$log; \
	  tail -n 2 $$log | head -n 1 | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	  tail -n 1 $$log | grep -qx 'exit 0' || status=1; \
	done; exit $$status

test: ctrl-smoke model-test signoff
	@echo "pending items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf $(BUILD)
