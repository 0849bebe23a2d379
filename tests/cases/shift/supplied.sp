deck whose first include the netlist supplies
.include include/cell.spice
.include include/part.inc
.end
