# oshen-ladder

oshen-ladder is a resistive gas-sensor front end for SKY130. It reads a metal-oxide sensor wired from SENSE to ground, from 100 ohm to beyond 112.5 Mohm, and returns a 3-bit range flag and an 8-bit code. From 1 kohm to 10 Mohm the resistance that the code gives is within 8% after one gain trim, over 1.62 to 1.98 V and 0 to 70 C. The channel is built from the kit's 1.8 V transistors and its high-poly resistor, and the range-select logic is synthesizable SystemVerilog. The comparator, the reference array (RM, RL and RP) and the IDAC's unit array are drawn in Magic, and every channel bench simulates their extracted netlists. The RDAC, the switch leaves, the bias mirror and the IDAC's steering are simulated from their schematics with estimated wire loads.

```
                 VDD
                  |
                [ENR]   top switch, pull-down when off
                  |
                  VT ------------------------+
                  |                          |
           +------+------+            256 x 3.9 kohm string
        [SELM]        [SELL]          8-level TG tree <- D[7:0]
        RM 1 Mohm     RL 10 kohm             |
           +------+------+                  VDAC
                  |                          |
 IDAC ----------> SENSE -------------> [comparator] <- VCM (SELV)
 IREF, B[7:0],    |    |                     |
 ENI          sensor  RP 10.24 Mohm         CMP
                  |    |                     |
                 VSS   +-[ENT]- VT       ladder_sar -> FLAG[2:0], CODE[7:0], DONE
                       |                 (drives D, B, ENR, ENI, SELM, SELL, ENP, ENT, SELV)
                     [ENP]
                       |
                      VSS
```

## Results

Every figure below comes from the sign-off runs of CI on clean clones of commits f7df4bd and a0eb754 (`signoff run signoff/oshen_ladder.toml`), which differ only in the top-step deck's starting point, so `top_settle` is taken from the second and every other row from the first. The analog rows simulate the comparator, the reference array and the IDAC array extracted from their layouts and every other block as its schematic, and signoff reports such a row as "met on the schematic", because the RDAC and the switch leaves are still schematic. The logic rows run the RTL with the real-number model in Icarus, and the flow rows time the routed logic. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high poly resistance and capacitance) and fast (ff, 1.98 V, 70 C, low resistance and capacitance). The datasheet (doc/datasheet.md) gives every figure per corner, with the project's own rows, the span of each flag, the error per decade from the model and the command that made each figure.

| row | limit | worst value | where |
|---|---|---|---|
| `accuracy`, resistance error after one gain trim, worst of the nine half-decade points from 1 kohm to 10 Mohm | at most 8% | 4.66% | fast, 100 kohm |
| `range_flag`, flag at 3.16 times each power of ten | correct | correct at all 18 points | every corner |
| `idac_drop`, extracted array, 2 uA at 1.2 V | below 2% | 0.0029% | fast process, 1.62 V, 0 C |
| `comp_offset`, sigma at mid-rail, 30 samples, extracted comparator | at most 4 mV | 0.294 mV (0.294 mV in signoff/comparator.toml) | tt |
| `settle`, 50 Mohm with 2 pF against without | within 1 LSB | 0 LSB | every corner |
| `supply`, without sensor excitation | at most 50 uA | 16.8 uA | tt |
| `function_typical`, code against the nominal range map | within 1 LSB | 0 LSB at 3.16 kohm, 316 kohm and 31.6 Mohm | tt |
| `function_corners`, done within 20 clocks, code in its window | yes | yes at 3.16 kohm, 316 kohm and 31.6 Mohm | every corner |
| `model`, model against transistors, 100 kohm to 1 Mohm | within 1 LSB | 0 LSB | model and schematic, every corner |
| `logic_bench` and `logic_reset` | 0 failures, 0 unknowns | 0 failures, 0 unknowns | RTL with the model, Icarus |
| `flow_violations` and the four slacks, 5% derate | 0, at least 0 ns | 0 violations, worst hold slack 0.172 ns | routed logic, slow and fast |
| `accuracy_top`, 112.5 Mohm (stretch) | at most 10% | 4.91% (0.005% at tt, 1.21% at slow) | fast, top step |

![Resistance error after one gain trim, model sweep and transistor points](doc/accuracy.png)

The lines are the real-number model swept over 50 sensors a decade (`make sweep`) and the markers the transistor points of a sign-off run (commit 6325030), written by `doc/plot_accuracy.py`. Both predate the drawn comparator and array. The transistor points of the run above equal those of the plot at every point and corner, and the model's worst error per corner from 1 kohm to 10 Mohm (`model_sweep`) is 2.69% at tt and 4.97% at fast (the corners' least and worst), where the plot's sweep gave 2.55% at tt, 3.79% at slow and 4.77% at fast. The rise at fast comes with the vernier's closed switches at both ends of the RDAC string in the standard mode.

The comparator, the reference array and the IDAC array also have configurations of their own (signoff/comparator.toml, signoff/refarray.toml, signoff/idac.toml), each with its DRC, LVS, extraction and one row on the block alone.

The project's own rows (the top step's open-sensor, 1 Gohm, leakage and settling rows, the model sweep, the mismatch rows of the comparator, the RDAC and the reference strings, the comparator's decision error and noise estimate) are in the datasheet, and the error budget below adds the mismatch rows to the worst accuracy points. `signoff/pending`, which CI prints, lists every open item with its figure, which are the parts of fine mode that are not built yet.

## Using the channel

These commands do all the set-up on a fresh machine with the tools of the image (ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with its stock flow under $FLOW_HOME, Python 3 and `signoff`):

| command | what it does |
|---|---|
| `make convert RSENSE=316k` | converts one sensor at the typical corner on transistors and prints the flag, the code and the resistance that they give (one to two minutes) |
| `make test` | runs the tests of the project's own measurement code |
| `make logic-bench` | runs the logic's testbench and reset test in Icarus (a few seconds) |
| `make flow` | takes the logic through the stock OpenROAD flow and prints its violations and slacks (about 3 minutes on 2 cores) |
| `make sweep` | sweeps the real-number model from 100 ohm to 1 Gohm at each corner and writes the error per decade (about 10 minutes) |
| `make slow-clock` | converts 31.6 Mohm and 112.5 Mohm at slow with a clock four times slower, as a settled reference for the codes at 1 kHz (a few minutes) |
| `make layout` | draws the comparator, the reference array and the IDAC array into build/layout/ (a few seconds each; `make layout-comparator` draws one) |
| `make extract` | extracts each GDS with equal parallel devices merged and the poly sidewall estimate added, for the channel benches |
| `make layout-plot`, `make flow-plot` | write doc/comparator_layout.png, doc/refarray_layout.png, doc/idac_layout.png and doc/logic_layout.png from their GDS files |
| `make crossings` | runs the block benches at the crossed corners, outside CI (about 20 minutes on 6 cores) |
| `make fine` | converts 13 sensors from 20 ohm to 112.5 Mohm in fine mode at every corner, outside CI |
| `make fine-repeat RSENSE=1k` | converts one sensor in fine mode at three tolerances at every corner and prints the spread of the vernier decisions |

`make signoff` runs the whole sign-off of every configuration, as CI does. Any `signoff sim signoff/oshen_ladder.toml BENCH --corner CORNER` runs one bench at one corner while you work.

### Sign-off

The project needs the `signoff` command of the machine image. It simulates every bench of `signoff/oshen_ladder.toml` at each corner, holds each figure to the specification's limits in `signoff/oshen_ladder.limits.toml` (a locked copy, never edited), and ends with one verdict line. `signoff/comparator.toml`, `signoff/refarray.toml` and `signoff/idac.toml` do the same for each drawn block alone, with DRC, LVS and extraction, against their own locked limits. Only a last line of `SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` means that something failed that is not. The CI run of d91c2b8 ended in SIGNOFF PASS for all four configurations. The run of f7df4bd, with fine mode, ended in SIGNOFF PASS for the three drawn blocks and in SIGNOFF FAIL for the channel on `top_settle` alone, whose operating point had settled on a false solution; a0eb754 mends it, and its CI run ended in SIGNOFF PASS for all four configurations, with every row met, the 112.5 Mohm stretch row included.

### Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must make a passing check fail.

| fault | slip | caught by |
|---|---|---|
| `idac_bit2_gate` | bit 2's steering switch takes its gate from bit 3's inverter (circuits/idac_steer.sp) | `idac_drop` at every corner, in signoff/oshen_ladder.toml |
| `idac_swapped_drains` | every unit's mirror drain and cascode drain go to each other's tracks (layout/idac.tcl) | `lvs`, in signoff/idac.toml |
| `logic_top_start` | the hand-over to the top step is compared with 251 instead of 252 (rtl/ladder_sar.sv), so coarse code 251 runs the top step | `logic_bench`, in signoff/oshen_ladder.toml |
| `rl_select_width` | RL's select switch is drawn at RM's 4 um instead of 50 um (circuits/refsw.sp), which adds 1.0 to 1.4 kohm to RL, and the trim against RM cannot correct it | `rl_select` (RL's select switch against the range map, from an operating point) at every corner, in signoff/oshen_ladder.toml |
| `vernier_gates` | the gates of the foot switches of vernier bits 0 and 1 are exchanged (circuits/gen/strings.py and circuits/rdac.sp) | `rdac_fine_dnl` at every corner, in signoff/oshen_ladder.toml |
| `comparator_latch_gates` | in one half of the StrongARM the cross-coupled NMOS and PMOS have gate and drain exchanged (layout/comparator.tcl) | `lvs`, in signoff/comparator.toml |

## How it works

The sensor and an on-chip poly reference form a divider from the switched top node VT, and an 8-bit SAR compares the divider against the taps of a resistor string hung from the same VT. The supply drops out of the ratio, and the only absolute quantity left is the poly sheet resistance, which one gain trim removes. From about 15 to 63 Mohm the divider against RM runs out of resolution, so the IDAC drives the sensor with RP in parallel and the SAR balances SENSE against VCM. Above about 63 Mohm the top step makes RP (10.24 Mohm) the divider's reference instead, through its own switch from VT, and reads the highest sensors as a ratio again. Every top-step result is flag 6, and top code 255 marks an open sensor.

A conversion starts on the rising clock edge that samples START. The logic sets a trial code on each rising edge, the DAC and SENSE settle in the first half period, and the comparator decides on the falling edge. The coarse step always runs against RM. Its code either stands as the result or selects one fine step, and DONE rises after 8 clocks (coarse only) or 16 clocks (two steps). The flag and code are held until the next START.

| step | excitation | comparator compares | next |
|---|---|---|---|
| coarse | VT through RM into SENSE | SENSE against the RDAC tap | code 0 to 23: low step; 241 to 251: high step; 252 to 255: top step; else done |
| low | VT through RL into SENSE | SENSE against the RDAC tap | done |
| high | IDAC into SENSE, RP across SENSE, VT grounded | SENSE against VCM | done |
| top | VT through RP into SENSE | SENSE against the RDAC tap | done |

In the divider steps (coarse, low and top) a bit is kept when SENSE is above the tap. In the high step a bit is kept when SENSE is below VCM, because more current raises SENSE. VT is pulled to ground through the high step and after DONE, so that no off switch on SENSE sees the supply.

### Fine mode

With FINE high at START, every divider step is followed by a four-bit vernier search that raises the RDAC's taps in sixteenths of a segment. The string carries four sections of 1/2, 1/4, 1/8 and 1/16 of a segment at each end, built from its own segment unit and shorted by 60 um NMOS switches at the foot and 300 um PMOS switches at the top (at most 13.9 ohm at slow). For vernier code v the foot's sections of the bits set in v are open and the top's are shorted, and the other way round for the bits clear, so the string always holds 256 15/16 segments and every tap, tap 0 included, rises by v/16 of a segment. The logic holds D at the divider step's code c, searches V from its MSB with the divider's keep rule, and returns the fine code f on FCODE. DONE rises after 12 or 20 clocks. Coarse codes 241 to 251 run the top step in fine mode, so every result is a divider reading, and the estimate is Rs = G Rref (c + phi)/(256 15/16 - c - phi) with phi = (f + 1/2)/16. In the standard mode both ends of the string are shorted and FCODE reads 0.

| figure | limit | slow | tt | fast | run |
|---|---|---|---|---|---|
| fine DNL within one tap's 16 fine codes, at the taps nearest 0.1, 0.5 and 0.9 VT (`rdac_fine_dnl`) | 0.25 fine step | 0.097 | 0.097 | 0.115 | `signoff sim signoff/oshen_ladder.toml rdac_fine --corner C`, schematic RDAC |
| error at 1 kohm after a fine-mode trim (`fine_accuracy`) | 4% | +1.005% | -0.189% | -2.256% | the CI run of f7df4bd, comparator, array and IDAC extracted |

The DNL comes from operating points of the schematic RDAC and agrees with the CI run of f7df4bd to the digits shown. The step from fine code 15 into the next tap is larger and is not in the figure (datasheet, section Fine mode). The datasheet gives the range map, the trim and the open items of fine mode.

### Blocks

| block | file | contents |
|---|---|---|
| rdac | `circuits/rdac.sp` | 256 equal high-poly segments (5.73 by 67.69 um, 1.0 Mohm in all), a four-section vernier at each end, and an 8-level tree of 2 um switches, NMOS-only in the bottom quarter and PMOS-only in the top quarter. Generated by `circuits/gen/strings.py` |
| refarray | `circuits/refarray.sp`, `layout/refarray.tcl` | drawn array of every 40 kohm unit (0.69 by 83.82 um): RM (two strings of 50 in parallel), RL (16 strings of four in parallel) and RP (256 in series), on one centroid in a ring of dummies. Generated by `circuits/gen/strings.py` |
| refsw | `circuits/refsw.sp` | 20 um PMOS top switch with pull-down (ENR), and the high-threshold PMOS select switches of RM and RL at the VT side, with their inverters |
| rpsw | `circuits/rpsw.sp` | RP's NMOS switch to ground (ENP, high step) and its 4 by 1 um high-threshold PMOS switch to VT (ENT, top step) with its own inverter. Generated by `circuits/gen/strings.py` |
| idac | `circuits/idac.sp`, `layout/idac.tcl` | drawn unit array: a 128-unit reference leg and eight binary-weighted bits of 1.2 by 6 um PMOS mirror units with 1.5 by 1.5 um cascodes, 8 nA per unit |
| idac_steer | `circuits/idac_steer.sp` | the IDAC's bit switches and dumps (unused current goes to ground), enable, cascode bias leg and IREF pin |
| bias | `circuits/bias.sp` | 244 units of the IDAC geometry on VBP, 2.0 uA into the comparator |
| comparator | `circuits/comparator.sp`, `layout/comparator.tcl` | drawn: reference select (VDAC or VCM), folded preamplifier with low-threshold NMOS (70 by 8 um) and PMOS (320 by 8 um) pairs and 2.85 um poly fold and load resistors, second gain stage, StrongARM latch, and inverters into a NOR SR latch |
| oshen_ladder | `circuits/oshen_ladder.sp` | top level of the channel with its inter-block wire estimates |
| ladder_sar | `rtl/ladder_sar.sv` | range-select SAR logic, with the vernier search of fine mode |
| model | `model/oshen_ladder_model.sv` | real-number model of the channel around the same logic, with parameters from block simulations at each corner |

The pins, the range map, the trim procedure and the accuracy per decade are in the datasheet (doc/datasheet.md).

## Drawn blocks

Three blocks are drawn by Magic scripts in `layout/` that place the kit's generated devices and draw their own routing, and `make layout` writes each GDS into build/layout/. Each script asserts its own unit or finger counts and centroids and stops the build when one is wrong. Each block has a sign-off configuration of its own (signoff/comparator.toml, signoff/refarray.toml, signoff/idac.toml) with DRC in KLayout and Magic, LVS and one row on the block alone, and the channel's configuration gives all three their layout keys, so every channel bench simulates them extracted.

| block | size | devices | own row | configuration |
|---|---|---|---|---|
| comparator | 206.7 by 626.8 um, 129,551 um2 | 54 transistors and 56 poly units in the schematic, the input pairs in fingers with dummies | `comp_offset`, 30 samples at tt | signoff/comparator.toml |
| reference array | 259.6 by 367.5 um, 95,515 um2 | 420 units and 428 dummies | `rp_rm_ratio`, 100 samples at tt | signoff/refarray.toml |
| IDAC unit array | 156.6 by 118.2 um | 766 units and 92 dummies | `idac_drop` | signoff/idac.toml |

### Comparator

![Comparator](doc/comparator_layout.png)

The input pairs are split into equal fingers, common-centroid in two rows each with a dummy finger at each end of each row: the NMOS pair as 8 fingers of 8.75 um a side, the PMOS pair as 16 fingers of 20 um. The PMOS pair and the tail current switch share one n-well on tp (10,307 um2, which Magic extracts as 1.23 pF), with the switch's fingers on the well's centre line. The fold, load and cascode-reference resistors are 2.85 um high-poly units and the second-stage loads 0.69 um units, eight in series each, interdigitated in pairs. The StrongARM, its inverters and the set-reset latch are mirrored about the pairs' axis, and every row has tap strips above and below it. Every port and the inner nets that the benches probe or set (la, lb, q, qb, pa, pb) are labelled in the top cell.

### Reference array

![Reference array](doc/refarray_layout.png)

The array holds RM, RL and RP from one 0.69 by 83.82 um unit in four rows of 212 columns at a 1.2 um pitch, and each active column holds two units in series. The left half interleaves 64 columns of RP, 25 of RM and 8 adjacent pairs of RL, and the right half mirrors it with RM's two strings exchanged, so that all three strings have their centroid on the array's centre. A ring of dummy units on VSS closes the array inside a substrate ring. Metal runs only in the channels between the rows, so no wire crosses a unit's body.

### IDAC unit array

![IDAC unit array](doc/idac_layout.png)

Each of the 17 by 23 places holds one mirror unit (1.2 by 6 um) with its cascode (1.5 by 1.5 um) below it, at a pitch of 7.0 by 4.6 um. The map of legs to places is built in the script, which checks that every leg has its unit count and that its centroid falls on the centre place. Bit 0 sits on the centre, the reference leg and bit 7 form a checkerboard in the outer rows, and the lower half is the upper half turned through 180 degrees. The eight spare places and one ring round the array are dummy units, with gate, source and drain on VDD. Every unit has an n-well tap beside its cascode, and the array is closed by an n-well tap ring on VDD and a substrate ring on VSS. VDD runs down every column on metal 1, each row carries metal-2 tracks for VBP, VBC and its own Y and X nets, and the tracks end on metal-3 buses at both sides.

The bit switches, the cascode bias leg and the IREF pin stay schematic, in the leaf `idac_steer`. In signoff/idac.toml the idac_drop bench takes idac_steer and bias as schematic subcircuits, and signoff notes the bench's own NMOS load as a kit device in no layout. That run simulates no mismatch.

### Merged extraction

signoff's own extraction is flat, with every finger, unit and dummy its own device, and the flat IDAC alone more than doubled the set-up time of a conversion. `make extract` therefore extracts each GDS with equal parallel devices merged, as LVS compares them, and gives each merged device a mult equal to its count, so that a mismatch sample still draws it as that many separate devices (`layout/extract.tcl` and `layout/merged_netlist.py`). It leaves out every device whose terminals are all one net, the dummies on VSS and on the PMOS pair's well: they carry no current and no changing charge, and the array's 428 dummy units cost about 5 s of set-up in every channel run. Neither the kit's high-poly model nor Magic carries the sidewall capacitance of a poly unit, so the netlist writer adds an estimate beside every high-poly device, half at each end: 10 fF for a 0.69 by 83.82 um unit, scaled by the unit's edge length. That is the kit's perimeter figure at the high-capacitance corner, and it stands at every corner because signoff reads only plain capacitance values (design notes, section Sidewall estimate as plain numbers). In the sign-off run signoff extracts each GDS itself as well and matches the merged netlist against the schematic with netgen before it simulates it.

The plots are written by `make layout-plot` (doc/plot_layout.py) from the GDS files that `make layout` builds.

## Error budget

The two worst of the accuracy bench's nine points sit at the fast corner and read code 25 after a trim at code 137: 1 kohm in the low step (-4.02%) and 100 kohm in the coarse step (-4.66%). There a tap at x = 25.5/256 of VT moves by 1.78 mV for each percent of sensor resistance. The error budget of the architecture placed its most sensitive point at 1 kohm and slow, which reads code 21 after a trim at code 120, at 1.25 mV per percent. The trim tap moves by 4.5 mV per percent at 1.8 V. The mismatch terms below are taken from the mismatch rows of the CI run of d91c2b8 (comparator extracted, array extracted) and added to each point's corner error. The runs of f7df4bd and a0eb754 took a new draw of every mismatch row, because the merged netlists lost their dummies and ngspice meets the devices in another order (design notes, section CI over its 45 minutes). In that draw the low pair's sigma reads 0.388 mV at fast, the mid-rail sigma 0.294 mV, the worst tap 0.0258 LSB and RL against RM 0.00046, which raise the mismatch sum at 1 kohm and fast from 0.67% to about 0.71%. The table was not recomputed, and `accuracy_mismatch` read 2.50% to 4.66% over its 6 samples in that draw.

| term | 1 kohm, fast | 100 kohm, fast | 1 kohm, slow | from |
|---|---|---|---|---|
| corner error, no mismatch | -4.02% | -4.66% | +3.79% | `accuracy` |
| comparator, low pair, 3 sigma of 0.374 mV (fast) and 0.330 mV (slow) | 0.63% | 0.63% | 0.79% | `comp_offset_low` |
| comparator at the trim, 3 sigma of 0.207 mV | 0.14% | 0.14% | 0.14% | `comp_offset` |
| RDAC tap error at the conversion code, worst of 30 samples (0.0229 LSB) | 0.10% | 0.10% | 0.12% | `rdac_inl` |
| RDAC tap error at the trim code, worst of 30 samples | 0.04% | 0.04% | 0.04% | `rdac_inl` |
| RL against RM, 3 sigma of 0.049% | 0.15% | none, RL is not used | 0.15% | `rl_rm_spread` |
| mismatch terms in quadrature | 0.67% | 0.65% | 0.83% | |
| corner and mismatch | 4.69% | 5.31% | 4.62% | against 8% |

The RDAC terms use the worst tap of the worst sample at both codes, so they are bounds rather than 3-sigma figures. In the d91c2b8 run the whole channel with mismatch, in the `accuracy_mismatch` row, read 4.02% and 4.66% at the two fast points in every one of 6 samples, the same codes as without mismatch.

The architecture's error budget gives 0.2% to RDAC INL and 0.15% to RL against RM. The RDAC string's segments are 5.73 by 67.69 um and RL and RM are split into 64 and 100 units, which brings both terms inside their lines (design notes, sections RDAC INL over its mismatch budget and RL to RM spread over its mismatch budget). RL against RM sits at 0.15%, its line, on the drawn array (design notes, section RL against RM close to its row). The comparator's low pair is still the largest mismatch term, and the worst of the nine points keeps 2.7% of margin against 8%. Between the points a sensor just below a code edge reads up to half a code further from its value (datasheet, section Accuracy), so the margin there is smaller.

## Crossed corners

The three sign-off corners pair slow devices with cold, low supply and high poly, and fast devices with hot, high supply and low poly. The specification's ranges allow other combinations too, and `make crossings` runs each block's shortest bench once at nine of them, outside CI (crossings/crossings.toml). The slow and fast crossings keep the poly of their own sign-off corner, so each differs from it in one quantity. The skewed corners sf and fs use typical poly. The poly is crossed with the devices at the supply and temperature where each is hardest: high poly with ff devices at 1.98 V and 70 C, where leakage is largest, and low poly with ss devices at 1.62 V and 0 C, where headroom is smallest.

The table comes from one run of `make crossings` on the present circuits with the comparator, the reference array and the IDAC array extracted (about 20 minutes on 6 cores), except that the RDAC tree's switches were still 1 um wide. That run ended in SIGNOFF FAIL on one row: rdac_settle read 51.2 us at ss with low poly, 1.62 V and 0 C, against 50 us. With the tree's switches at 2 um that crossing reads 30.8 us (`signoff sim crossings/crossings.toml rdac_settle --corner ss_1v62_0c_polylow`), and the locked slow corner 34.4 us against 54.1 us before (design notes, section RDAC settling into the drawn comparator). The other crossings were not rerun with the 2 um switches. The IDAC drop is taken at each crossing's own supply and temperature, not at 1.62 V and 0 C.

| crossing | rdac_settle (at most 50 us), 1 um tree | rref_leak (at most 0.9 nA) | idac_drop (below 2%) | comp_sweep (at most 1 mV) |
|---|---|---|---|---|
| ss, 1.62 V, 70 C | 27.5 us | 0.0018 nA | 0.0039% | 0.033 mV |
| ff, 1.62 V, 70 C | 21.2 us | 0.0043 nA | 0.0048% | 0.072 mV |
| ff, 1.98 V, 0 C | 17.1 us | -0.0018 nA | 0.0006% | 0.049 mV |
| sf, 1.62 V, 0 C | 26.3 us | -0.0014 nA | 0.0017% | 0.014 mV |
| sf, 1.98 V, 70 C | 19.0 us | -0.0017 nA | 0.0007% | 0.045 mV |
| fs, 1.62 V, 0 C | 27.0 us | -0.0015 nA | 0.0044% | 0.045 mV |
| fs, 1.98 V, 70 C | 19.7 us | 0.0071 nA | 0.0019% | 0.38 mV at 0 V |
| ff, high poly, 1.98 V, 70 C | 20.3 us | 0.0028 nA | 0.0015% | 0.21 mV |
| ss, low poly, 1.62 V, 0 C | 51.2 us, missed (30.8 us with the 2 um tree) | -0.0013 nA | 0.0024% | 0.010 mV |

The bench settles both the tap nearest 0.85 V and the one nearest 1.07 V, and the 0.85 V tap is the slower at every crossing, as at the slow corner. The comparator's largest decision error, 0.38 mV at fs, 1.98 V and 70 C with both inputs at 0 V, is the drawn comparator's systematic offset at its lower edge, which the earlier schematic did not have (design notes, section Edge offsets on the drawn comparator).

The whole channel converts at fs, 1.98 V and 70 C in each step within one code of the nominal range map, and 112.5 Mohm converts in the top step at both poly crossings:

| crossing | sensor | step and flag | code | nominal code | clocks |
|---|---|---|---|---|---|
| fs, 1.98 V, 70 C | 3.16 kohm | low, 1 | 60 | 61 | 16 |
| fs, 1.98 V, 70 C | 316 kohm | coarse, 3 | 60 | 61 | 8 |
| fs, 1.98 V, 70 C | 31.6 Mohm | high, 5 | 14 | 14 | 16 |
| ff, high poly, 1.98 V, 70 C | 112.5 Mohm | top, 6 | 231 | 234 | 16 |
| ss, low poly, 1.62 V, 0 C | 112.5 Mohm | top, 6 | 238 | 234 | 16 |

The nominal code is that of the typical range map without a trim. At the two poly crossings the untrimmed estimates read 96.8 and 139.6 Mohm, because RP there is about 16% above and 19% below its typical value, which the gain trim at the part's own poly removes, as it does at the slow and fast corners.

## Timing

| quantity | value | measured by |
|---|---|---|
| one two-step conversion (31.6 Mohm, tt, 16 clocks, high step) with the vernier in the RDAC and fine mode in the logic, against the commit before fine mode (4986858), side by side beside a CI run | 134.4 s and 123.5 s of one core, over the 90 s budget | `signoff sim signoff/oshen_ladder.toml convert --corner tt --at rsense=31.6Meg` in copies of a0eb754 and 4986858, started at the same moment |
| one fine-mode conversion of 1 kohm (tt, 20 clocks) and its fine trim (12 clocks) | 174 s and 113 s of one core in the CI run of f7df4bd; 166 s for the conversion alone on a lightly loaded machine | `signoff sim signoff/oshen_ladder.toml fine --corner tt --at rsense=1k` |
| the same two-step conversion, comparator, reference array and IDAC array extracted (commit d91c2b8) | 127.5 s of one core | `signoff sim signoff/oshen_ladder.toml convert --corner tt --at rsense=31.6Meg`, CPU time that benches/channel.py prints for each ngspice run |
| the same conversion with the IDAC array alone extracted (commit ce1918e), in the same run | 107.0 s of one core | the same command in a copy of that commit, started at the same moment |
| the same conversion before and after the top step (commits 4b89d1b and 7076781), side by side in one run | 96.4 s and 99.3 s of one core | the same command in two copies, started at the same moment |
| the model bench at one corner (block simulations, level search, six conversions) | about 10.5 minutes of wall time with the reference array extracted | `signoff sim signoff/oshen_ladder.toml model --corner tt` |
| `make sweep`, three corners one after another | about 10 minutes | `make sweep` |
| the logic through the stock flow | 209 s wall, 264 s of CPU on 2 cores | `make flow` |
| whole CI on 8 cores, the circuits of a0eb754 | 18.5 minutes (1,113 s), exit 0 and SIGNOFF PASS for all four configurations, every row and all four faults of the channel met (the channel's rows 983 s, its faults 72 s) | `.ci/run` on a clean clone of commit debc84e, which changed documents only |
| whole CI on 8 cores, fine mode added | 71.5 minutes (4,291 s), exit 0 and SIGNOFF PASS for all four configurations, every row and all four faults of the channel met; over the 45-minute limit on the same slow machine (the channel's rows 63.5 minutes, its faults 5.6 minutes) | `.ci/run` on a clean clone of commit a0eb754 |
| the same, one commit earlier | 66.3 minutes, SIGNOFF FAIL on `top_settle` alone (a false operating point, mended in a0eb754): 59.0 minutes for the channel's rows, 4.6 minutes for its four faults, about 2.6 minutes before them, on a machine about half as fast as in the d91c2b8 run for the same deck run alone | `.ci/run` on a clean clone of commit f7df4bd |
| whole CI on 8 cores | 46.7 minutes, over the 45-minute limit: 40.2 minutes are the rows of signoff/oshen_ladder.toml, 3.9 minutes its planted faults, and about 2 minutes the three drawn blocks' own configurations (39.8 minutes before the comparator and the array were drawn) | `.ci/run` on a clean clone of commit d91c2b8 |

The conversion time is the CPU time that the operating system counts for the ngspice process, because ngspice's own `rusage` prints only the elapsed time. Even CPU time grows with the load on the machine, so two trees are compared only when they run side by side. The two drawn blocks add 19% to a conversion (the same code, 14, in both runs, with all eight cores busy). Before and after the top step the same conversion took 96.4 and 99.3 s with 2,542 and 2,541 accepted time points, so the top step itself costs about 3%. The rise from 64.6 to 105.7 s that the earlier timings showed came from the conditions of those two timings, which ran hours apart on differently loaded machines, not from the change. The 90 s budget of the architecture is missed and recorded here. The same circuits took 71.5 minutes of CI in the run of a0eb754 and 18.5 minutes in the run of debc84e, so the machine's speed moves CI time more than any cut made here. The latest run is within the 45 minutes and the 30-minute aim. Most of the time is the evaluation of the channel's MOSFETs at every Newton iteration, and the channel decks let ngspice bypass the devices that have settled (design notes, section Device bypass in the channel benches).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the top level, and the generator of the string netlists |
| `layout/` | the Magic scripts that draw the comparator, the reference array and the IDAC array, the merged extraction and its netlist writer |
| `rtl/` | the range-select logic |
| `model/` | the real-number model of the channel and its conversion testbench |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `benches/` | one ngspice deck per block figure; `channel.py` runs the whole channel with the logic in Icarus through d_cosim, `model.py` with `model_blocks.py`, `model_levels.py`, `model_run.py` and `model_sweep.py` extracts the model's parameters and runs it, and `logic.py` runs the logic's testbench and reset test |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossed corners, which CI does not run |
| `tests/` | tests of the measurement code (`tests/run.py`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the design review table, the design notes and the plot scripts |
