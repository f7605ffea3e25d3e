* comparator
.subckt comparator INP VDAC VCM SELV CLK OUT IBIAS VDD VSS

* local complements
* The clock inverter is long to soften the edges that reach the latch
xselinvp selb SELV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselinvn selb SELV VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclkinvp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkinvn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference select
* Low-threshold gates, because standard ones are off near mid-rail at the slow corner
xtgdn inm selb VDAC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgdp inm SELV VDAC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Long channels keep the off leakage from VCM into the VDAC side at the pA level
xtgcn inm SELV VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgcp inm selb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias mirrors, W/L 4 for 2 uA at L = 4 um
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpsink vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpdiode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gate capacitors hold the bias lines against clock coupling
xdecn VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecp VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias, a 1.5 uA replica of one fold leg
xcasrc vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcadiode vbn vbn fref VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcares fref VSS VSS sky130_fd_pr__res_high_po w=1 l=410

* first stage tails, 2 uA each, wide enough to stay saturated at 0.15 V
xtailn tn IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtailp tp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input pairs sized by the kit's matching constants for 0.33 mV (NMOS, 560 um2)
* and 0.35 mV (PMOS, 1920 um2) of pair offset sigma
xinn oa INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=8 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinnb ob inm tn VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=8 ad=20.3 as=20.3 pd=140.58 ps=140.58
* Wells tied to the tail remove body effect and bootstrap the gate capacitance
xinp fa INP tp tp sky130_fd_pr__pfet_01v8_lvt w=240 l=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinpb fb inm tp tp sky130_fd_pr__pfet_01v8_lvt w=240 l=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
* Current switch takes the tail when both inputs are high, which stops the tail node and the wells
* short of VDD and cuts their kick into SENSE in the top step. It keeps part of their step, because
* the top step's hand-over needs it to speed SENSE's fall and the next trial does not.
xcsw VSS VCM tp tp sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um splits the kick most evenly between the first two top-step decisions

* fold resistors, 0.2 V at 1.5 uA, and cascodes long because their offset reaches the input at 0.26x
xfolda fa VSS VSS sky130_fd_pr__res_high_po w=1 l=410
xfoldb fb VSS VSS sky130_fd_pr__res_high_po w=1 l=410
xcasa oa vbn fa VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcasb ob vbn fb VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads, 0.45 V at 2.5 uA, which keeps the NMOS pair saturated up to an input at VDD
xloada VDD oa VSS sky130_fd_pr__res_high_po w=1 l=554
xloadb VDD ob VSS sky130_fd_pr__res_high_po w=1 l=554

* second stage, 320 um2 pair for 0.27 mV before the first stage gain of 2 to 6, 300 kohm loads
xtail2 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin2a pa oa t2 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin2b pb ob t2 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2a VDD pa VSS sky130_fd_pr__res_high_po w=0.69 l=637
xload2b VDD pb VSS sky130_fd_pr__res_high_po w=0.69 l=637
* Gate capacitors hold the latch inputs against the reset kick of its input channels
xcapa VSS pa VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcapb VSS pb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* StrongARM latch, reset while CLK is high
* Long tail of a few uA, so that evaluation takes tens of ns, which the simulator resolves.
* It is switched by the clock alone, because a mirror from IBIAS carried the evaluation kick into every tail.
xlt tl clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input pair 8 um2 with a small drain, offset divided by a preamplifier gain of 15 or more
xla xa pa tl VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb xb pb tl VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna la lb xa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb lb la xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa la lb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb lb la VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets, the X nodes stronger than the outputs so that no output dips while they charge
xrla la clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrlb lb clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrxa xa clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxb xb clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverters on the StrongARM outputs
* Both hold the same state until the decision, which keeps the set-reset latch's state-dependent load off la and lb.
xiap ia la VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, to load la and lb lightly; 0.5 um like the latch
xian ia la VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xibp ib lb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xibn ib lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR set-reset latch, holds through the reset phase
* Channels of 0.5 um slow its nodes, so a time step cannot jump it to the other state
xqpa qp ib VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series PMOS at twice the NMOS width
xqpb q qb qp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqna q ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqnb q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpa bp ia VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpb qb q bp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbna qb ia VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbnb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
xobp OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xobn OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cwinp INP VSS 20f
cwinm inm VSS 20f
cwoa oa VSS 5f
cwob ob VSS 5f
cwclk CLK VSS 10f
cwout OUT VSS 5f
.ends comparator
