# Loop closed block by block: one more group of blocks on transistors at each step

BUILD ?= build
PYTHON ?= python3

STEPS_DIR := $(BUILD)/steps
STEP_LOCK = $(PYTHON) -m model.lock --osdi $(BUILD)/model/ring.osdi --tstop 1e-6

.PHONY: loop-step1 loop-step2 loop-step3 loop-step4

# pump, bias and filter
loop-step1: model-osdi venv
	$(STEP_LOCK) --deck model/steps/step1_pump.sp --run $(STEPS_DIR)/step1

# and the reference buffer and detector
loop-step2: model-osdi venv
	$(STEP_LOCK) --deck model/steps/step2_detector.sp --run $(STEPS_DIR)/step2

# and the dividers, clocked from the behavioural ring
loop-step3: model-osdi venv
	$(STEP_LOCK) --deck model/steps/step3_dividers.sp --run $(STEPS_DIR)/step3

# the whole transistor loop for 1 us, about an hour of CPU at one corner
loop-step4: model-osdi venv ctrl-cosim
	signoff sim signoff/tyrstrobe.toml loop_whole --corner typical --out $(STEPS_DIR)/loop

# The whole transistor loop at every corner, outside CI: about an hour of CPU a corner, and one ngspice slot
# each once the lock point is found. make -j3 loop-whole runs the three corners at once.
WHOLE_CORNERS := typical slow fast
WHOLE_DIR := $(BUILD)/loop_whole

.PHONY: loop-whole $(addprefix loop-whole-,$(WHOLE_CORNERS))

loop-whole: $(addprefix loop-whole-,$(WHOLE_CORNERS))

$(addprefix loop-whole-,$(WHOLE_CORNERS)): loop-whole-%: model-osdi venv ctrl-cosim
	signoff sim signoff/tyrstrobe.toml loop_whole --corner $* --out $(WHOLE_DIR)/$*
