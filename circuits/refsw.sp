* Reference switches

.subckt refsw VDD VT RMT RLT ENR SELM SELL VSS

* enable and select inverters
XMenrn enr_b ENR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives gates only
XMenrp enr_b ENR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselmn selm_b SELM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, the select gates are not timed
XMselmp selm_b SELM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselln sell_b SELL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsellp sell_b SELL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top switch and pull-down
XMtop VT enr_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 200 ohm at ss, 40 mV at 180 uA
XMdown VT enr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the strings only

* RM and RL selects
* The select switches are PMOS at the VT side, so their gate drive is the full supply
* and their resistance does not move with SENSE. A transmission gate at SENSE is weak at
* ss for SENSE near 0.85 to 1.1 V, and one wide enough for RL leaks nanoamps at ff.
XMselm RMT selm_b VT VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, 0.1% of RM
XMsell RLT sell_b VT VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 80 ohm at tt and 30 ohm of spread, high threshold for picoamps off

* wire estimates
Cwvt VT VSS 40f
Cwrl RLT VSS 10f

.ends refsw
