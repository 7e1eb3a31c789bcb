* The column's other 239 rows as one load instance
* ngspice multiplies the kit devices inside an instance with m only where it meets that instance before
* the cell's own lines, and the extracted pixel's device lines carry no m of their own. This file is
* therefore included ahead of the cells ([spice] include), and every bench takes its load pixels from it.
.subckt load_rows vdd vss pd rst_n rs az vcomp col_aps col_cmp
xrows vdd vss pd rst_n rs az vcomp col_aps col_cmp pixel m=239
.ends load_rows
