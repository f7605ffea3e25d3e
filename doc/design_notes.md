# Design notes

Each entry is a failure met while building the channel, with its cause and the fix that was taken.

## d_cosim output wider than 32 bits hangs

The logic's outputs were first packed into one 34-bit vector. ngspice then stopped at the first time point without an error. A d_cosim port of Icarus carries at most 32 bits, so the outputs are split into a control vector and a result vector (benches/lib/ladder_sar_cosim.sv), 28 and 16 bits wide since the vernier lines and the fine code were added. ngspice lists the first node of a vector as its most significant bit.

## ivlng loses the logic when the run folder's path has a dot

In a run folder such as build/signoff/oshen_ladder.sim.convert, the co-simulation reported 0 inputs and 0 outputs and the logic never left reset. ivlng cuts the path to the compiled logic at its first dot. The deck names the file relative to the run folder, where ngspice runs.

## Unknown comparator level stalls the logic

With separate low and high thresholds on the input bridge, a comparator output that rests near mid-rail reached the logic as an unknown, and the flag came out unknown. A real gate input resolves every level to 0 or 1, so the bridge has one threshold at VDD/2.

## A failed operating point leaves the logic in reset

A deck whose operating point failed (a floating bias node in an early netlist) fell back to a transient start, and the co-simulated logic did not leave reset. Every bias node of the channel is driven, and a run whose log reports a failed transient operating point is void (benches/channel.py).

## Select switches of RL and RM moved to VT

A transmission gate at SENSE for RL needs about 290 um of PMOS for 100 ohm at ss with SENSE near 0.85 to 1.1 V, and that gate leaks about 56 nA at ff and 70 C with 0.18 V across it. The select switches are PMOS (high threshold) at the VT side instead, driven with the full supply, so their resistance does not move with SENSE and their off current stays in picoamperes. SELM and SELL must be low in the high step and when idle, which the logic does.

## Channel simulation time

The first whole conversion took 6 minutes of one core for 8 clocks. Two thirds of the set-up time is the kit's MOSFET subcircuit, which carries its binned models inside, so every instance expands about 60 model cards, and the expansion grows faster than the device count (3 s for 256 devices, 9 s for 512, 30 s for 1,024). The channel uses the KLU solver (`.options klu`), a 25 us step limit, and a tree with NMOS-only and PMOS-only switches in its bottom and top quarters (782 devices instead of 1,036).

## Comparator preamplifier folded the wrong way

The first fold summed the PMOS pair at the bottom. At the fast corner with 0 V input the PMOS pair kept about 16 mV of drain-source voltage, and the first stage's gain fell to 0.16. The NMOS pair now drives the top loads directly, where its body effect gives headroom, and the PMOS pair is folded through NMOS cascodes.

## Comparator output flipped at every reset

Precharging one latch output shared the other output's charge with a discharged internal node through the cross-coupled NMOS, and that output dipped to 0.44 V. The internal nodes now have stronger resets than the outputs, and the latch input devices have smaller drains.

## Latch kickback lifted the second stage above the supply

At reset the latch inputs' channel charge kicked the second-stage outputs 0.9 V above VDD, the latch tail floated and decisions came out wrong. MOS capacitors hold the second-stage outputs.

## Latch tail mirrored from IBIAS coupled into the input

Each evaluation kicked every tail current through the shared bias line, which moved the input common mode and, with 1 kohm on INP and 250 kohm on VDAC, became about 0.5 mV differential. The latch tail is switched by the clock alone, and IBIAS and the PMOS bias line are decoupled.

## Trapezoidal ringing flipped the SR latch

With trapezoidal integration an open sensor read flag 5 instead of 6 at tt: ringing, and Newton jumping the bistable SR latch for one step, produced short pulses on OUT. The comparator benches and the channel benches use Gear integration, and the comparator benches count a decision only if OUT still holds it just before the next rising edge.

## IDAC unit instances

An IDAC with one instance per mirror unit (434 devices) cost 190 s of one core per 20 ms on its own. The units of a bit always switch together, so each bit is one instance with `mult` and `m` equal to its unit count. The kit divides its mismatch draw by sqrt(w l mult), and a 30-sample run gave 3.5% for bit 0 and 3.8% per unit for bit 1, against 4.1% and 3.8% with separate instances.

## IREF and VBP as one node

The IDAC's reference leg is a low-voltage cascode whose drain is both IREF and VBP. Two port names on one net are not shorted in ngspice (the second wins and the first floats), so a 2 um high-poly resistor joins them. It carries only the hub current and drops about 1 mV.

## Bias current off by the drain voltage

With 250 units the bias gave 2.047 uA at tt, because its drain sits near 0.9 V against 0.13 V in the reference leg. It uses 244 units.

## IDAC output switch leaked with an open sensor

The first sign-off run read an open sensor as flag 5 at the fast corner. SENSE sat 29 mV below VT, because the IDAC's off output switch (a standard 2/0.15 um PMOS with its gate at VDD) leaked about 32 nA once SENSE came within 30 mV of VDD, and the coarse step ended below code 255. The off leakage had been checked only with IOUT at 1.6 V, where its gate sits 0.38 V above its source. The same leakage had put 10 Mohm at fast 6.0% low, against 1.0% after the fix. The switch is now a high-threshold 2/0.5 um PMOS, which leaves SENSE 6 uV below VT in the same case, and rref_leak counts the IDAC's off switch with the rest.

## N-well taps inside the IDAC array

With n-well taps only in the ring round the array, Magic reported 1,098 LU.3 errors (p-diffusion farther than 15 um from an n-tap), because the middle of a 120 um array is too far from the ring. Every unit now has an n-well tap under its VDD line, beside the cascode.

## Magic batch runs hide script errors

Magic exits with status 0 when a batch Tcl script fails, so a broken layout/idac.tcl would have left an old GDS in place. `make layout` deletes the GDS first and fails if it is not written again, and `make extract` does the same with its netlist.

## Via2 enclosure on the array's buses

The first bus taps gave 1,040 via2.4a errors, because the metal-2 track was narrower than the via. Each bus tap now has its own larger metal-2 pad.

## Flat extraction doubled the channel's set-up time

With Magic's flat extraction of the array (858 devices and 174 capacitors), one two-step conversion at tt took 215 s of one core, of which 112 s was set-up ("Subckt and Param expansion" in ngspice's rusage), against about 30 s of set-up on the schematic. The kit's MOSFET subcircuit is expanded for every instance, and the cost grows faster than the instance count. `make extract` now extracts the same GDS with equal parallel units merged (19 devices, the same 174 capacitors, 4,569 fF in all), which is what LVS compares, and sets mult to the merged count so that a mismatch sample still draws each leg as that many units. The set-up of the same conversion fell to 40 s.

## RDAC INL over its mismatch budget

The error budget of the architecture (oshen-ladder architecture, section Budgets) gives RDAC INL 0.2% of resistance error at 3 sigma, which at the range edge is 0.037 LSB of tap error in every one of 30 tt samples. With 0.69 by 7.18 um segments the worst tap over 30 samples was 0.265 LSB. The first estimate (17 times the area) took only the body mismatch of the high-poly resistor, 2.06% divided by the square root of its area in um2. The kit's model also gives each resistor a head mismatch of 6.3% divided by the square root of its width, and at 0.69 um the two terms are about equal, so a segment had 1.15% sigma. The tap error behaves as a random walk tied at both ends of the string, so the row needs about 0.16% per segment. The segments were widened at a constant 3.9 kohm, and each width was run with `signoff sim signoff/oshen_ladder.toml rdac_inl --corner tt --samples 30` and `rdac_settle --corner slow`:

| segment (um) | string area (um2) | worst INL of 30 samples | rdac_settle at slow |
|---|---|---|---|
| 0.69 by 7.18 | 1,268 | 0.265 LSB | 6.7 us |
| 1.41 by 15.76 | 5,689 | 0.128 LSB | 7.1 us |
| 2.85 by 33.045 | 24,110 | 0.063 LSB | 7.8 us |
| 5.73 by 67.69 | 99,293 | 0.031 LSB | 10.6 us |

Only the widest of the kit's standard widths meets the row, and the string now uses it. Its 10.8 pF of poly to substrate slows the tap settling by about 4 us, well inside the 50 us limit. The cost is about 0.1 mm2 of poly body.

## RL to RM spread over its mismatch budget

The same budget holds RL/RM to 0.05% sigma/mean. A 40 kohm unit has about 0.28% sigma, and with RL as four units in parallel RL alone gave 0.14% (0.142% measured over 30 tt samples). For one unit size the ratio's variance goes as 1/nL + 1/nM, so RL and RM must both hold many units. Wider 1.41 um units in the old arrangement gave 0.068%, and 2.85 um units 0.033% at 17 times the area. RL is now 16 strings of four units in parallel and RM two strings of 50, from the same unit, so the nominal ratio holds. That arrangement gave 0.043% at 5.7 times the area of the old one (`signoff sim signoff/oshen_ladder.toml rref_ratio --corner tt --samples 30`). RL's network adds about 0.4 pF on SENSE, and the settle row still read 0 LSB at every corner in those runs.

## Comparator held its last decision at fs, 1.98 V, 70 C

At the crossing of fs devices with 1.98 V and 70 C, with both inputs near 0 V, the comparator repeated its previous decision over more than 2 mV of input. comp_sweep found no held decision in its ramp of 2 mV either side at 0 V, and gave 0.88 mV at 0.05 VDD. The NAND set-reset latch loaded the two StrongARM outputs with gate capacitance that depended on the state it held. The low-threshold PMOS pair keeps only 23 mV between its source and the fold there, so the preamplifier's gain was too small to override that difference.

Three changes were tried at that crossing (`signoff sim crossings/crossings.toml comp_sweep --corner fs_1v98_70c`). Lowering the fold to 0.1 V, with the fold and replica resistors at half their value, raised the PMOS pair's headroom to 79 mV but still left 1.04 mV at 0 V. An inverter on each StrongARM output driving a NOR set-reset latch gave 0.036 mV. Both together gave 0.004 mV. The inverters and the NOR latch are kept, and the fold keeps its 0.2 V. Both inverters hold the same state until the decision, so the latch's state no longer reaches la and lb. The worst decision error is now 0.08 mV at tt and slow and 0.12 mV at fast in those runs. Every comp_offset sample at tt moved down by 0.2 mV, which was half the band of repeated decisions, and the sigma did not change. An earlier scratch run with inverters before the NAND latch had given about 1.2 mV, and its netlist was not kept, so the difference could not be traced.

## comp_sweep's time step at two crossings

With the NAND set-reset latch, comp_sweep gave no figure at ss, 1.62 V, 70 C and at ff, 1.98 V, 0 C. Its 1 us step let that latch flip at the reset edge, or held the StrongARM at its balance point for a whole evaluation. A 100 ns maximum step was not enough, because at ss the latch still flipped at the reset edge at 0.4 and 0.45 VDD. Breakpoints every 10 to 50 ns for 300 to 500 ns after each clock edge decided at every level, but the figure near 0 V at ff moved with the step (0.80 to 0.88 mV, against 0.44 mV with a 2 ns step at 0.05 VDD). The NOR latch behind inverters decides cleanly at both crossings with the bench's own 1 us step, with a worst error of 0.12 mV at each, so the bench keeps its step.

## Mid-span sensors of one step can sit on another step's threshold

The sensor in the middle of a coarse code's span below code 24 is not in the middle of a low-step code. The one for coarse code 9 (38.6 kohm) sits 0.05% from a low-step threshold, inside the 0.1% where the model need not match the range map. The logic testbench therefore sweeps the low step by its own codes (0 to 232) and the coarse step from code 23 up, and every sensor that it uses is at least 0.3% from each threshold that decides its result.

## vvp prints a line at $finish

A plain $finish makes vvp print "$finish called at ...", which benches/logic.py would read as garbled output and fail. Both logic testbenches end with $finish(0), which ends silently.

## OpenROAD crashes when it counts fanout violations

The first timing script of the flow called sta::max_fanout_violation_count, and OpenROAD stopped with signal 11 in CheckFanouts. Neither the kit's Liberty nor the SDC sets a fanout limit. flow/flow.py counts slew and capacitance violations only.

## One derate command per side

`set_timing_derate -early 0.95 -late 1.05` stops OpenSTA with STA-0110 (only one of -early and -late). The SDC sets the late and the early derate in two commands.

## Slack at a 1 ms period is coarse

OpenSTA holds times in single precision, so near the 1 ms period a time steps by 0.0625 ns (the flow writes the period back as 999999.9375 ns). Setup slacks are therefore coarse by that much, and hold slacks, which are small numbers, are not. No row is near its limit at that resolution.

## The comparator repeats its last decision

The model's first level sweep ramped the comparator's input upwards only and took the threshold where the decisions turned high, +0.1 to +0.5 mV at tt. With that as an offset the model read 158 kohm at tt as code 34, against 35 on transistors. A falling ramp gave the same thresholds with the opposite sign. Without mismatch the comparator has almost no offset, but within a band of 0.1 to 0.9 mV at tt (up to 2.4 mV near 0 V at fast) it repeats its last decision, because the set-reset latch loads the StrongARM outputs unequally. The level sweep (now the level search of benches/model_levels.py) ramps up and down at each level, and the model moves its threshold by half that band towards its last decision. The NOR set-reset latch behind inverters later narrowed that band to about 0.1 mV, and the level sweep still measures it.

## Threshold steps of 0.2 mV were too coarse for the model

With decisions 0.2 mV apart in the level sweep, the model read 1 kohm at slow as low-step code 20, against 21 on transistors. SENSE sits 0.28 mV above that tap, and the measured threshold was 0.3 mV. The first ramp now spans 1 mV on each side in 0.1 mV steps, and only the levels without a threshold in it get wider ramps (4 mV, then 20 mV).

## An ngspice note split a printed figure

At slow the model bench's operating points needed gmin stepping, and ngspice's note about it, written to stderr, landed in the middle of a printed line of the log (`bench_inl_233 = 1Note: Starting dynamic gmin stepping`). The bench stopped with a missing figure, as it must. The deck now prints every figure after its last analysis.

## A shorted sensor gave SENSE as not-a-number in the model

The model's divider took the sensor's conductance as 1/R, so a 0 ohm sensor gave an infinite conductance and the series of the reference and ground branches gave not-a-number. The logic bench's short-sensor case still read flag 7, because every comparison with not-a-number is false, which is the answer a short gives, not because the model computed it. The model now holds a sensor below 1 mohm at 1 mohm.

## Device bypass in the channel benches

Most of a conversion's CPU time goes into evaluating the channel's 903 MOSFETs at every Newton iteration, about 11,000 of them per conversion, and set-up takes only about 4 s. The channel decks now set `.options bypass=1`, so ngspice reuses a device's last evaluation when its terminal voltages have moved less than the convergence tolerance. In runs paired with the old deck at tt and 31.6 Mohm, one conversion took 56.7 s and 46.6 s of one core, against 78.5 s and 73.5 s. Flag and code were unchanged at 31.6 Mohm, 316 kohm and 3.16 kohm, and the comparator input at the 16 decisions moved by at most 51 uV, well inside the 319 uV by which the 25 us step limit itself differs from a 5 us run. The comparator's own benches keep their settings, because their figures are fractions of a millivolt.

## Step limit kept at 25 us

A 100 us step limit removed 400 of the 2,931 time points of a conversion. Those points need only one or two iterations each, so the conversion got only about 3% faster. The longer steps also let SENSE settle wrongly after the first decision of the high step, and the comparator input at a decision was off by up to 3.9 mV against a 5 us run. The limit stays at 25 us.

## ngspice's rusage gives elapsed time

The `rusage` command of this ngspice 45 prints only the elapsed time, which grows with the load on the machine, and the conversion times first recorded (66 to 117 s) were read from it. benches/channel.py now prints the CPU time of every ngspice run from the operating system's own count for child processes. Measured that way, one conversion at 31.6 Mohm took 71 to 87 s of one core before device bypass.

## rref_leak read its replica's mismatch as leakage

rref_leak read RM's current from the drop across RM and a replica unit beside the channel, and the replica's own mismatch draw then read as leakage (0.85 and 0.46 nA in two fast samples, against 0.007 nA without mismatch), so the row ran without samples. The deck now takes RM with its switch from two operating points with 1 and 10 Mohm on SENSE, as the model bench does, and reads the leakage at 10 Mohm. It runs with 30 samples at fast (0.0020 to 0.0042 nA).

## Two sign-off runs differ in the last digits

Three CI runs of the same circuits gave comp_offset_low 0.477, 0.475 and 0.475 mV and comp_offset 0.199, 0.199 and 0.203 mV, with every other figure the same, and two runs of `make sweep` gave 100 ohm at fast as code 2 and code 3. The same deck and seed run twice on one machine give identical logs. At ngspice's default reltol of 1e-3, though, the integration error of the second stage and the latch decides inputs up to about 0.3 mV from the threshold: three decisions at one input 0.31 mV above it went high, low and high, and the figure of one sample moved by 0.28 mV with the tolerance alone. Any change in a run's time steps (a host's maths library, or the last digit of a rebuilt extraction) then moves a sample by whole steps of the old 0.04 mV ramp. This difference between hosts was not reproduced here. The comparator benches now run with reltol=1e-5 and vntol=1e-8 and start their set-reset latch in a set state, and three decisions then agree at every trial, with the same figures at 1e-4 and 1e-6.

## Default tolerances decided the comparator

With the default tolerances the comparator benches' no-mismatch decision errors (0.08 to 0.12 mV over input levels) were numerical. With reltol=1e-5 the same sweep reads 0.006 to 0.014 mV. The channel decks keep the default tolerances, which a conversion needs for its run time, so the model bench's band of repeated decisions (0.05 to 0.15 mV) and codes that flip where SENSE sits within that band of a tap (100 ohm at fast) are probably the same effect.

## RDAC settling doubled into the real comparator

The RDAC benches loaded VDAC with 2 pF. With the comparator's own input (reference select and PMOS and NMOS input devices, in reset) as the load, the tap nearest 1.07 V settles in 20.1 us at slow instead of 10.6 us. rdac_settle now runs the taps nearest 0.85 V and 1.07 V and keeps the slower.

## VCM is loaded by switch leakage

The comparator's reference select was taken to load VCM with gates only. At fast it draws up to 1.27 nA from VCM through the off VCM switches when VDAC is near VDD, 0.1 pA with VDAC from 0.25 to 0.75 VDD, and 0.064 nA in the high step with VCM selected (benches/vcm_load.sp, operating points).

## Comparator benches searched instead of ramped

The comparator benches ramped their input through 100 to 250 decisions, which took 349 s a corner for comp_sweep and 108 s a sample for comp_edge. Each threshold is now found by a binary search of the input, one short transient a trial from an operating point taken in reset, 10 or 11 trials over 4 to 10 mV. The figure is still the rising threshold from a low output, with half a step taken off. At tt the search landed inside the old ramp's 0.04 mV step for every sample compared, with both run at the tight tolerances.

## Mismatch that moves no code

After the RDAC string and RL and RM were resized, all 6 mismatch samples of the accuracy bench at 1 kohm and fast read the same codes, and signoff refused the row because nothing showed that the mismatch acted. The error in percent is a function of the codes alone. The accuracy bench now also prints SENSE at the last decision (`sense_last_mv`), which moved by up to 0.12 mV over the 6 samples, while the codes and the error did not.

## StrongARM latch balanced at the operating point

With `.ic` on the set-reset latch's q and qb alone, CMP read 0.675 V at the first rising edge of a 112.5 Mohm conversion at slow, and the channel benches' check of CMP at each rising edge failed the run. At time 0 the clock is low and SENSE and VDAC are both at 0 V, so the operating point puts both StrongARM outputs at 0.656 V. Without noise the latch stays balanced until its first reset and holds both inputs of the set-reset latch near 0.66 V, so q and qb drifted to 0.23 and 0.44 V. Every channel deck now sets la, q low and lb, qb high together, and CMP then starts at 0 V.

## Top-step decisions kicked by the PMOS pair's well

At slow with 112.5 Mohm, SENSE at the second top-step decision sat 1.73 mV from its settled value, against a quarter LSB (1.6 mV). When the tap rises from 0.81 to 1.22 V the comparator's PMOS pair turns off, and its tail and wells (tied together) jump from 1.40 to 1.62 V. The bootstrapped gate capacitance of the SENSE-side device then kicks SENSE by about 75 mV, which decays with the node's 130 us time constant. The same swing in the other direction helps the first decision, where SENSE must fall 132 mV from the coarse step's level, so the kick has to be trimmed rather than removed. Four changes of the comparator were run with `top_settle` at slow (worst of the 8 decisions):

| attempt | change | top_settle | other rows |
|---|---|---|---|
| 1 | both PMOS input wells on VDD | 2.76 mV, at the first decision | not run further |
| 2 | each PMOS input device as five 48 um fingers, one in a well on VDD | 1.41 mV | comp_offset_low 0.525 mV at fast, over 0.5 mV |
| 3 | a 16 by 8 um PMOS current switch on tp with its gate at VCM | 1.56 mV | comp_offset_low 0.469 to 0.483 mV, comp_offset_high 0.313 to 0.336 mV |
| 4 | the same switch at 24, 32 and 48 um wide | 1.49, 1.46 and 1.48 mV | see the comparator figures in the datasheet |

The switch takes the tail current once both inputs are high, so tp stops short of VDD and its step is smaller. At 32 um the first two decisions read 1.36 and 1.46 mV, the most even split, and circuits/comparator.sp carries that size.

## RDAC tree weakest near 0.85 V

The tree was sized for its weakest level at 1.07 V at the slow corner, where the review placed it. A 1 um gate at slow measures about 500 kohm per device at 0.85 V (250 kohm for the pair) but 25 kohm at 1.07 V, and a copy of rdac_settle aimed at the tap nearest 0.85 V took 43.4 us against 20.1 us at the 1.07 V tap, both inside the 50 us row. The generator's comment names 0.85 V again.

## VT switch of RP sized by its on-resistance

Every size of the high-threshold PMOS that was tried for ENT leaked 0.15 to 0.8 pA off at ff and 70 C, at the simulator's floor, so leakage did not set the size. The first cut of 1 by 1 um was 16 to 27 kohm on. At 4 by 1 um it is 4.2 to 6.8 kohm over the corners, which the range map takes in through RP with its switch (10.246 Mohm at tt).

## Model level sweep replaced by a search

The model bench's level sweep ramped the comparator input up and down through 21 decisions at each level, and then ramped wider where it found no threshold, which took 105 s of one core at tt for the model bench's levels. Each level is now one transient that stops after every decision, while the script sets the next input and resumes. A decision after a low one narrows the rising threshold and one after a high one the falling threshold, so the band of repeated decisions is still measured, in 9 trials a threshold at 39 uV over 10 mV on each side. The first decision at each level is forced low, so the latch state left by the operating point does not reach the table. The same levels took 61 s.

## A stalled transient repeats its last decision

When the transient of the level search ended before the search did, `resume` did nothing and the script read the same output again as a new decision. The script now records the time at which each decision is read and stops the bench when it does not advance by at least half a clock period.

## The model's comparator threshold moves with the simulator's settings

The same level-search deck read thresholds up to 0.27 mV apart when it ran under signoff's ngspice settings and under plain `ngspice -b`, and the sparse solver and KLU put the 0 V level at +0.083 and -0.083 mV. Searching one level four times in a row read -0.08, -0.10, +0.15 and +0.15 mV with the bias lines steady within 0.2 uV. A sensor whose SENSE sits within about 0.2 mV of a tap can therefore read either code, which the model row's 1 LSB allows. Every run keeps signoff's settings. 100 ohm at fast, which read code 2 in one run of `make sweep` and 3 in another, now sits 1.28 mV below tap 3.

## Conversion time over its budget again

One two-step conversion at 31.6 Mohm and tt took 105.7 s of one core on an idle machine, and a top-step conversion at 112.5 Mohm 104.5 s, against the architecture's 90 s and the 64.6 s measured before the top step. Between the two timings the channel decks gained the CMP record at each clock edge and a set latch state at time 0, rpar gained its VT switch and the comparator its current switch. Which of these costs the time was not measured. CI still finishes in 39.8 minutes on 8 cores, within its 45.

## Comparator resistors at a drawable width

The kit draws high poly only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the comparator's five 1 um resistors (fold pair, load pair and the cascode reference) could not be drawn. Each became eight series units of one width at the same resistance at tt, fitted from operating points, first at 1.41 um and then at 2.85 um (below). The drawn units extract as the kit's width models (`sky130_fd_pr__res_high_po_2p85`, `_0p69`), so the schematic uses those names too. The second-stage loads (0.69 um) were split into eight units as well, so that each pair can be interdigitated.

## Edge offsets on the drawn comparator

The aim before drawing was 0.40 mV of offset sigma at 0.1 and 0.9 VDD at every corner, two standard errors of a 30-sample sigma below the 0.5 mV row. Each attempt was run with `signoff sim signoff/oshen_ladder.toml comp_edge --corner CORNER --samples 30` (low / high, mV):

| attempt | change | tt | slow | fast | view |
|---|---|---|---|---|---|
| start | 240 um PMOS pair, 1 um resistors | 0.475 / 0.33 | 0.469 / 0.313 | 0.483 / 0.336 | schematic |
| 1 | resistors as 1.41 um units, well estimate 0.58 to 0.93 pF on tp, 60 fF INP strap | 0.279 / 0.251 | 0.253 / 0.237 | 0.333 / 0.289 | schematic |
| 2 | the same with seed 2 | | | 0.489 / 0.403 | schematic |
| 3 | PMOS pair 320 um, well estimate 1.24 pF | | | 0.343 / 0.299 | schematic |
| 4 | drawn, three iterations of the routing with the 240 um pair | | 0.388 / 0.385 | 0.489 to 0.523 / 0.424 to 0.438 | extracted |
| 5 | drawn with the 320 um pair | 0.428 / 0.410 | 0.392 / 0.381 | 0.500 / 0.472 | extracted |
| 6 | resistors as 2.85 um units, cascodes 40 by 16 um, StrongARM pair 8 by 4 um | 0.350 / 0.288 | 0.343 / 0.288 | 0.361 / 0.295 | extracted |
| 7 | as 6 with the StrongARM pair back at 4 by 2 um | 0.346 / 0.298 | 0.330 / 0.293 | 0.374 / 0.314 | extracted |

Attempts 1 and 2 differ only in the seed and show how wide a 30-sample sigma is: the same netlist read 0.333 and 0.489 mV at fast. A redrawn netlist meets the devices in a new order and draws new random numbers, which is why the drawn comparator first read 40% above its schematic with the same devices. Growing the PMOS pair from 240 to 320 um moved the low figure by 3% at the same seed, so the pair was not the largest term.

To find the largest terms, one group of devices at a time was given four times its area at the same W/L on the schematic, with the same seed at fast (low-side sigma against 0.351 mV): cascodes 0.330 mV, StrongARM input pair 0.328 mV, second-stage pair 0.355 mV, second-stage loads 0.349 mV, and, in an earlier run, fold and load resistors at 2.85 um 0.305 mV against 0.343 mV. Writing the PMOS pair as sixteen 20 um fingers with mult, or the NMOS pair as eight 8.75 um fingers, gave exactly the schematic's figure, so the fingering does not change the draw. The resistors, the cascodes and the latch pair together carry about 60% of the variance, and attempt 6 enlarged all three. It met the aim, but without mismatch it read -0.27 mV at 0.1 VDD and -0.14 mV at 0.9 VDD at fast (-0.17 and -0.10 mV at tt), against 0.1 mV for the layout's systematic offset. The longer resistor rows lengthen the pa and pb buses, which Magic extracts at 115 and 108 fF, and the larger latch pair turns that imbalance into offset. With the latch pair back at 4 by 2 um (attempt 7) the systematic offset at fast is -0.071 and -0.037 mV, and both edge offsets stay under 0.40 mV at every corner, so circuits/comparator.sp carries attempt 7. The cascodes are drawn as two 20 by 16 um fingers each, because a 40 um diffusion would lie more than 15 um from a tap.

## Comparator layout

A Tcl division of the integer width 1 by 2 gave 0 and misplaced devices; the script divides by 2.0. Diffusion more than 15 um from a tap failed the latch-up rules (LU.2, LU.3), so every row has tap strips above and below, and the second-stage pair is drawn as two 20 um fingers a side. A local clkb strap next to the StrongARM pair put 1.96 mV (0.1 VDD) and 1.05 mV (0.9 VDD) of systematic offset at fast into the comparator. The strap now runs on the axis, and single-sided buses were replaced by mirrored ones, which brought la and lb from 55 fF to 25 fF and the systematic offset within 0.07 mV.

Magic puts 233 fF on INP, of which about 60 fF belongs to the PMOS fingers' own overlap (a single-finger test extraction gave about 4 fF a finger). The strap's wiring is about 170 fF, over its 100 fF budget, and the top-step bench carries it.

## Sidewall estimate as plain numbers

The merged netlists first carried the sidewall estimate as `{sidewall_unit*share}`, with sidewall_unit set from the kit's sw_fox_poly_cap (9 fF, 10 fF at the high-capacitance corner). signoff's capacitance check of an `extracted` netlist reads plain values only and failed the comparator's pex with "cannot read the value". layout/merged_netlist.py now writes plain capacitances at the high-capacitance corner's 10 fF a unit for every corner. That is exact at slow, where top_settle runs, and 1 fF a unit high at tt and fast, where every settling row keeps a wide margin.

## The generator's fixed poly widths

Magic extracts a unit of the kit's high-poly generator as `sky130_fd_pr__res_high_po_0p69` with no `w`, so the merged netlist's first sidewall rule, which looked for the plain model name, skipped all 420 units of the array without a word. The rule now reads the width from the model's suffix and fails on any other high-poly device it cannot read (tests/test_layout.py).

## RP against RM read four times too high

The first `rp_rm_ratio` bench divided RP by RM and compared the result with 2.56, the ratio of unit counts, and read +300%. RM is two strings of 50 units in parallel, so the nominal resistance ratio is 256/25 = 10.24, and the bench now compares with that (mean -0.0006%, 3 sigma 0.096% over 100 samples at tt, extracted).

## The RL fault re-aimed at its switch

The planted fault that left four of RL's 16 strings out of the schematic no longer moves any figure once the channel simulates the drawn array, because the extracted netlist does not change with the schematic. The fault is now a slip in refsw, RL's select switch drawn at RM's 4 um instead of 50 um, which adds 1.0 to 1.4 kohm to RL's 10 kohm (operating points at tt, slow and fast). In a patched copy with the schematic array, model_spot read 9.07% (tt), 9.79% (slow) and 15.04% (fast) against 8%. A second slip, the switch's drain on RMT, read 99.4% at tt and was not kept, because it is not a slip that the range map could ever hide.

That fault ran model_spot at three corners, three block extractions and a model run each, which took about 200 s of one core per corner at the end of CI with five cores idle. The switch now has a row of its own, rl_select: its departure from the 78 ohm that the range map holds for it, in percent of RL's path, from an operating point, within the architecture's 0.3% for the select switch's spread. It reads -0.004% (tt), +0.224% (slow) and -0.091% (fast). The fault is aimed at it, and in a patched copy it read 9.57%, 12.90% and 11.92% (`signoff sim signoff/oshen_ladder.toml ref_select`, one corner each). model_spot keeps its row.

## RL against RM close to its row

On the drawn array, rl_rm_spread reads 0.000489 over 100 samples at tt against 0.0005 (0.000452 and 0.000457 with seeds 2 and 3), where the schematic read 0.000435 over 30 samples. The kit's mismatch model has no position term, so the draw depends only on the unit count and the order in which ngspice meets the devices, and the three seeds bracket the figure. The row is met with the seed that the sign-off run uses, and a larger RL and RM (more units) is the route if a netlist change pushes it over.

## Model split

benches/model.py held 797 lines, its level-search deck builder alone 196. It is now split into model_blocks.py (block operating points and the reference instance lines), model_levels.py (the level search, in six short pieces), model_run.py (parameter files and the Icarus run), model_sweep.py (sweep values and tables) and model.py (modes, trim and entry point). The decks written are byte-identical to before, and `signoff sim signoff/oshen_ladder.toml model --corner tt` gave the same 26 figures and byte-identical parameter and edge files before and after (extracted IDAC, every other block schematic).

## Top step on the drawn core

top_settle now holds SENSE from the third top-step decision on to an eighth of an LSB, because every sensor that reaches the top step keeps the first two trials. At slow and 112.5 Mohm (`signoff sim signoff/oshen_ladder.toml top_settle --corner slow --at rsense=112.5Meg`):

| view | decisions 1 and 2 | worst from the third on |
|---|---|---|
| schematic, before the split, no estimates | +1.357 and +1.460 mV, kept | 0.313 mV |
| schematic comparator with its well (0.93 pF) and INP strap estimates, schematic array without sidewall | +1.358 and +1.466 mV, kept | 0.313 mV |
| the same with the 320 um PMOS pair and a 1.24 pF well | +1.285 and +2.651 mV, kept | 0.364 mV |
| comparator and array extracted with the sidewall estimate, final comparator | +3.228 and +4.051 mV, kept | 0.485 mV |

The schematic run with every estimate in (the comparator's well and strap and the array's sidewall together) could not be made. In three runs of it, with and without the comparator's estimates and with the sidewall written as a parameter or as plain values, the operating point that gives the settled value converged through gmin stepping to a false solution with VT at 1.167 V and SENSE above VT, and the bench read 38 mV. The extracted run of the same circuits converges. The bench now refuses a settled point whose SENSE is not below VT or whose VT is not within 10% of the supply, so such a run fails instead of printing a figure.

## Conversion time rose between timings, not between trees

The 64.6 s and 105.7 s of the note above were taken hours apart on differently loaded machines. Run side by side in one run (31.6 Mohm, tt, extracted IDAC), the tree before the top step (4b89d1b) took 96.4 s of one core and the tree after it (7076781) 99.3 s, with 2,542 and 2,541 accepted time points, 11,792 and 11,910 iterations and 40.4 and 44.2 s of matrix load. The top step costs about 3%, and the rest of the rise came from the machine. With the comparator and the reference array extracted as well, the same conversion took 127.5 s against 107.0 s for ce1918e in one run with all eight cores busy, 19% more for the two drawn blocks.

## RDAC settling into the drawn comparator

With the comparator extracted and its PMOS pair at 320 um, rdac_settle read 54.1 us at slow against 50 us at the tap nearest 0.85 V (43.5 us before, into the schematic comparator with the 240 um pair), and 51.2 us at the crossing of ss devices with low poly. The tree's 1 um gates are in weak inversion there, and the larger pair and the extracted wiring on the reference input load the tap more. Three changes were run at slow: the PMOS pair back at 240 um read 45.7 us, the tree's switches at 2 um 34.4 us, and both together 29.3 us. The tree's switches are now 2 um wide, which keeps the drawn comparator as it was signed off. The gates carry no DC current, so the tap errors and the string's INL do not move.

## CI over its 45 minutes

The clean-clone CI run of d91c2b8 took 46.7 minutes on 8 cores, against 39.8 minutes before the comparator and the array were drawn. The rows of signoff/oshen_ladder.toml took 40.2 minutes of it, and their runs kept all eight cores busy (19,160 core-seconds of runs in 2,413 s), so running the small configurations beside it would have saved little. A channel run's time splits into set-up and the transient: at tt and 31.6 Mohm, ngspice spent about 25 s of 90 s on expanding and parsing the netlist, most of it on the kit's poly units, of which the drawn array held 428 dummies with every terminal on VSS. Three changes cut the work without touching a figure:
- The merged netlists leave out every device whose terminals are all one net. The array's dummies carry no current and no changing charge, and leaving them out saved 4 to 5 s of set-up in every run that holds the array (interleaved runs of one deck, 46.7 and 51.3 s of set-up).
- The planted RL fault ran model_spot at three corners in the faults phase, about 200 s of one core each with five cores idle. It now falls on the new operating-point row rl_select.
- The three drawn blocks' configurations run side by side before the channel's (121 s against 159 s one after another, on the same machine).

The CI run of f7df4bd, with these cuts and with fine mode added (three fine-mode trims and conversions, the vernier's DNL bench at three corners and its planted fault), took 66.3 minutes: 59.0 minutes for the channel's rows, 4.6 minutes for its four faults and about 2.6 minutes before them. The machine was slower that afternoon than in the d91c2b8 run: a deck that took 24.6 s alone in the morning took 45 to 51 s alone in the afternoon, with no other work on the machine, and the accuracy bench's trim conversion at tt took 62 s of wall time under full load in the d91c2b8 run against 74 to 88 s of CPU in this one, of which the vernier accounts for about 9%. The CI time is therefore still open, and a clean-clone run on an unloaded machine of the morning's speed is needed to tell what the cuts gained.

The clean-clone run of debc84e, with the circuits of a0eb754 and documents changed only, took 18.5 minutes (1,113 s): 983 s for the channel's rows and 72 s for its faults. That is within the 45 minutes and the 30-minute aim, and it shows that the 71.5 minutes of the a0eb754 run came mostly from the machine's speed that afternoon.

Leaving the dummies out also changed the order in which ngspice meets the remaining devices, so every mismatch row now takes a new draw of the same distribution. In the CI run of f7df4bd comp_offset read 0.294 mV (0.207 mV before, and 0.294 mV in signoff/comparator.toml, which takes the same draw now), comp_offset_low 0.280 to 0.388 mV and comp_offset_high 0.406 to 0.444 mV over the three corners (0.293 to 0.374 mV before), rdac_inl 0.0123 to 0.0258 LSB and rl_rm_spread 0.000462. Every one is within its row. The edge offsets at fast now sit above the 0.40 mV that the drawn comparator was designed to, and 30 samples estimate a sigma only to about 13%, so the two draws differ by about two of those standard errors at the high edge.

## RDAC vernier

Fine mode adds four sections at each end of the RDAC string, of 1/2, 1/4, 1/8 and 1/16 of a segment, each built from 2, 4, 8 or 16 segment units in parallel (30 units at each end, every unit its own instance). The foot's sections sit in series between VSS and FOOT, the bottom of the string, and each is shorted by an NMOS switch. The top's sections sit between TOP, the upper end of segment 256, and VT, each shorted by a PMOS switch. Tap 0's leaf of the tree sits on FOOT.

| FINE | V[i] | foot section i | top section i |
|---|---|---|---|
| low | any | shorted | shorted |
| high | 1 | open | shorted |
| high | 0 | shorted | open |

In fine mode the string therefore always holds 256 15/16 segments, and every tap, tap 0 included, rises by v/16 of a segment for vernier code v. A NAND of FINE and V[i] drives each foot switch, and a NOR of FINE's inverse and V[i] drives each top switch, all from the kit's 1.8 V devices inside rdac.

Each switch is held under 15 ohm at ss, 1.62 V and 0 C at its own operating point. The foot switches are 60 by 0.15 um NMOS, and the top switches 300 by 0.15 um PMOS, because a PMOS with VT on its channel conducts about a fifth of an NMOS at 0 V per um. From one operating point with 1 mV across each switch:

| switch | slow | tt | fast |
|---|---|---|---|
| foot, NMOS 60 um, channel near 0 V | 13.9 ohm | 12.5 ohm | 13.4 ohm |
| top, PMOS 300 um, channel near VT | 13.6 ohm | 10.8 ohm | 9.3 ohm |

A closed switch adds its resistance to the step where the foot's closed switches change in number, so the fine DNL follows the switch count. The largest step is from code 7 to 8, where two more foot switches close. The benches/rdac_fine.sp testbench reads the operating points of all 16 vernier codes with FINE high at the taps nearest 0.1, 0.5 and 0.9 VT (26, 128 and 230), with VT held at the corner's supply, and takes each step against 1/16 of the tap's own segment. It also reads the same taps in the standard mode against k/256 of VT, and tap 0 in fine mode as a figure of its own that no row holds. The rdac_fine_dnl row holds the worst fine DNL to a quarter of a fine step at every corner.

| figure | slow | tt | fast |
|---|---|---|---|
| fine DNL, worst of taps 26, 128 and 230 (rdac_fine_dnl, at most 0.25) | 0.097 | 0.097 | 0.115 |
| fine DNL at tap 26 | 0.097 | 0.097 | 0.115 |
| fine DNL at tap 128 | 0.097 | 0.092 | 0.098 |
| fine DNL at tap 230 | 0.096 | 0.087 | 0.081 |
| fine DNL at tap 0, no row | 0.097 | 0.098 | 0.119 |
| standard-mode tap error, worst of the three taps | 0.0100 LSB | 0.0103 LSB | 0.0128 LSB |

The fast corner reads highest, because its low poly makes a fine step fewer ohms while the NMOS switches are no stronger than at slow. In the standard mode every section is shorted, and the four closed switches at each end shift a tap by at most 4 x 14 ohm against a 3.9 kohm segment, about 0.015 LSB at the ends of the string and almost nothing at mid-scale. The figures come from `signoff sim signoff/oshen_ladder.toml rdac_fine --corner C` for each corner.

The planted fault tests/faults/vernier_gates.patch exchanges the gates of the foot switches of bits 0 and 1, in the generator and in the netlist. In a patched copy the row read 1.796 fine steps at every corner (1.7961 at slow, 1.7960 at tt and 1.7954 at fast), at tap 26. An error at the foot alone moves tap k by (256 - k)/256 of itself, so the same fault reads 1.00 at tap 128, 0.21 at tap 230 and 2.00 at tap 0. The row needs its low tap to catch a fault of the foot's switches.

| standard-mode figure | before the vernier | with the vernier |
|---|---|---|
| rdac_inl at tt, samples 1 and 2 (at most 0.037 LSB) | 0.0178 and 0.0106 LSB | 0.0258 and 0.0136 LSB |
| rdac_settle at slow (at most 50 us) | 34.41 us | 34.43 us |

These come from `signoff sim signoff/oshen_ladder.toml rdac_inl --corner tt --samples 2` and `signoff sim signoff/oshen_ladder.toml rdac_settle --corner slow`. The tap error of sample 1 rises by 0.008 LSB, within the 0.013 LSB by which the closed switches move a tap next to the foot at tt. The row's 30 samples have not been run with the vernier.

## RDAC operating points need gmin stepping

The first version of the vernier testbench took 8 minutes at slow for 67 operating points, because every point fell back to dynamic gmin stepping and took about 400 iterations. The tree is the cause. Without it the same string converged in 12 iterations, and the netlist from before the vernier converged in 43 iterations only through its matrix order, because two added sources on unused ports made it take 260 iterations with gmin stepping. KLU converged in the standard mode, but in fine mode at these tolerances its gmin and source stepping both failed. A fallback transient operating point cannot be trusted here, because one with the stepping turned off left VDAC 5 mV off. The testbench now keeps the sparse solver, sweeps each code with a DC sweep, and prints no figure when a segment is more than 5% away from VT/256.9375. It takes about 6 minutes at slow, 3 minutes at tt and under 2 minutes at fast on one core.

## Fine-mode tolerances

A fine step is 0.44 mV at 1.8 V, and the channel decks run at reltol 1e-3 with device bypass. To see whether that moves a vernier decision, one fine-mode conversion of 1 kohm at tt was run at three tolerances (`signoff sim signoff/oshen_ladder.toml fine_repeat --corner tt --at rsense=1k`, the comparator, the array and the IDAC extracted). The comparator input (SENSE less VDAC) at the four vernier decisions read:

| tolerances | decisions 1 to 4 | fine code | CPU |
|---|---|---|---|
| reltol 1e-3, bypass (the standard conversion's) | -2.1645, -0.4394, +0.4229, +0.0124 mV | 2 | 166 s |
| reltol 1e-4, vntol 1e-7, no bypass | -2.1482, -0.4231, +0.4392, +0.0287 mV | 3 | 327 s |
| reltol 1e-5, vntol 1e-8, no bypass | -2.1460, -0.4209, +0.4414, +0.0309 mV | 3 | 589 s |

The three agree within 18.5 uV, 0.042 of a fine step against the eighth that fine mode allows, and the two tighter runs within 2.2 uV. The standard tolerances therefore stand for the fine-mode rows, at half the CPU of the next setting. The fine code differs by one between them, because the last decision sat 12 to 31 uV above the tap, inside the comparator's own offset at that level, where either code is correct. Three runs of the same deck with step limits of 25, 22 and 19 us gave identical inputs to 0.1 uV, so the step limit is not what sets the decisions. A first fine-mode conversion at the tighter setting read 0.107% at tt, 1.005% at slow and 2.352% at fast at 1 kohm.

## Top step's settled point with the vernier

With the vernier in the RDAC, the CI run of f7df4bd failed top_settle: the operating point of the top step's switch state converged through gmin stepping to a false solution (VT 1.218 V, SENSE 1.419 V at 1.62 V), which the bench refuses. The top-step deck now starts its operating points from a nodeset near the divider (VT at the supply, SENSE at 0.92 of it). A nodeset is only the first guess of the Newton iteration, so a point that converges is a solution of the circuit. At slow and 112.5 Mohm it settles at VT 1.6197 V and SENSE 1.4714 V, and the bench reads 0.488 mV from the third decision on, as before the vernier (`signoff sim signoff/oshen_ladder.toml top_settle --corner slow --at rsense=112.5Meg`).

## Fine-mode sequence in the logic

FINE is sampled with START into the register that drives the RDAC's FINE line, so the line is high from the first coarse trial to DONE and a later change of the input has no effect. The divider steps run as in the standard mode with V at 0, except that coarse codes 241 to 251 select the top step. A divider step that would end the conversion (coarse, low or top) instead holds its code on D, leaves every switch as it was, and sets V to 8. Each of the next four clocks keeps or clears one vernier bit on CMP as a divider step does, and the fourth writes the flag, the code and the fine code and raises DONE, after 12 clocks for a coarse result and 20 otherwise. DONE and reset clear D, V and FINE with the other switch lines. In the standard mode V and FINE stay low and the fine code reads 0.

| port | direction | width | function |
|---|---|---|---|
| fine | in | 1 | fine mode, sampled with START |
| vernier | out | 4 | vernier code v to the RDAC (V3 to V0), 0 outside the fine search |
| fine_string | out | 1 | the RDAC's FINE line, high through a fine-mode conversion |
| fine_code | out | 4 | fine code f, held with the flag and code until the next START |

## Logic testbench out of clocks

With the fine-mode cases added, logic_bench stopped at its limit of 20,000 clocks, which guards against a conversion that never ends. The standard cases use 8,749 clocks and the fine-mode cases about 13,600 more, so the limit is now 40,000.

## Fine steps at low code 0

A fine step at low code 0 is RL/(16 x 256 15/16), about 2.45 ohm, so a 20 ohm sensor reads to about 6% and a 12.6 ohm sensor missed a 5% round trip of the fine estimate. The short window is meant to flag a short, not to measure it. The range map's round-trip test therefore starts at 100 ohm, where a fine step is under 2.5% of the sensor.

