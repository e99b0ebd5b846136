# ------------------------------------------------------------------------------
# config.mk    stock flow settings of the upper tier
# ------------------------------------------------------------------------------
export DESIGN_NAME     = towstack_rx
export DESIGN_NICKNAME = towstack_rx

include $(dir $(DESIGN_CONFIG))../common.mk

export VERILOG_FILES = $(addprefix $(TOWSTACK_ROOT)/rtl/, \
    towstack_bitorder_pkg.sv towstack_pkg.sv towstack_sync.sv towstack_reset_sync.sv \
    towstack_sb_slave.sv towstack_calibration.sv towstack_rx_datapath.sv towstack_rx.sv)

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export IO_CONSTRAINTS   = $(dir $(DESIGN_CONFIG))io.tcl
