# ==============================================================================
# flow.mk : start-up controller through the sky130hd flow
# ==============================================================================

.PHONY: controller-flow

# ------------------------------------------------------------------------------
# Routed layout and corner slack
# ------------------------------------------------------------------------------
# The flow works in build/controller_flow and prints the routing violations
# and the slack at the slow and fast corners.

controller-flow:
	flow/run.sh
