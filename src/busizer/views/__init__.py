"""Abstract views of the drawn cells: LEF, Liberty, Verilog stubs.

Every view is rendered from the drawn cell (its GDS) and the cell's
``Circuit``; nothing here is typed per cell.
"""
