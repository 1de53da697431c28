ROOT := $(abspath ..)
BUILD := $(ROOT)/build/model
OBJ := $(BUILD)/obj
RTL := $(sort $(wildcard $(ROOT)/rtl/*_pkg.sv)) $(sort $(filter-out %_pkg.sv,$(wildcard $(ROOT)/rtl/*.sv)))
SOURCES := $(abspath $(wildcard *.cpp))
HEADERS := $(wildcard *.hpp)
VERILATOR ?= verilator
JOBS ?= 2
LIST := $(BUILD)/sources.list

# A file added to or removed from rtl/ changes the list, which forces a rebuild.
$(shell mkdir -p $(BUILD) && (echo "$(RTL) $(SOURCES)" | cmp -s - $(LIST) || echo "$(RTL) $(SOURCES)" > $(LIST)))

.PHONY: all logic-bench clean

all: $(BUILD)/letnull_model

# Verilator's own makefile defaults to -Os. The per-cycle code and the model run at -O2,
# and the run-once constructors at -O0 to keep the build short.
$(BUILD)/letnull_model: $(RTL) $(SOURCES) $(HEADERS) $(LIST) Makefile
	@test -n "$(RTL)" || { echo "no RTL under $(ROOT)/rtl"; exit 1; }
	@mkdir -p $(OBJ)
	$(VERILATOR) --cc --exe --build -j $(JOBS) --top-module letnull_top -Wno-fatal -Wno-lint -Wno-style \
	  --Mdir $(OBJ) -CFLAGS "-std=c++17" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2" \
	  -o letnull_model $(RTL) $(SOURCES)
	cp $(OBJ)/letnull_model $@

logic-bench: $(BUILD)/letnull_model
	cd $(ROOT) && build/model/letnull_model logic --params tests/cases/model/nominal.json

clean:
	rm -rf $(BUILD)
