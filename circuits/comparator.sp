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
* The kit draws high poly only at fixed widths, so each 1 um resistor is eight series units 2.85 um
* wide at the same resistance at tt (130.8 kohm, 176.5 kohm). 2.85 um rather than 1.41 um, because
* the fold and load pairs were the largest part of the offset at 0.1 VDD. The units use the kit's
* model of that width, which is what the drawn units extract to.
xcares_1 fref cares_1 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_2 cares_1 cares_2 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_3 cares_2 cares_3 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_4 cares_3 cares_4 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_5 cares_4 cares_5 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_6 cares_5 cares_6 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_7 cares_6 cares_7 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcares_8 cares_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=142.24

* first stage tails, 2 uA each, wide enough to stay saturated at 0.15 V
xtailn tn IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtailp tp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input pairs sized by the kit's matching constants for 0.33 mV (NMOS, 560 um2)
* and 0.30 mV (PMOS, 2560 um2) of pair offset sigma. At 0.1 VDD and the fast corner the drawn
* comparator read 0.52 mV with a 240 um PMOS pair and 0.50 mV with 320 um, so the pair is not the
* largest term there.
xinn oa INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=8 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinnb ob inm tn VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=8 ad=20.3 as=20.3 pd=140.58 ps=140.58
* Wells tied to the tail remove body effect and bootstrap the gate capacitance
xinp fa INP tp tp sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xinpb fb inm tp tp sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
* Current switch takes the tail when both inputs are high, which stops the tail node and the wells
* short of VDD and cuts their kick into SENSE in the top step. It keeps part of their step, because
* the top step's hand-over needs it to speed SENSE's fall and the next trial does not.
xcsw VSS VCM tp tp sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um splits the kick most evenly between the first two top-step decisions

* fold resistors, 0.2 V at 1.5 uA, and cascodes long because their offset reaches the input at 0.26x
* 2.85 um units, as for the cascode reference
xfolda_1 fa folda_1 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_2 folda_1 folda_2 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_3 folda_2 folda_3 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_4 folda_3 folda_4 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_5 folda_4 folda_5 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_6 folda_5 folda_6 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_7 folda_6 folda_7 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfolda_8 folda_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_1 fb foldb_1 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_2 foldb_1 foldb_2 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_3 foldb_2 foldb_3 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_4 foldb_3 foldb_4 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_5 foldb_4 foldb_5 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_6 foldb_5 foldb_6 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_7 foldb_6 foldb_7 VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xfoldb_8 foldb_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=142.24
xcasa oa vbn fa VSS sky130_fd_pr__nfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 640 um2, drawn as two fingers
xcasb ob vbn fb VSS sky130_fd_pr__nfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads, 0.45 V at 2.5 uA, which keeps the NMOS pair saturated up to an input at VDD
* 2.85 um units, as for the cascode reference
xloada_1 VDD loada_1 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_2 loada_1 loada_2 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_3 loada_2 loada_3 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_4 loada_3 loada_4 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_5 loada_4 loada_5 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_6 loada_5 loada_6 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_7 loada_6 loada_7 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloada_8 loada_7 oa VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_1 VDD loadb_1 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_2 loadb_1 loadb_2 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_3 loadb_2 loadb_3 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_4 loadb_3 loadb_4 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_5 loadb_4 loadb_5 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_6 loadb_5 loadb_6 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_7 loadb_6 loadb_7 VSS sky130_fd_pr__res_high_po_2p85 l=192.42
xloadb_8 loadb_7 ob VSS sky130_fd_pr__res_high_po_2p85 l=192.42

* second stage, 320 um2 pair for 0.27 mV before the first stage gain of 2 to 6, 300 kohm loads
xtail2 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin2a pa oa t2 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin2b pb ob t2 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Each load is eight series units, so that the pair can be interdigitated, at the resistance
* of one 637 um unit (293.5 kohm at tt).
xload2a_1 VDD load2a_1 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_2 load2a_1 load2a_2 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_3 load2a_2 load2a_3 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_4 load2a_3 load2a_4 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_5 load2a_4 load2a_5 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_6 load2a_5 load2a_6 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_7 load2a_6 load2a_7 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2a_8 load2a_7 pa VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_1 VDD load2b_1 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_2 load2b_1 load2b_2 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_3 load2b_2 load2b_3 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_4 load2b_3 load2b_4 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_5 load2b_4 load2b_5 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_6 load2b_5 load2b_6 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_7 load2b_6 load2b_7 VSS sky130_fd_pr__res_high_po_0p69 l=73.87
xload2b_8 load2b_7 pb VSS sky130_fd_pr__res_high_po_0p69 l=73.87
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

* No wire, well or strap estimates: the extracted layout carries them, and LVS refuses ideal elements.
.ends comparator
