# die and core shared by the library's block and the kit-only block
# the core origin sits on a multiple of 0.48 um in x, so slice pins meet the Metal2 tracks
export DIE_AREA = 0 0 119.04 117.18
export CORE_AREA = 19.2 18.9 99.84 98.28
export SDC_FILE = $(TRESLICE_ROOT)/block/mult8/constraint.sdc
