# oshen-ladder datasheet

oshen-ladder reads a metal-oxide gas sensor wired from its SENSE pin to ground and returns a 3-bit range flag and an 8-bit code. It covers 100 ohm to above 1 Gohm in one conversion of 8 or 16 clocks, and from 1 kohm to 10 Mohm the resistance that you compute from the flag and code is within 8% after one gain trim at 27 C, over 1.62 to 1.98 V and 0 to 70 C. The channel is built in SKY130 from 1.8 V core devices and high-resistance poly, and its range-select logic is synthesizable SystemVerilog.

Below about 15 Mohm the sensor and an on-chip poly reference form a divider from a switched top node VT, and an 8-bit SAR compares the divider against the taps of a resistor string hung from the same VT, so the supply drops out of the reading. From there to about 63 Mohm, a binary-weighted current DAC (IDAC) drives the sensor with a 10.24 Mohm string RP in parallel, and the SAR balances SENSE against the common-mode voltage VCM. Above about 63 Mohm, the top step uses RP as the divider's reference from VT, and the reading is a ratio again.

| quantity | value | conditions |
|---|---|---|
| sensor range | 100 ohm to above 1 Gohm | flag 7 marks a short, and flag 6 with code 255 an open sensor |
| resistance error after one gain trim | within 4.66% at the nine half-decade points on transistors (fast, 100 kohm), and within the 8% limit between them | 1 kohm to 10 Mohm, 1.62 to 1.98 V, 0 to 70 C |
| resistance error at 112.5 Mohm | within 4.91% on transistors (stretch limit 10%) | top step, 1.62 to 1.98 V, 0 to 70 C |
| result | 3-bit range flag and 8-bit code | |
| conversion time | 8 or 16 clocks | 8 or 16 ms at the 1 kHz clock |
| supply current | 16.8 uA | tt, no sensor excitation, limit 50 uA |
| supply and temperature | 1.62 to 1.98 V, 0 to 70 C | |
| drawn area | IDAC array 156.6 by 118.2 um, logic block 104.1 by 104.1 um | the other blocks are not drawn yet |

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, and the return of the sensor |
| SENSE | analog | sensor to VSS, with up to 5 pF of pin capacitance |
| VCM | analog in | 0.9 V from the hub; the channel loads it with gates and switch leakage only, at most 1.27 nA at fast |
| IREF | analog | the hub sinks 1.024 uA; every bias of the channel is mirrored from it |
| CLK | in | conversion clock, 1 kHz |
| RST_N | in | asynchronous reset, active low |
| START | in | starts a conversion; sampled on a rising edge of CLK |
| FINE | in | fine mode when high; sampled with START |
| FLAG[2:0] | out | range flag of the last conversion |
| CODE[7:0] | out | code of the last conversion |
| FCODE[3:0] | out | fine code of the last conversion in fine mode, 0 in the standard mode |
| DONE | out | high when FLAG and CODE are valid |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| CLK frequency | | 1 kHz | 1 kHz |
| VCM | | 0.9 V | |
| IREF, sunk by the hub | | 1.024 uA | |
| sensor | 100 ohm | | 112.5 Mohm |
| capacitance across the sensor | | | 2 pF at 50 Mohm |

The clock is the specification's 1 kHz. The logic itself has more than 49 us of setup slack at both of its timing corners, so a faster clock is limited by the analog settling, which has not been characterized above 1 kHz.

## Running a conversion

Hold RST_N low for at least one clock after power-up. Reset opens every switch of the channel, clears FLAG and CODE to 0 and takes DONE low.

To convert, raise START so that a rising edge of CLK samples it high while the channel is idle. On that edge DONE falls and the coarse step begins. The logic sets a trial code on each rising edge, the divider and SENSE settle in the first half of the period, and the comparator decides on the falling edge. DONE rises 8 clocks after the START edge when the coarse code stands as the result, and 16 clocks after it when a fine step follows, so a conversion takes 8 or 16 ms. FLAG and CODE are held, and every switch on SENSE stays open, until the next START. A START that arrives during a conversion is ignored, and a reset during a conversion abandons it.

| step | excitation | comparator compares | after 8 clocks |
|---|---|---|---|
| coarse | VT through RM (1 Mohm) into SENSE | SENSE against the RDAC tap | code 0 to 23: low step; 241 to 251: high step; 252 to 255: top step; else done |
| low | VT through RL (10 kohm) into SENSE | SENSE against the RDAC tap | done |
| high | IDAC into SENSE, RP across SENSE, VT grounded | SENSE against VCM | done |
| top | VT through RP (10.24 Mohm) into SENSE | SENSE against the RDAC tap | done |

## Reading the result

The flag tells you which step produced the code and which formula turns it into a resistance.

| flag | step | code window | nominal span |
|---|---|---|---|
| 7 | low | 0 | short, below about 40 ohm |
| 0 | low | 1 to 22 | below 1 kohm |
| 1 | low | 23 to 127 | 1 to 10 kohm |
| 2 | low | 128 to 255 | 10 to 100 kohm |
| 3 | coarse | 24 to 127 | 100 kohm to 1 Mohm |
| 4 | coarse | 128 to 240 | 1 to about 15 Mohm |
| 5 | high | any | about 15 to 63 Mohm |
| 6 | top | 0 to 254 | above about 63 Mohm |
| 6 | top | 255 | open sensor, above about 2.6 Gohm |

For flags 0 to 4 the code c of a divider step satisfies c/256 <= Rs/(Rs + Rref) < (c + 1)/256, so the estimate is

    Rs = G * Rref * (c + 0.5) / (255.5 - c)

with Rref = RL = 10.078 kohm for flags 0, 1 and 2 and Rref = RM = 1.0011 Mohm for flags 3 and 4. For flag 5 the IDAC balances (c + 0.5) ILSB = VCM (1/Rs + 1/RP), so

    1/Rs = (c + 0.5) * ILSB / VCM - 1 / (G * RP)

with ILSB = 8.0 nA, VCM = 0.9 V and RP = 10.243 Mohm. For flag 6 the top step is a divider against RP with its own switch from VT, so

    Rs = G * RPT * (c + 0.5) / (255.5 - c)

with RPT = 10.246 Mohm. Rref, RP, RPT and ILSB are the typical values of the schematic, each with its switch, and G is the gain trim below. Flag 7 reads as a short. Only code 255 of flag 6 marks an open sensor. Any other code of flag 6 is a sensor above about 63 Mohm, and a 1 Gohm sensor reads code 253.

The window edges are fixed codes, so the span of each flag moves with the poly sheet resistance. The spans at the three sign-off corners, computed from the block parameters that the model bench extracts at each corner (before the trim), are:

| flag | tt | slow | fast |
|---|---|---|---|
| 7 | 0 to 39.5 ohm | 0 to 43.8 ohm | 0 to 35.1 ohm |
| 0 | 39.5 ohm to 995 ohm | 43.8 ohm to 1.1 kohm | 35.1 ohm to 882 ohm |
| 1 | 995 ohm to 10.1 kohm | 1.1 kohm to 11.2 kohm | 882 ohm to 8.94 kohm |
| 2 | 10.1 kohm to 104 kohm | 11.2 kohm to 115 kohm | 8.94 kohm to 91.9 kohm |
| 3 | 104 kohm to 1 Mohm | 115 kohm to 1.11 Mohm | 91.9 kohm to 888 kohm |
| 4 | 1 Mohm to 16.1 Mohm | 1.11 Mohm to 17.8 Mohm | 888 kohm to 14.3 Mohm |
| 5 | 16.1 Mohm to 63.1 Mohm | 17.8 Mohm to 69.8 Mohm | 14.3 Mohm to 56 Mohm |
| 6 | 63.1 Mohm to 2.61 Gohm | 69.8 Mohm to 2.89 Gohm | 56 Mohm to 2.32 Gohm |
| 6, code 255 | 2.61 Gohm to open | 2.89 Gohm to open | 2.32 Gohm to open |

The spans come from RM, RL and RP with its VT switch of each corner's model parameters (`make sweep`, then `python3 doc/range_spans.py build/sweep`). A sensor at the edge between two flags can read either, and both give its resistance.

The range-flag row of the specification holds the flag to the nominal span for sensors at 3.16 times each power of ten, which sit a factor of 1.75 or more from an edge at every corner.

## Trim procedure

One gain trim at 27 C serves every range, because RL, RM and RP are drawn from one 40 kohm poly unit and the high step refers only to VCM and IREF. The trim through RM therefore removes RP's process spread in the top step too.

1. Hold the part at 27 C and VDD at 1.8 V, and connect a 1.00 Mohm reference resistor from SENSE to VSS.
2. Run one conversion. It must return flag 3 or 4; any other flag means a wiring fault.
3. Compute the untrimmed estimate R0 = RM (c + 0.5) / (255.5 - c) from its code c, with RM = 1.0011 Mohm.
4. Store G = 1.00 Mohm / R0.
5. Multiply every later divider estimate by G, the top step's included, and use G RP in place of RP in the high-step formula.

For example, the model of the typical corner (`make sweep`, run tt) reads the 1.00 Mohm resistor as code 127 in the coarse step, so R0 = 1.0011 Mohm x 127.5 / 128.5 = 0.9933 Mohm and G = 1.0067. At the slow and fast corners the same trim gives code 120 (G = 1.1233) at slow and code 137 (G = 0.8609) at fast, because RM at 27 C is 12% higher and 13% lower on those processes.

The trim decides at mid-rail, where both input pairs of the comparator conduct, so it removes the poly spread but not the comparator offset that the edge ranges see. It also leaves the poly's temperature coefficient, which is why the fast corner (70 C) reads low and the slow corner (0 C) reads high.

## Accuracy

The resistance error is (estimate - Rs) / Rs after the trim above, with each corner trimmed on its own process at 27 C and 1.8 V. The specification's points are simulated on transistors, with the comparator, the reference array and the IDAC array extracted from their layouts and every other block as its schematic, by the `accuracy` bench of the sign-off run:

| sensor | tt | slow | fast | worst corner |
|---|---|---|---|---|
| 1 kohm | +2.55% (1) | +3.79% (0) | -4.02% (1) | fast |
| 3.16 kohm | +1.52% (1) | +1.45% (1) | -3.65% (1) | fast |
| 10 kohm | +0.67% (1) | +0.67% (1) | -2.44% (2) | fast |
| 31.6 kohm | +1.54% (2) | +2.08% (2) | -3.06% (2) | fast |
| 100 kohm | +0.38% (2) | +2.33% (2) | -4.66% (3) | fast |
| 316 kohm | +0.85% (3) | +0.78% (3) | -2.34% (3) | fast |
| 1 Mohm | 0.00% (3) | +1.58% (3) | -3.09% (4) | fast |
| 3.16 Mohm | +0.87% (4) | +1.40% (4) | -3.70% (4) | fast |
| 10 Mohm | -0.29% (4) | +1.64% (4) | -1.00% (4) | slow |
| 112.5 Mohm (stretch, 10%) | +0.005% (6) | +1.21% (6) | -4.91% (6) | fast |

The flag of each conversion is in parentheses. At 1 kohm, 10 kohm, 100 kohm and 1 Mohm a flag edge lies close by, so the flag differs between corners, and both flags give the resistance.

The fast corner reads low throughout, because the poly body's positive temperature coefficient raises RM, RL and RP at 70 C against the trim at 27 C, so every code stands for a smaller sensor. The slow corner (0 C) reads high for the same reason.

Between those points the real-number model carries the error, with its parameters taken from block simulations at each corner (see Where each figure comes from). `make sweep` converts 50 sensors a decade from 100 ohm to 1 Gohm, and 112.5 Mohm, at each corner with the model, after one trim of the model at 27 C and 1.8 V:

| decade | tt | slow | fast | worst corner |
|---|---|---|---|---|
| 100 ohm to 1 kohm | +17.0% at 120 ohm | +19.0% at 132 ohm | -18.3% at 105 ohm | slow |
| 1 to 10 kohm | +2.55% at 1 kohm | +3.79% at 1 kohm | -4.77% at 1.10 kohm | fast |
| 10 to 100 kohm | +1.99% at 66.1 kohm | +3.13% at 91.2 kohm | -4.49% at 95.5 kohm | fast |
| 100 kohm to 1 Mohm | +2.44% at 138 kohm | +3.65% at 115 kohm | -4.66% at 100 kohm | fast |
| 1 to 10 Mohm | +2.05% at 5.75 Mohm | +3.10% at 7.24 Mohm | -4.36% at 6.92 Mohm | fast |
| 10 to 100 Mohm | +22.9% at 57.5 Mohm | -21.2% at 52.5 Mohm | +48.0% at 43.7 Mohm | fast |
| 100 Mohm to 1 Gohm | +20.1% at 871 Mohm | +22.2% at 955 Mohm | -16.1% at 759 Mohm | slow |
| 112.5 Mohm (top step) | +0.005%, code 234 | +1.21%, code 232 | -4.91%, code 236 | fast |

The table gives the worst of the swept sensors. A sensor just below a code edge reads up to half a code further from its value, and half a code is at most 2.4% of the sensor from 1 kohm to 10 Mohm on the nominal range map. The table comes from a run of `make sweep` before the comparator and the reference array were drawn, and was not rerun. From 1 kohm to 10 Mohm it gives 2.55% at tt, 3.79% at slow and 4.77% at fast. The sign-off run of d91c2b8 on the drawn blocks (`model_sweep`) gave 2.69%, 3.79% and 4.77% against 8%, and the run of f7df4bd, with the vernier, 2.69% at tt and 4.97% at fast. The model agrees with the transistors within one code at six sensors from 100 kohm to 1 Mohm at every corner (`model`), and its sweep follows the transistor points in the plot below. Above 10 Mohm and below 1 kohm the sweep is a record, not a limit, and its failures there are listed with their cause below.

![Resistance error against sensor resistance](accuracy.png)

The lines are the model sweep and the markers are the transistor points. The plot is written by `doc/plot_accuracy.py` from the sign-off run's values.csv and the sweep's joined sweep.csv.

Outside 1 kohm to 10 Mohm the codes are coarser. Below 1 kohm the low step has only 22 codes, so one code stands for about 5% of the sensor at 1 kohm and 40% at 100 ohm. Above 10 Mohm one coarse code stands for 5 to 7% of the sensor, and the high step (about 15 to 63 Mohm) resolves 8.9 nS per code, which is 14% of a 15.6 Mohm sensor and about 56% of a 63 Mohm one. At 70 C RP has also drifted by about 2.3% from its trim at 27 C, which is another 2.3 nS, so at the fast corner the model's worst error in the high step is 48%, at 43.7 Mohm. Above about 63 Mohm the top step reads the sensor as a ratio against RP, where one code stands for 5.1% of a 112.5 Mohm sensor and RP's drift enters as a ratio error, as RM's does in the coarse step. A code there stands for more of the sensor as it grows, about 25% at 1 Gohm.

With mismatch, the sign-off run converts 1 kohm and 100 kohm at the fast corner in 6 samples, each with its own trim, and reads at most 4.66%. In every sample both points read the same codes as without mismatch, and only SENSE at the last decision moved, by up to 0.11 mV over the 6 samples.

## Fine mode

Hold FINE high while START is sampled to convert in fine mode. Every divider step (coarse, low and top) is then followed by a four-bit vernier search, and FCODE[3:0] returns the fine code f beside FLAG and CODE. The RDAC string holds 256 15/16 segments throughout a fine-mode conversion, the divider steps run with the vernier at 0, and DONE rises 12 clocks after the START edge when the coarse code stands and 20 clocks after it when a second step follows (12 or 20 ms at 1 kHz). In the standard mode FCODE reads 0 and the conversion is the one described above.

| step in fine mode | coarse codes | reference |
|---|---|---|
| low | 0 to 23 | RL |
| coarse | 24 to 240 | RM |
| top | 241 to 255 | RP from VT |

Fine mode has no high step, so every result is a divider reading:

Rs = G Rref (c + phi)/(256 15/16 - c - phi), with phi = (f + 1/2)/16

with Rref the step's reference of the range map. A fine code is 0.1% of the sensor at Rs = Rref and 0.3% at the range edges. Top code 255 with fine code 15 marks an open sensor.

The gain trim runs in fine mode too, with the same 1 Mohm at 27 C and 1.8 V, and G = 1 Mohm over the fine estimate. Its resolution is set by the comparator's mid-rail offset (3 sigma of 0.242 mV at 4.5 mV per percent, about 0.16%), not by the code.

| figure | limit | slow | tt | fast |
|---|---|---|---|---|
| fine DNL within one tap's 16 fine codes, at the taps nearest 0.1, 0.5 and 0.9 VT (`rdac_fine_dnl`) | 0.25 fine step | 0.097 | 0.097 | 0.115 |
| fine DNL within tap 0's 16 fine codes, no row | | 0.097 | 0.098 | 0.119 |
| error at 1 kohm after a fine-mode trim, no mismatch (`fine_accuracy`) | 4% (3% aim) | +1.005% | -0.189% | -2.256% |

The DNL comes from operating points of the schematic RDAC (`signoff sim signoff/oshen_ladder.toml rdac_fine --corner C`, and the same figures in the CI run of f7df4bd). Each DNL figure takes the 15 steps within one tap against 1/16 of that tap's segment. The step from fine code 15 of one tap to fine code 0 of the next is larger and is not in the figures, because each vernier section falls short of its weight by its switch's resistance and the four shortfalls add up at code 15. The error at 1 kohm comes from one fine-mode trim and one 20-clock conversion per corner with the comparator, the array and the IDAC extracted, in the CI run of f7df4bd (`signoff sim signoff/oshen_ladder.toml fine --corner C --at rsense=1k` for one corner). The same conversions at reltol 1e-4 without bypass read +1.005%, +0.107% and -2.352% (design notes, section Fine-mode tolerances).

A fine step is 0.44 mV at 1.8 V and 0.39 mV at 1.62 V. The comparator's input-referred noise estimate (0.052 to 0.084 mV rms) and the half width of its band of repeated decisions (0.02 to 0.12 mV) are each under a quarter of a fine step (0.10 to 0.11 mV). The fine-mode error per decade from the model, with and without the hub's temperature correction, has not been computed yet, and the other fine-mode points (`make fine`) have not been run.

## Supply current and conversion time

The supply current is averaged over one conversion of a 1 Mohm sensor, less the current that flows through the sensor, by the `supply` bench of the sign-off run:

| corner | supply current | limit |
|---|---|---|
| tt | 16.8 uA | 50 uA |

The specification sets the supply current at the typical corner, and the bench runs there alone.

It holds the comparator with its bias, the IDAC's reference leg and the RDAC string, whose VT / 1 Mohm (up to 2.0 uA) flows whenever VT is on. The sensor's own excitation comes on top and depends on the step. In the coarse step VDD drives the sensor through RM, at most VDD / RM (2.0 uA at 1.98 V) with a short, and in the low step through RL, at most VDD / RL (196 uA at 1.98 V). The high step drives at most 255 ILSB = 2.0 uA, and the top step at most VDD / RP (0.22 uA at 1.98 V and fast). Between conversions every switch on SENSE is open and VT is grounded.

A conversion takes 8 clocks when the coarse code stands, and 16 clocks when a low, high or top step follows (below about 100 kohm and above about 15 Mohm). At the specification's 1 kHz clock that is 8 or 16 ms, and DONE rises within the specification's 20 clocks at every corner (`function_corners`).

## Comparator

The comparator compares SENSE with the RDAC tap in the divider steps and with VCM in the high step. Its preamplifier has low-threshold NMOS and PMOS input pairs, so that one of them conducts from 0 V to VDD, followed by a StrongARM latch and a set-reset latch that holds the decision until the next falling clock edge.

| figure | limit | value | where |
|---|---|---|---|
| offset sigma, inputs at mid-rail (`comp_offset`) | at most 4 mV | 0.294 mV (0.294 mV alone in signoff/comparator.toml) | tt, 30 mismatch samples |
| offset sigma, inputs at 0.1 VDD (`comp_offset_low`) | at most 0.5 mV | 0.388 mV at fast, 0.310 mV at tt, 0.280 mV at slow | 30 samples at each corner |
| offset sigma, inputs at 0.9 VDD (`comp_offset_high`) | at most 0.5 mV | 0.444 mV at fast, 0.416 mV at tt, 0.406 mV at slow | 30 samples at each corner |
| worst decision error over input levels 0 to VDD, no mismatch (`comp_sweep`) | at most 1 mV | 0.123 mV at fast, 0.045 mV at tt, 0.025 mV at slow | every corner |
| input-referred noise, estimate from .noise (`comp_noise`) | at most 0.3 mV rms | 0.084 mV at fast, 0.065 mV at tt, 0.052 mV at slow | every corner, worst of 0.1, 0.5 and 0.9 VDD |
| half width of the band in which it repeats its last decision | | 0.12 mV at tt, 0.02 mV at slow, 0.10 mV at fast | the model bench's level search at the channel's own tolerances, every corner, with the schematic comparator (not rerun on the drawn one) |

![Comparator decision error against input level](comparator_offset.png)

The plot shows the decision error of `comp_sweep` at each input level and corner, without mismatch. It is written by `doc/plot_offset.py` from the sign-off run's comp_sweep logs. The bench finds each threshold by a binary search of the input in 3.9 uV steps, with the simulator's tolerances tightened (reltol 1e-5), because at the default tolerances the integration error decided inputs up to about 0.3 mV from the threshold. The plot was made from the schematic comparator, whose error stayed within 0.014 mV at every level and corner. The drawn comparator adds a systematic offset of its own, largest at its lower edge (0.12 mV at fast, 0.38 mV at fs, 1.98 V and 70 C with both inputs at 0 V), so most of the offset that the edge ranges see still comes from mismatch (the rows above).

The offset benches drive each input through the impedance that it sees in the channel: the RDAC tap (up to 260 kohm) on the reference side, and the divider with the pin's 5 pF on SENSE (up to 9.2 Mohm in the top step). The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient: the bench takes the output noise of the second stage with the latch in reset from .noise, integrates it from 1 Hz to 10 GHz, where the stages' own poles set the band, and divides by the gain. An inverter on each StrongARM output drives the set-reset latch, so that the latch's state does not load the StrongARM and the comparator does not repeat its previous decision over a band of input. A PMOS current switch with its gate at VCM takes the tail of the PMOS pair once both inputs are high, which holds the pair's tail and wells short of VDD and so limits their kick into SENSE in the top step.

## Drawn blocks

The comparator, the reference array and the IDAC's unit array are drawn in Magic (`layout/comparator.tcl`, `layout/refarray.tcl`, `layout/idac.tcl`), and every channel bench simulates their extracted netlists, with equal parallel devices merged and an estimated sidewall capacitance beside each high-poly unit. Each block is signed off alone by its own configuration. The RDAC, the switch leaves (refsw, rpsw, idac_steer) and the bias mirror are not drawn yet.

| block | size | DRC (KLayout and Magic), LVS | own row | command |
|---|---|---|---|---|
| comparator | 206.7 by 626.8 um (129,551 um2), 4,315 fF of extracted wiring with the sidewall estimate | no error, match | offset sigma at mid-rail, 30 samples at tt, at most 4 mV: 0.294 mV | `signoff run signoff/comparator.toml` |
| reference array | 259.6 by 367.5 um (95,515 um2), 420 units and 428 dummies | no error, match | RP against RM, deviation from 10.24 with 3 sigma, 100 samples at tt, within 0.2%: -0.097% to +0.096% | `signoff run signoff/refarray.toml` |
| IDAC unit array | 156.6 by 118.2 um (18,556 um2), 766 units and 92 dummies | no error, match | current drop at 2 uA with its output at 1.2 V, below 2%: see below | `signoff run signoff/idac.toml` |

![Comparator](comparator_layout.png)

![Reference array](refarray_layout.png)

![IDAC unit array](idac_layout.png)

The plots are written by `make layout-plot` from the GDS files that `make layout` builds. The README describes each layout.

| figure | value | source |
|---|---|---|
| size | 156.6 by 118.2 um (18,556 um2) | `signoff run signoff/idac.toml` |
| devices | 766 units and 92 dummies | extracted layout |
| DRC (KLayout and Magic) and LVS | no error, match | `signoff run signoff/idac.toml` |
| current drop at 2 uA with its output at 1.2 V (`idac_drop`) | 0.0029% at fast (0.0026% at tt, 0.0024% at slow), against 2% | extracted layout |

## Other sign-off figures

These rows of the sign-off run complete the figures above. All of them are met.

| row | limit | value | where |
|---|---|---|---|
| range flag at 3.16 times each power of ten (`range_flag`) | correct | correct at all 18 points | every corner |
| code against the nominal range map (`function_typical`) | within 1 LSB | 0 LSB at 3.16 kohm, 316 kohm and 31.6 Mohm | tt |
| done within 20 clocks with the code in its flag's window (`function_corners`) | yes | yes at the same three sensors | every corner |
| 50 Mohm with 2 pF in parallel against without, 1 kHz (`settle`) | within 1 LSB, flag and code | 0 LSB, flag 5 in both | every corner |
| open sensor (`open_sensor`, `open_code`) | flag 6, code 255 | flag 6, code 255 | every corner |
| 1 Gohm sensor (`gigaohm_top`) | flag 6, code below 255 | flag 6, code 253 | every corner |
| SENSE at each top-step decision from the third on against its settled value, 112.5 Mohm, first two decisions kept (`top_settle`) | at most 0.8 mV (an eighth of an LSB) | 0.488 mV (4.05 mV at the second decision, which every top-step sensor keeps) | slow |
| error at 20 kohm and 2 Mohm, SENSE near 1.04 V (`accuracy_mid`) | at most 8% | 1.76% at 20 kohm | slow |
| RDAC tap settling into the comparator, taps nearest 0.85 V and 1.07 V (`rdac_settle`) | at most 50 us | 34.4 us, at the 0.85 V tap | slow |
| worst RDAC tap error over all taps (`rdac_inl`) | at most 0.037 LSB in every sample | 0.0123 to 0.0258 LSB | tt, 30 samples |
| RL against RM, sigma over mean (`rl_rm_spread`) | at most 0.0005 | 0.00046 | tt, 100 samples |
| off-switch leakage into SENSE at 10 Mohm (`rref_leak`) | at most 0.9 nA in every sample | 0.0016 to 0.0041 nA | fast, 30 samples |
| leakage of RP's two off switches into SENSE in the coarse step (`ent_leak`) | within 10 pA | -4.1 pA | fast |
| RL's select switch against the 78 ohm that the range map holds for it, in percent of RL's path (`rl_select`) | within 0.3% | -0.004% (tt), +0.224% (slow), -0.091% (fast); 77.6, 100.6 and 68.8 ohm | every corner |
| current out of SENSE near VDD in the top step, open sensor (`sense_leak`) | within 0.5 nA | -0.000035 nA | fast |
| resistance error of the model at 3.16 and 31.6 kohm, where RL sets the reading (`model_spot`) | at most 8% | 3.65% | fast |

## Range-select logic

The range-select logic (`rtl/ladder_sar.sv`) runs the coarse step, picks the fine step from the coarse code and holds the result. It has its own testbench around the real-number model and a reset test, both in Icarus, and goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd.

| figure | limit | value | command |
|---|---|---|---|
| testbench failures (`logic_bench`) | 0 | 0 over 1,167 cases and 20,031 checks, both modes | `make logic-bench` |
| unknown or floating outputs after reset and through one conversion (`logic_reset`) | 0 | 0 over 1,144 output bits | `make logic-bench` |
| routing, antenna and DRC violations after the flow (`flow_violations`) | 0 | 0 | `make flow` |
| setup slack at the slow corner (`flow_setup_slow`) | at least 0 | 49,997.11 ns | `make flow` |
| hold slack at the slow corner (`flow_hold_slow`) | at least 0 | 0.4255 ns | `make flow` |
| setup slack at the fast corner (`flow_setup_fast`) | at least 0 | 49,999.00 ns | `make flow` |
| hold slack at the fast corner (`flow_hold_fast`) | at least 0 | 0.1721 ns | `make flow` |

The testbench converts sensors in both modes across every flag, at both window edges of each step, both sides of the hand-over from the high to the top step, every top-step code from 220 up, a short and an open sensor, and top code 0 with a sensor that falls once the top step has begun. It applies a START and a reset during the coarse, high and top steps, and checks that ENR stays high and ENP low through the top step. In fine mode it covers every low, coarse and top code with its vernier search, all 16 fine codes at four codes, both sides of the fine-step and hand-over edges (coarse 241 enters the top step), a short, a 20 ohm and an open sensor, and a START or a reset during the fine bits. It takes the expected flag, code and fine code from the range map that it computes itself, not from the logic. The reset test counts every output that is unknown or floating after reset and through one conversion.

The flow runs at the specification's 1 kHz clock with a 5% derate (1.05 late, 0.95 early). The slow corner is timed with the kit's ss views at 1.60 V and -40 C and 100 C, and the fast corner with the ff views at 1.95 V and the same two temperatures, and each corner keeps its worse slack. The kit has no view at 1.62 V or 1.98 V, and their 20 to 30 mV differ by less than the derate. CMP is given 100 us after the falling edge, and the channel switches must be set 50 us after the rising edge, which is why the setup slack is close to 50 us. Wire RC is the flow's nominal extraction at both corners. The routed block has 4,220 um2 of design area, 42% of its core, with 336 cells, on a die of 104.1 by 104.1 um. The figures in this table come from `signoff sim signoff/oshen_ladder.toml logic_bench logic_reset flow` on the logic with fine mode. The flow's own LVS step (`make lvs`) fails as installed and is not run.

![Routed range-select logic](logic_layout.png)

The plot is written by `make flow-plot` from the GDS that `make flow` builds.

## Where each figure comes from

Every figure of this datasheet comes from one of three views. The channel view simulates the whole channel on transistors in ngspice, with the range-select logic in Icarus, the comparator, the reference array and the IDAC array extracted from their layouts, and every other block as its schematic with estimated wire loads. The model view is `model/oshen_ladder_model.sv` run with the same logic in Icarus, with parameters that the model's bench takes from block simulations at the same corner. The layout view is a drawn and extracted block.

| figure | view | command |
|---|---|---|
| resistance error at the specification's points and at 112.5 Mohm, range flag, open sensor, 1 Gohm, settling at 50 Mohm with 2 pF, SENSE at each top-step decision | channel, three blocks extracted | `signoff run signoff/oshen_ladder.toml`, or `signoff sim signoff/oshen_ladder.toml accuracy --corner fast --at rsense=100k` for one point |
| resistance error with mismatch | channel, three blocks extracted | the same run (`accuracy_mismatch`) |
| supply current, conversion clocks | channel, three blocks extracted | the same run (`supply`, `function_corners`) |
| comparator offset, decision error and noise estimate | extracted comparator | the same run (`comp_offset`, `comp_offset_low`, `comp_offset_high`, `comp_sweep`, `comp_noise`) |
| VCM's DC load through the reference select | extracted comparator | `signoff sim signoff/oshen_ladder.toml vcm_load --corner fast` |
| codes at slow against a clock four times slower | channel with the IDAC array alone extracted, run before the comparator and the array were drawn and not rerun | `make slow-clock` |
| RDAC settling and tap error, RL against RM, leakage into and out of SENSE | schematic RDAC and switches, extracted array and comparator | the same run (`rdac_settle`, `rdac_inl`, `rl_rm_spread`, `rref_leak`, `ent_leak`, `sense_leak`, `rl_select`) |
| block figures at the nine crossed corners | channel, three blocks extracted | `make crossings` (README, crossed corners) |
| model against transistors, within one code at six sensors from 100 kohm to 1 Mohm (`model`) | model and channel | the same run, or `signoff sim signoff/oshen_ladder.toml model --corner tt` |
| error per decade, worst corner, trim codes of the model | model | `make sweep` |
| worst model error from 1 kohm to 10 Mohm at each corner (`model_sweep`), and at 3.16 and 31.6 kohm (`model_spot`) | model | `signoff run signoff/oshen_ladder.toml` |
| span of each flag at each corner | model parameters | `make sweep`, then `python3 doc/range_spans.py build/sweep` |
| size, DRC, LVS and own row of each drawn block | extracted layout | `signoff run signoff/comparator.toml`, `signoff/refarray.toml` and `signoff/idac.toml` |
| logic testbench and reset test | logic with the model | `make logic-bench` |
| logic violations, slacks, cells and area | routed layout | `make flow` |

The model's parameters are RM, RL, RP with each of its two switches and the top switch from operating points, ILSB from the IDAC at code 255, the RDAC tap errors, the leakage into SENSE, and the comparator's offset and repeat band against input level from a search of its thresholds at each level. Nothing is carried from one run to another. The figures quoted in this datasheet come from one sign-off run of CI on a clean clone (`.ci/run`), from one run of `make sweep` and from one run of `make flow` (which gave the same slacks as the sign-off run), all on the same sources.

## Limitations

Every row of the specification is met, the 112.5 Mohm stretch row included. The limits below are those of the design as it stands.

- The high step (about 15 to 63 Mohm) is coarse. It is kept because it refers to VCM and IREF rather than the trimmed poly, and its error is a record, not a limit, above 10 Mohm.
- Only code 255 of flag 6 marks an open sensor. Pin and protection-diode leakage at SENSE is not modelled, and 0.85 nA of leakage out of SENSE would cost that code.
- The comparator, the reference array and the IDAC's unit array are drawn. The RDAC, the switch leaves and the bias mirror are simulated from their schematics with estimated wire loads, and the logic is placed and routed on its own.
- The sidewall capacitance of the high-poly units is an estimate from the kit's perimeter figure at its high-capacitance corner (10 fF a unit), used at every corner.
- The analog settling is characterized only at the specification's 1 kHz clock.
- The comparator's noise is an estimate from .noise with the latch in reset, because ngspice has no periodic noise analysis and its devices are silent in transient.
