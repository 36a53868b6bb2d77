# Icarus image of the wake-up sequencer for ngspice d_cosim (run from the project root; the
# top Makefile sets SETTLE_CYCLES)

IVERILOG ?= iverilog

COSIM_DIR := build/cosim
COSIM_IMAGE := $(COSIM_DIR)/sopra_seq.vvp
COSIM_SOURCES := rtl/sopra_seq.sv rtl/sopra_seq_cosim.sv

.PHONY: cosim cosim-clean cosim-always

cosim: $(COSIM_IMAGE)

# SETTLE_CYCLES is baked into the image, so keep the last value in a file that
# changes only when the value does, and make the image depend on it.
$(COSIM_DIR)/settle_cycles: cosim-always
	@mkdir -p $(@D)
	@echo '$(SETTLE_CYCLES)' | cmp -s - $@ || echo '$(SETTLE_CYCLES)' > $@

$(COSIM_IMAGE): $(COSIM_SOURCES) $(COSIM_DIR)/settle_cycles
	$(IVERILOG) -g2012 -Wall -s sopra_seq_cosim -P sopra_seq_cosim.SETTLE_CYCLES=$(SETTLE_CYCLES) -o $@ $(COSIM_SOURCES)

cosim-clean:
	rm -rf $(COSIM_DIR)
