* Reference resistors and switches

* Legs of the 40 kohm high-poly unit in series
.subckt rref_leg4 A B VSS
XR1 A n1 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82 $ 40 kohm at tt, 27 C
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR4 n3 B VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
.ends rref_leg4

.subckt rref_leg10 A B VSS
XR1 A n1 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82 $ 40 kohm at tt, 27 C
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR8 n7 n8 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR9 n8 n9 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XR10 n9 B VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
.ends rref_leg10

.subckt rref VDD VT SENSE ENR SELM SELL VSS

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

* RM select and string
* The select switches are PMOS at the VT side, so their gate drive is the full supply
* and their resistance does not move with SENSE. A transmission gate at SENSE is weak at
* ss for SENSE near 0.85 to 1.1 V, and one wide enough for RL leaks nanoamps at ff.
XMselm rm0 selm_b VT VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, 0.1% of RM
* RM and RL are split into 100 and 64 units, so that their ratio spreads 0.04% rather than
* the 0.14% of four whole units in RL. RM is two strings of 50 units in parallel.
XRma1 rm0 rma1 VSS rref_leg10
XRma2 rma1 rma2 VSS rref_leg10
XRma3 rma2 rma3 VSS rref_leg10
XRma4 rma3 rma4 VSS rref_leg10
XRma5 rma4 SENSE VSS rref_leg10
XRmb1 rm0 rmb1 VSS rref_leg10
XRmb2 rmb1 rmb2 VSS rref_leg10
XRmb3 rmb2 rmb3 VSS rref_leg10
XRmb4 rmb3 rmb4 VSS rref_leg10
XRmb5 rmb4 SENSE VSS rref_leg10

* RL select and units
XMsell rl0 sell_b VT VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 80 ohm at tt and 30 ohm of spread, high threshold for picoamps off
* RL is 16 strings of four units in parallel, 10 kohm
XRl1 rl0 SENSE VSS rref_leg4
XRl2 rl0 SENSE VSS rref_leg4
XRl3 rl0 SENSE VSS rref_leg4
XRl4 rl0 SENSE VSS rref_leg4
XRl5 rl0 SENSE VSS rref_leg4
XRl6 rl0 SENSE VSS rref_leg4
XRl7 rl0 SENSE VSS rref_leg4
XRl8 rl0 SENSE VSS rref_leg4
XRl9 rl0 SENSE VSS rref_leg4
XRl10 rl0 SENSE VSS rref_leg4
XRl11 rl0 SENSE VSS rref_leg4
XRl12 rl0 SENSE VSS rref_leg4
XRl13 rl0 SENSE VSS rref_leg4
XRl14 rl0 SENSE VSS rref_leg4
XRl15 rl0 SENSE VSS rref_leg4
XRl16 rl0 SENSE VSS rref_leg4

* wire estimates
Cwvt VT VSS 40f
Cwsense SENSE VSS 30f
Cwrl rl0 VSS 10f

.ends rref
