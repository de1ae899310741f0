# Behavioural loop model

BUILD ?= build
PYTHON ?= python3
OPENVAF ?= openvaf

MODEL_OSDI := $(BUILD)/model/ring.osdi
MODEL_LOCK := $(PYTHON) -m model.lock --deck model/loop_behavioural.sp --osdi $(MODEL_OSDI)

.PHONY: model-osdi model-lock model-step

model-osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/ring.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# phase step of 100 ps from 1 mV below the lock voltage
model-lock: $(MODEL_OSDI) venv
	$(MODEL_LOCK) --run $(BUILD)/model/lock

# ring f0 1 % high and 1 % low from the same start, run to 8 us
model-step: $(MODEL_OSDI) venv
	$(MODEL_LOCK) --run $(BUILD)/model/step_high --define fstep=0.01 --define tstop=8u --tstop 8e-6
	$(MODEL_LOCK) --run $(BUILD)/model/step_low --define fstep=-0.01 --define tstop=8u --tstop 8e-6
