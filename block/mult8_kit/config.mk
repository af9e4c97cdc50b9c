# the product as a user would write it, synthesised by the stock flow onto the kit's cells alone
ifeq ($(TRESLICE_ROOT),)
  $(error TRESLICE_ROOT must name the project's root)
endif

export DESIGN_NAME = mult8
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TRESLICE_ROOT)/block/mult8_kit/mult8.v

# The platform reads the clock period for abc only from a create_clock line
# that goes on after the period, so abc runs without -D here. Given -D 5000 it
# writes the same netlist, so the stock behaviour is kept.
include $(TRESLICE_ROOT)/block/mult8/die.mk
