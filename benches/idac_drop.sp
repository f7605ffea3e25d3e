* idac output drop at full code

* supply and hub reference
VDD vdd 0 {vdd}
IREF iref 0 1.024u

* code 250 and enable from logic buffers
VHI hi 0 {vdd}
VLO lo 0 0
RB7 hi b7 1k
RB6 hi b6 1k
RB5 hi b5 1k
RB4 hi b4 1k
RB3 hi b3 1k
RB2 lo b2 1k
RB1 hi b1 1k
RB0 lo b0 1k
REN hi eni 1k

XDAC vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
XSTEER vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 b7 b6 b5 b4 b3 b2 b1 b0 eni iout 0 idac_steer
XBIAS vbp ibias vdd 0 bias

* the comparator as the bias mirror's load, held in reset with its inputs at mid-rail
VMID mid 0 {vdd/2}
VCM vcm 0 0.9
RINP mid inp 1k
RDAC mid vdac 1k
RSEL lo selv 1k
RCLK hi clk 1k
XCMP inp vdac vcm selv clk out ibias vdd 0 comparator
CLOAD out 0 5f

* The set-reset latch holds either state in reset, so start it in one.
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

* output held at 0 V and 1.2 V
VOUT iout 0 0

.control
dc VOUT 0 1.2 1.2
let i_low = i(vout)[0]
let i_high = i(vout)[1]
let iout_ua = i_low * 1e6
let drop_pct = 100 * (1 - i_high / i_low)
echo "iout_ua = $&iout_ua"
echo "drop_pct = $&drop_pct"
.endc

.end
