* A line that is neither a device nor a directive
.SUBCKT test_bad A Y VDD VSS
XN Y A VSS VSS some_cell
.ENDS
