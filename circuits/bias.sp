* comparator bias mirror

.subckt bias VBP IBIAS VDD VSS

* copy the IDAC unit geometry so the ratio to the reference leg is exact: 244 units give 2.0 uA
XMB IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=244 m=244

* wire estimates
CWBIAS IBIAS VSS 20f

.ends bias
