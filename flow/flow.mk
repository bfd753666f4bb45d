#------------------------------------------------------------------------------
# flow.mk
# OpenROAD flow of the logic and its power record
#------------------------------------------------------------------------------

.PHONY: flow logic-power

# Flow bench outside signoff, in build/flow
flow:
	SIGNOFF_DIR= $(PYTHON) benches/flow.py

logic-power:
	SIGNOFF_DIR= $(PYTHON) benches/flow.py --record
