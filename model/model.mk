# Torrix model build

MODEL_DIR   ?= build/model
MODEL_BIN   := $(MODEL_DIR)/Vtorrix_model
MODEL_SRCS  := model/torrix_model.sv rtl/torrix_logic.sv rtl/torrix_hold.sv rtl/torrix_shiftxor.sv
VERILATOR   ?= verilator
MODEL_JOBS  ?= 2

.PHONY: model
model: $(MODEL_BIN)

# Build with plain -O2, because -march=native miscompiles on some hosts.
$(MODEL_BIN): $(MODEL_SRCS)
	$(VERILATOR) --binary -j $(MODEL_JOBS) -Wno-fatal --top-module torrix_model \
	    -Mdir $(MODEL_DIR) -CFLAGS -O2 $(MODEL_SRCS)

# d_cosim library of the logic
LOGIC_DIR  ?= build/logic
LOGIC_LIB  := $(LOGIC_DIR)/torrix_logic.so
LOGIC_SRCS := rtl/torrix_hold.sv rtl/torrix_shiftxor.sv rtl/torrix_logic.sv

.PHONY: logic_cosim
logic_cosim: $(LOGIC_LIB)

# vlnggen names the library after its first .v argument, so the sources are joined into one.
$(LOGIC_LIB): $(LOGIC_SRCS)
	mkdir -p $(LOGIC_DIR)
	cat $(LOGIC_SRCS) > $(LOGIC_DIR)/torrix_logic.v
	cd $(LOGIC_DIR) && rm -rf torrix_logic_obj_dir && \
	    ngspice -- vlnggen -sv -Wno-fatal --top-module torrix_logic torrix_logic.v
	test -f $(LOGIC_LIB)
