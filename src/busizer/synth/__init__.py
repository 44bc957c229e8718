"""``busizer synth``: combinational RTL -> phase-balanced dual-rail PFAL netlist.

yosys.py     Yosys runs: read, refuse state/loops, map onto the PFAL functions
dualrail.py  literals, the gate network, matching a function onto one cell
balance.py   stages, shared buffer chains, fan-out trees (FANOUT_MAX)
netlist.py   the structural Verilog the P&R flow reads
check.py     the balance checker (reads any such netlist, proves it balanced)
area.py      cell widths from the LEF
flow.py      the command: all of the above, the report, the atomic write
"""
