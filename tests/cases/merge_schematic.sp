* two-unit string
.subckt pair A B
+ VSS
XR1 A mid VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR2 mid B VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
.ends pair
