# {{ d.name }} through OpenROAD-flow-scripts on {{ liberty.name }}: written by Igra from {{ spec.path.name }}.
# The design config is read before the platform's, so the platform's LIB_FILES and DONT_USE_CELLS are
# replaced with `override`.
export PLATFORM = {{ spec.platform }}
export DESIGN_NAME = {{ d.top }}
export DESIGN_NICKNAME = {{ d.name }}
export VERILOG_FILES = {{ d.verilog }}
export SDC_FILE = {{ sdc }}
export DIE_AREA = {{ spec.die_area | join(' ') }}
export CORE_AREA = {{ spec.core_area | join(' ') }}
override export LIB_FILES = {{ liberty }}
override export DONT_USE_CELLS = {{ dont_use | join(' ') }}
# the platform maps adders onto FAx1/HAxp5 and latches onto DHLx1, cells Igra does not write yet
override export ADDER_MAP_FILE =
override export LATCH_MAP_FILE =
