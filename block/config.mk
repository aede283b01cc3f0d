export DESIGN_NAME = jatrace_block
export DESIGN_NICKNAME = jatrace_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(JATRACE_ROOT)/block/jatrace_block.v
export SDC_FILE = $(JATRACE_ROOT)/block/jatrace_block.sdc

# The converter output cell is ours: LEF and GDS from its generator, Liberty from our
# characteriser at each corner's vddl.
export ADDITIONAL_LEFS = $(JATRACE_ROOT)/build/lef/jt_cml2cmos_out_1.lef
export ADDITIONAL_TYP_LIBS = $(JATRACE_ROOT)/build/lib/jatrace_tt.lib
export ADDITIONAL_SLOW_LIBS = $(JATRACE_ROOT)/build/lib/jatrace_ss.lib
export ADDITIONAL_FAST_LIBS = $(JATRACE_ROOT)/build/lib/jatrace_ff.lib
export ADDITIONAL_GDS = $(JATRACE_ROOT)/build/gds/jt_cml2cmos_out_1.gds

# The power ring of the platform wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# Fill cells only, because decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
