* comparator bias mirror

.subckt bias VBP IBIAS VDD VSS

* IDAC unit copies, 244 rather than 250 to offset the drain-voltage difference to the reference leg.
* That correction holds at tt alone, so the current moves a little over the corners.
XMB IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=244 m=244

* wire estimates
CWBIAS IBIAS VSS 20f

.ends bias
