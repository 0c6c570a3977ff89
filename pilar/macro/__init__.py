"""The PILAR register macro (issue 7): 4 words x (8 data + 1 parity) pilar__dnul_1, per-word
parity check, an 8-bit compare of word 0 with word 1. netlist.py is the structure, place.py the
tiled placement, access.py the pin access, flow.py runs OpenROAD and the checks."""
