PYTHON ?= python3
CORNER ?= tt

.PHONY: test lane signoff plots clean model logic-bench reset-test rtl-units rtl-system char model-bench crossed held-vref held-vref-grid

# A file's tests share one worker and its runs, except where a corner's long run is marked as
# a group of its own. tests/conftest.py hands out the longest groups first.
test:
	$(PYTHON) -m pytest -q -n auto --dist loadgroup tests

lane:
	$(PYTHON) scripts/lane.py --corner $(CORNER)

char:
	$(PYTHON) scripts/characterise.py --corner $(CORNER)

model-bench:
	$(PYTHON) scripts/model_bench.py --corner $(CORNER)

signoff:
	signoff run signoff/letnull.toml

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/tt/eye.npz doc/eye_tt.png
	$(PYTHON) scripts/plot_training.py build/char/tt/params.json doc/training_tt.png
	$(PYTHON) scripts/plot_layout.py build/layout/letnull_rxhalf.gds doc/layout_rxhalf.png

model:
	$(MAKE) --no-print-directory -C model

logic-bench:
	$(MAKE) -s --no-print-directory -C model logic-bench

reset-test:
	$(MAKE) -s --no-print-directory -C tb reset

rtl-units:
	$(MAKE) -s --no-print-directory -C tb units

rtl-system:
	$(MAKE) -s --no-print-directory -C tb system ARGS="$(ARGS)"

crossed:
	$(PYTHON) scripts/crossed.py

# codes trained at TRAIN (temperature,supply), held at HOLD, typical process, on HALF
TRAIN ?= -40,1.89
HOLD ?= 125,1.71
HALF ?= build/extracted/letnull_rxhalf.spice
held-vref:
	$(PYTHON) scripts/heldvref.py --train=$(TRAIN) --hold=$(HOLD) --half $(HALF)

held-vref-grid:
	$(PYTHON) scripts/heldvref.py --grid --half $(HALF) --jobs 4

clean:
	rm -rf build

.PHONY: layout
layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/letnull_rxhalf.py build/layout/letnull_rxhalf.gds
