* Reference resistors and switches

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
XRm1 rm0 rm1 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82 $ 40 kohm unit
XRm2 rm1 rm2 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm3 rm2 rm3 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm4 rm3 rm4 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm5 rm4 rm5 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm6 rm5 rm6 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm7 rm6 rm7 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm8 rm7 rm8 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm9 rm8 rm9 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm10 rm9 rm10 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm11 rm10 rm11 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm12 rm11 rm12 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm13 rm12 rm13 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm14 rm13 rm14 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm15 rm14 rm15 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm16 rm15 rm16 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm17 rm16 rm17 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm18 rm17 rm18 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm19 rm18 rm19 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm20 rm19 rm20 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm21 rm20 rm21 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm22 rm21 rm22 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm23 rm22 rm23 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm24 rm23 rm24 VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRm25 rm24 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=83.82

* RL select and units
XMsell rl0 sell_b VT VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 80 ohm at tt and 30 ohm of spread, high threshold for picoamps off
XRl1 rl0 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=83.82 $ four units in parallel, 10 kohm
XRl2 rl0 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRl3 rl0 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=83.82
XRl4 rl0 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=83.82

* wire estimates
Cwvt VT VSS 40f
Cwsense SENSE VSS 30f
Cwrl rl0 VSS 10f

.ends rref
