# ------------------------------------------------------------------------------
# config.mk    stock flow settings of the lower tier
# ------------------------------------------------------------------------------
export DESIGN_NAME     = towstack_tx
export DESIGN_NICKNAME = towstack_tx

include $(dir $(DESIGN_CONFIG))../common.mk

export VERILOG_FILES = $(addprefix $(TOWSTACK_ROOT)/rtl/, \
    towstack_bitorder_pkg.sv towstack_pkg.sv towstack_sync.sv towstack_reset_sync.sv \
    towstack_sb_master.sv towstack_sequencer.sv towstack_serializer.sv towstack_tx.sv)

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
