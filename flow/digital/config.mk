DIGITAL_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
DIGITAL_ROOT := $(realpath $(DIGITAL_FLOW_DIR)/../..)
DIGITAL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = digital
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(DIGITAL_ROOT)/rtl/,ctrl.sv decimator.sv digital.sv)
export SDC_FILE = $(DIGITAL_FLOW_DIR)/constraint.sdc

# FLOORPLAN
# The core is fixed, on the site and row grid, so that the stock power grid
# (27 um strap pitch) puts both supplies on met4 and met5 inside it.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 5.06 5.44 154.56 152.32
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DIGITAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DIGITAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CHECKS
ifeq ($(DIGITAL_ROOT),)
$(error flow/digital/config.mk: DESIGN_CONFIG must be a path that exists)
endif
ifneq ($(words $(wildcard $(SLOW_LIB_FILES) $(FAST_LIB_FILES))),2)
$(error flow/digital/config.mk: no slow or fast Liberty under $(DIGITAL_LIB_DIR), check PDK_ROOT)
endif
