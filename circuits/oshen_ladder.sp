* oshen-ladder channel

.subckt oshen_ladder VDD VSS SENSE VCM IREF CLK CMP
+ D7 D6 D5 D4 D3 D2 D1 D0 B7 B6 B5 B4 B3 B2 B1 B0 ENR ENI SELM SELL ENP ENT SELV V3 V2 V1 V0 FINE

* Divider and its tap
XARRAY RMT RLT SENSE RPB VSS refarray
XREFSW VDD VT RMT RLT ENR SELM SELL VSS refsw
XDAC VT VDAC D7 D6 D5 D4 D3 D2 D1 D0 V3 V2 V1 V0 FINE VDD VSS rdac

* Current excitation of the high step
XIDAC VDD VBP VBC X7 X6 X5 X4 X3 X2 X1 X0 VSS idac
XSTEER VDD IREF VBP VBC X7 X6 X5 X4 X3 X2 X1 X0 B7 B6 B5 B4 B3 B2 B1 B0 ENI SENSE VSS idac_steer
XPARSW VDD VT RPB ENP ENT VSS rpsw

* Decision
XBIAS VBP IBIAS VDD VSS bias
XCMP SENSE VDAC VCM SELV CLK CMP IBIAS VDD VSS comparator

* Wire estimates between blocks
CSENSE SENSE VSS 60f ; SENSE runs past all four blocks on SENSE
CVT VT VSS 40f ; VT from the reference switches to the top of the string
CVDAC VDAC VSS 20f ; tree output to the comparator
CVBP VBP VSS 20f ; IDAC reference leg to the bias mirror
.ends oshen_ladder
