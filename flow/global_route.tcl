# Global routing hooks

source $::env(FLOW_DESIGN_DIR)/padding.tcl
source $::env(FLOW_DESIGN_DIR)/access.tcl
