* Logic interface for channel benches

* Output driver of the synthesized logic, sized as a two-stage standard-cell buffer
.subckt logic_buffer IN OUT VDD VSS
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8 ; first stage, light input load
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.53 as=0.53 pd=4.5 ps=4.5 ; drives a bit line of the tree
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.34 as=0.34 pd=3.1 ps=3.1
C1 OUT VSS 10f ; wire estimate
.ends logic_buffer

* Range-select logic in Icarus with its bridges and output drivers
.subckt sar_logic CLK RST_N START FINE CMP
+ D7 D6 D5 D4 D3 D2 D1 D0 B7 B6 B5 B4 B3 B2 B1 B0 ENR ENI SELM SELL ENP ENT SELV V3 V2 V1 V0 VFINE
+ FLAG2 FLAG1 FLAG0 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FCODE3 FCODE2 FCODE1 FCODE0 DONE VDD VSS

* Sample the inputs at half the supply
AIN [RST_N START FINE CMP CLK] [drst dstart dfine dcmp dclk] logic_in
.model logic_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd})

ALOGIC [drst dstart dfine dcmp dclk]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db7 db6 db5 db4 db3 db2 db1 db0 denr deni dselm dsell denp dent dselv
+  dv3 dv2 dv1 dv0 dvfine
+  dflag2 dflag1 dflag0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dfcode3 dfcode2 dfcode1 dfcode0
+  ddone] ladder_sar_model

* Drive the cells' inputs through buffers with 1 ns edges
AOUT [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db7 db6 db5 db4 db3 db2 db1 db0 denr deni dselm dsell denp dent dselv
+  dv3 dv2 dv1 dv0 dvfine]
+ [pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 penr peni pselm psell penp pent pselv
+  pv3 pv2 pv1 pv0 pvfine] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
XBD7 pd7 D7 VDD VSS logic_buffer
XBD6 pd6 D6 VDD VSS logic_buffer
XBD5 pd5 D5 VDD VSS logic_buffer
XBD4 pd4 D4 VDD VSS logic_buffer
XBD3 pd3 D3 VDD VSS logic_buffer
XBD2 pd2 D2 VDD VSS logic_buffer
XBD1 pd1 D1 VDD VSS logic_buffer
XBD0 pd0 D0 VDD VSS logic_buffer
XBB7 pb7 B7 VDD VSS logic_buffer
XBB6 pb6 B6 VDD VSS logic_buffer
XBB5 pb5 B5 VDD VSS logic_buffer
XBB4 pb4 B4 VDD VSS logic_buffer
XBB3 pb3 B3 VDD VSS logic_buffer
XBB2 pb2 B2 VDD VSS logic_buffer
XBB1 pb1 B1 VDD VSS logic_buffer
XBB0 pb0 B0 VDD VSS logic_buffer
XBENR penr ENR VDD VSS logic_buffer
XBENI peni ENI VDD VSS logic_buffer
XBSELM pselm SELM VDD VSS logic_buffer
XBSELL psell SELL VDD VSS logic_buffer
XBENP penp ENP VDD VSS logic_buffer
XBENT pent ENT VDD VSS logic_buffer
XBSELV pselv SELV VDD VSS logic_buffer
XBV3 pv3 V3 VDD VSS logic_buffer
XBV2 pv2 V2 VDD VSS logic_buffer
XBV1 pv1 V1 VDD VSS logic_buffer
XBV0 pv0 V0 VDD VSS logic_buffer
XBVFINE pvfine VFINE VDD VSS logic_buffer

* Bring the result out for measurement
ARES [dflag2 dflag1 dflag0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dfcode3 dfcode2 dfcode1 dfcode0]
+ [FLAG2 FLAG1 FLAG0 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FCODE3 FCODE2 FCODE1 FCODE0] logic_out

* Slow DONE's edge so the result has settled when DONE crosses mid-rail
ADONE [ddone] [DONE] done_out
.model done_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1u t_fall=1u)
.ends sar_logic
