* IDAC unit array

* The drawn core: the reference leg and the eight binary bits of cascoded PMOS units.
* The bit switches, the cascode bias leg and the IREF pin sit in idac_steer. The array carries
* no wire estimates, because it is simulated from its extracted layout.
.subckt idac VDD VBP VBC X7 X6 X5 X4 X3 X2 X1 X0 VSS

* reference leg, 128 units
* Every mirror unit is 1.2 um by 6 um, which puts 8 nA near the weak-inversion edge and gives
* a current sigma of about 4% per unit. The units of one leg or bit always switch together, so
* each is one instance with mult and m: the kit divides its mismatch draw by sqrt(w l mult),
* which gives the spread of that many separate units at a tenth of the simulation time.
XMR YR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=128 m=128
XCR VBP VBC YR VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=128 m=128

* bit 7
XM7 Y7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=128 m=128
XC7 X7 VBC Y7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=128 m=128

* bit 6
XM6 Y6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=64 m=64
XC6 X6 VBC Y6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64

* bit 5
XM5 Y5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=32 m=32
XC5 X5 VBC Y5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32

* bit 4
XM4 Y4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=16 m=16
XC4 X4 VBC Y4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16

* bit 3
XM3 Y3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=8 m=8
XC3 X3 VBC Y3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8

* bit 2
XM2 Y2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=4 m=4
XC2 X2 VBC Y2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* bit 1
XM1 Y1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2
XC1 X1 VBC Y1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2

* bit 0
XM0 Y0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98
XC0 X0 VBC Y0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends idac
