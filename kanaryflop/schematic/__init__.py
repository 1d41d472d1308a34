"""Cell topology: the one description of a cell's transistors, pins and logic function.

It produces the LVS schematic (never derived from the layout), the CDL, the Verilog function and the
device list the layout generator places.
"""
