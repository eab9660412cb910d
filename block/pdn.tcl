# ==============================================================
# pdn.tcl  Power grid of the routed block
# ==============================================================

# The platform's ring, Metal1 follow-pins and top-metal straps. The rotated
# blocks need no grid of their own, since their Metal1 rails lie on the
# rows' rails and join them through the end caps beside each block.
source $::env(PLATFORM_DIR)/pdn.tcl
