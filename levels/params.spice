* Design parameters
* Every estimated wire capacitance in the cells is written as {wire_scale*C}, so a run can double them.
.param wire_scale=1
