PYTHON ?= python3
CORNER ?= tt

.PHONY: test lane signoff plots clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	$(PYTHON) scripts/lane.py --corner $(CORNER)

signoff:
	signoff run signoff/letnull.toml

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/tt/eye.npz doc/eye_tt.png

clean:
	rm -rf build
