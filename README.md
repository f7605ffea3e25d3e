# oshen-ladder

oshen-ladder is a resistive gas-sensor front end for SKY130. It reads a metal-oxide sensor wired from SENSE to ground, from 100 ohm to 112.5 Mohm, and returns a 3-bit range flag and an 8-bit code. From 1 kohm to 10 Mohm the resistance that the code gives is within 8% after one gain trim, over 1.62 to 1.98 V and 0 to 70 C. The channel is built from the kit's 1.8 V transistors and its high-poly resistor, and the range-select logic is synthesizable SystemVerilog. The IDAC's unit array is drawn in Magic, and every channel bench simulates its extracted netlist. The other blocks are simulated from their schematics with estimated wire loads.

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
                 VSS [ENP]               ladder_sar -> FLAG[2:0], CODE[7:0], DONE
                       |                 (drives D, B, ENR, ENI, SELM, SELL, ENP, SELV)
                      VSS
```

## Results

Every figure below comes from the sign-off run of CI on a clean clone (`signoff run signoff/oshen_ladder.toml`), with the IDAC array extracted from its layout and every other block as its schematic. signoff reports such a row as "met on the schematic", because most of the channel is still schematic. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high poly resistance and capacitance) and fast (ff, 1.98 V, 70 C, low resistance and capacitance).

| figure | limit | worst value | where | command |
|---|---|---|---|---|
| resistance error after one gain trim, 1 kohm to 10 Mohm (`accuracy`) | at most 8% | 4.66% | fast, 100 kohm | `signoff sim signoff/oshen_ladder.toml accuracy --corner fast --at rsense=100k` |
| range flag at 3.16 times each power of ten (`range_flag`) | correct | correct at all 18 points | every corner | `signoff sim signoff/oshen_ladder.toml range --corner slow --at rsense=31.6Meg` |
| IDAC drop at 2 uA, output at 1.2 V, 1.62 V, 0 C (`idac_drop`, extracted array) | below 2% | 0.0029% | fast process | `signoff sim signoff/oshen_ladder.toml idac_drop --corner fast` |
| comparator offset sigma at mid-rail, 30 samples (`comp_offset`) | at most 4 mV | 0.21 mV | tt | `signoff sim signoff/oshen_ladder.toml comp_offset --corner tt --samples 30` |
| 50 Mohm with 2 pF against without, 1 kHz (`settle`) | within 1 LSB | 0 LSB | every corner | `signoff sim signoff/oshen_ladder.toml settle --corner slow` |
| supply current without sensor excitation (`supply`) | at most 50 uA | 16.8 uA | tt | `signoff sim signoff/oshen_ladder.toml supply --corner tt` |
| code against the nominal range map (`function_typical`) | within 1 LSB | 0 LSB at 3.16 kohm, 316 kohm and 31.6 Mohm | tt | `make convert RSENSE=31.6Meg` |
| done within 20 clocks, code inside the flag's window (`function_corners`) | yes | yes at 3.16 kohm, 316 kohm and 31.6 Mohm | every corner | `signoff sim signoff/oshen_ladder.toml convert --corner fast --at rsense=3.16k` |
| model against transistors (`model`) | within 1 LSB | not built | | |
| logic bench, reset test and flow rows | | not built | | |
| error at 112.5 Mohm (`accuracy_top`, stretch) | at most 10% | 69.4% | tt | `signoff sim signoff/oshen_ladder.toml accuracy --corner tt --at rsense=112.5Meg` |

The IDAC array also has a configuration of its own, signoff/idac.toml, which ends in SIGNOFF PASS (see IDAC layout below).

The project adds its own rows, which gate like the specification's unless marked as stretch:

| figure | limit | worst value | where |
|---|---|---|---|
| open sensor gives flag 6 (`open_sensor`) | flag 6 | flag 6 | every corner |
| error at 20 kohm and 2 Mohm, SENSE near 1.04 V (`accuracy_mid`) | at most 8% | 1.76% | slow |
| error with mismatch at 1 kohm and 100 kohm, 6 samples (`accuracy_mismatch`) | at most 8% in every sample | 4.66% | fast |
| comparator offset sigma, inputs at 0.1 VDD (`comp_offset_low`) | at most 0.5 mV | 0.491 mV | tt, 30 samples |
| comparator offset sigma, inputs at 0.9 VDD (`comp_offset_high`) | at most 0.5 mV | 0.299 mV | tt, 30 samples |
| RDAC tap settling near 1.07 V (`rdac_settle`) | at most 50 us | 6.7 us | slow |
| worst RDAC tap error over all taps (`rdac_inl`) | at most 0.037 LSB in every sample | missed, 0.082 to 0.265 LSB | tt, 30 samples |
| RL against RM, sigma over mean (`rl_rm_spread`) | at most 0.0005 | missed, 0.00142 | tt, 30 samples |
| worst comparator decision error, inputs 0 to VDD (`comp_sweep`, stretch) | at most 1 mV | missed at fast, 1.12 mV at 0.05 VDD (0.32 mV at tt, 0.12 mV at slow) | every corner |
| off-switch leakage into SENSE at 10 Mohm (`rref_leak`, stretch) | at most 0.9 nA | 0.007 nA | fast |

The comparator benches take their bias from the bias block, mirrored from the IDAC's reference leg with the hub's 1.024 uA on IREF, so the offset rows include the bias chain and its mismatch. The limits of `rdac_inl` and `rl_rm_spread` come from the mismatch lines of the channel's error budget (oshen-ladder architecture, section Budgets), and both rows miss. The error budget below shows what they cost at the worst points.

Open items are listed in `signoff/pending`, which CI prints. The most important are the real-number model, the logic's own bench and flow, the two mismatch rows above, and the comparator at one crossed corner.

## Using the channel

These commands do all the set-up on a fresh machine with the tools of the image (ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout, Python 3 and `signoff`):

| command | what it does |
|---|---|
| `make convert RSENSE=316k` | converts one sensor at the typical corner on transistors and prints the flag, the code and the resistance that they give (one to two minutes) |
| `make test` | runs the tests of the project's own measurement code |
| `make layout` | draws the IDAC array into build/layout/idac.gds (a few seconds) |
| `make extract` | extracts that GDS with equal parallel units merged, for the channel benches |
| `make layout-plot` | writes doc/idac_layout.png from the GDS |
| `make crossings` | runs the block benches at the crossed corners, outside CI (about 50 minutes on 2 cores) |

`make signoff` runs the whole sign-off of both configurations, as CI does. Any `signoff sim signoff/oshen_ladder.toml BENCH --corner CORNER` runs one bench at one corner while you work.

### Sign-off

The project needs the `signoff` command of the machine image. It simulates every bench of `signoff/oshen_ladder.toml` at each corner, holds each figure to the specification's limits in `signoff/oshen_ladder.limits.toml` (a locked copy, never edited), and ends with one verdict line. `signoff/idac.toml` does the same for the drawn IDAC array alone, with DRC, LVS and extraction, against `signoff/idac.limits.toml`. Only a last line of `SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` means that something failed that is not. The last CI run ended in SIGNOFF PASS for the IDAC and SIGNOFF OPEN for the channel.

### Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must make a passing check fail.

| fault | slip | caught by |
|---|---|---|
| `idac_bit2_gate` | bit 2's steering switch takes its gate from bit 3's inverter (circuits/idac_steer.sp) | `idac_drop` at every corner, in signoff/oshen_ladder.toml |
| `idac_swapped_drains` | every unit's mirror drain and cascode drain go to each other's tracks (layout/idac.tcl) | `lvs`, in signoff/idac.toml |

## How it works

The sensor and an on-chip poly reference form a divider from the switched top node VT, and an 8-bit SAR compares the divider against the taps of a resistor string hung from the same VT. The supply drops out of the ratio, and the only absolute quantity left is the poly sheet resistance, which one gain trim removes. Above about 15 Mohm the divider runs out of resolution, so the IDAC drives the sensor with RP in parallel and the SAR balances SENSE against VCM.

A conversion starts on the rising clock edge that samples START. The logic sets a trial code on each rising edge, the DAC and SENSE settle in the first half period, and the comparator decides on the falling edge. The coarse step always runs against RM. Its code either stands as the result or selects one fine step, and DONE rises after 8 clocks (coarse only) or 16 clocks (two steps). The flag and code are held until the next START.

| step | excitation | comparator compares | next |
|---|---|---|---|
| coarse | VT through RM into SENSE | SENSE against the RDAC tap | code 0 to 23: low step; 241 to 254: high step; 255: open; else done |
| low | VT through RL into SENSE | SENSE against the RDAC tap | done |
| high | IDAC into SENSE, RP across SENSE, VT grounded | SENSE against VCM | done |

In the divider steps a bit is kept when SENSE is above the tap. In the high step a bit is kept when SENSE is below VCM, because more current raises SENSE. VT is pulled to ground through the high step and after DONE, so that no off switch on SENSE sees the supply.

### Blocks

| block | file | contents |
|---|---|---|
| rdac | `circuits/rdac.sp` | 256 equal high-poly segments (0.69 by 7.18 um, 1.0 Mohm in all) and an 8-level tree of 1 um switches, NMOS-only in the bottom quarter and PMOS-only in the top quarter. Generated by `circuits/gen/strings.py` |
| rref | `circuits/rref.sp` | 20 um PMOS top switch with pull-down, RM (25 units of 40 kohm in series) and RL (4 units in parallel), each with a high-threshold PMOS select switch at the VT side |
| rpar | `circuits/rpar.sp` | RP, 256 units in series, with an NMOS switch at the ground end. Generated by `circuits/gen/strings.py` |
| idac | `circuits/idac.sp`, `layout/idac.tcl` | drawn unit array: a 128-unit reference leg and eight binary-weighted bits of 1.2 by 6 um PMOS mirror units with 1.5 by 1.5 um cascodes, 8 nA per unit |
| idac_steer | `circuits/idac_steer.sp` | the IDAC's bit switches and dumps (unused current goes to ground), enable, cascode bias leg and IREF pin |
| bias | `circuits/bias.sp` | 244 units of the IDAC geometry on VBP, 2.0 uA into the comparator |
| comparator | `circuits/comparator.sp` | reference select (VDAC or VCM), folded preamplifier with low-threshold NMOS (70 by 8 um) and PMOS (240 by 8 um) pairs, second gain stage, StrongARM latch and NAND SR latch |
| oshen_ladder | `circuits/oshen_ladder.sp` | top level of the channel with its inter-block wire estimates |
| ladder_sar | `rtl/ladder_sar.sv` | range-select SAR logic |

### Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| SENSE | analog | sensor to ground |
| VCM | analog in | 0.9 V from the hub, gates only |
| IREF | analog | the hub sinks 1.024 uA |
| CLK | in | 1 kHz conversion clock |
| RST_N, START | in | asynchronous reset, conversion start sampled on a rising edge |
| FLAG[2:0], CODE[7:0], DONE | out | result, held until the next START |

## Range map and trim

In the divider steps the code c satisfies c/256 <= Rs/(Rs+Rref) < (c+1)/256, so the estimate is

    Rs = G * Rref * (c + 0.5) / (255.5 - c)

where Rref is RM (1.0011 Mohm with its switch) in the coarse step and RL (10.078 kohm with its switch) in the low step, both at tt. In the high step

    1/Rs = (c + 0.5) * ILSB / VCM - 1 / (G * RP)

with ILSB = 8.0 nA, VCM = 0.9 V and RP = 10.243 Mohm. The nominal values are in `benches/range_map.py`.

| flag | step | code window | nominal span |
|---|---|---|---|
| 7 | low | 0 | short, below about 40 ohm |
| 0 | low | 1 to 22 | below 1 kohm |
| 1 | low | 23 to 127 | 1 to 10 kohm |
| 2 | low | 128 to 255 | 10 to 100 kohm |
| 3 | coarse | 24 to 127 | 100 kohm to 1 Mohm |
| 4 | coarse | 128 to 240 | 1 to about 15 Mohm |
| 5 | high | any | above about 15 Mohm |
| 6 | coarse | 255 | open sensor |

To trim, convert a 1.00 Mohm resistor at 27 C and 1.8 V and take G = 1 Mohm divided by the untrimmed estimate of its coarse code. One G serves every range, because RL, RM and RP are drawn from one 40 kohm unit. The high step refers to VCM and IREF, so G enters it only through RP.

The error of every accuracy point after the trim is plotted below, and tabulated by decade with its sign. These figures come from the same sign-off run, and each corner is trimmed on its own process at 27 C and 1.8 V. The fast corner reads low throughout, because the poly body's positive temperature coefficient raises RM, RL and RP at 70 C against the trim at 27 C, so every code stands for a smaller sensor. The slow corner (0 C) reads high for the same reason.

![Resistance error after trim at each corner](doc/accuracy.png)

The plot is written by `doc/plot_accuracy.py` from `build/signoff/oshen_ladder/spec/values.csv`.

| sensor | step and flag (tt) | tt | slow | fast | worst corner |
|---|---|---|---|---|---|
| 1 kohm | low, 1 | +2.55% | +3.79% | -4.02% | fast |
| 3.16 kohm | low, 1 | +1.52% | +1.45% | -3.65% | fast |
| 10 kohm | low, 1 | +0.67% | +0.67% | -2.44% | fast |
| 31.6 kohm | low, 2 | +1.54% | +2.08% | -3.06% | fast |
| 100 kohm | low, 2 | +0.38% | +2.33% | -4.66% | fast |
| 316 kohm | coarse, 3 | +0.85% | +0.78% | -2.34% | fast |
| 1 Mohm | coarse, 3 | 0.00% | +1.58% | -3.09% | fast |
| 3.16 Mohm | coarse, 4 | +0.87% | +1.40% | -3.70% | fast |
| 10 Mohm | coarse, 4 | -0.29% | +1.64% | -1.00% | slow |
| 112.5 Mohm (stretch) | high, 5 | +69.4% | +38.5% | +34.8% | tt |

Because the window edges are fixed codes, the spans move with the poly spread. At slow, 100 kohm falls in the low step (flag 2), and at fast it falls in the coarse step (flag 3). The high step resolves 8.9 nS per code, and a 112.5 Mohm sensor is itself about one code of conductance on top of RP's ten, so it misses the 10% stretch row.

## IDAC layout

The IDAC's unit array is drawn by `layout/idac.tcl`, a Magic script that places the kit's generated PMOS devices and draws the array's own routing. `make layout` writes build/layout/idac.gds. The bit switches, the cascode bias leg and the IREF pin stay schematic, in the leaf `idac_steer`.

![IDAC unit array](doc/idac_layout.png)

The plot is written by `make layout-plot` (doc/plot_layout.py) from the GDS that `make layout` builds.

Each of the 17 by 23 places holds one mirror unit (1.2 by 6 um) with its cascode (1.5 by 1.5 um) below it, at a pitch of 7.0 by 4.6 um. The map of legs to places is built in the script, which checks that every leg has its unit count and that its centroid falls on the centre place. Bit 0 sits on the centre, the reference leg and bit 7 form a checkerboard in the outer rows, and the lower half is the upper half turned through 180 degrees. The eight spare places and one ring round the array are dummy units, with gate, source and drain on VDD. Every unit has an n-well tap beside its cascode, and the array is closed by an n-well tap ring on VDD and a substrate ring on VSS. VDD runs down every column on metal 1, each row carries metal-2 tracks for VBP, VBC and its own Y and X nets, and the tracks end on metal-3 buses at both sides.

| figure | value | source |
|---|---|---|
| size | 156.6 by 118.2 um (18,556 um2) | `signoff run signoff/idac.toml` |
| devices | 766 units and 92 dummies | extracted layout |
| DRC, KLayout and Magic | no error | `signoff run signoff/idac.toml` |
| LVS | match, 18 merged devices and 12 ports | `signoff run signoff/idac.toml` |
| wiring capacitance | 4,569 fF, of which 1,842 fF is the n-well to substrate | extracted layout |
| IDAC drop at 2 uA, output at 1.2 V, 1.62 V, 0 C | 0.0026% at tt, 0.0024% at slow and 0.0029% at fast, against 2% | extracted layout, `signoff run signoff/idac.toml` |

In signoff/idac.toml the idac_drop bench takes idac_steer and bias as schematic subcircuits (its `[spice] include`), because that configuration judges the drawn array alone, and signoff notes the bench's own NMOS load as a kit device in no layout. That run simulates no mismatch.

The channel's benches simulate the extracted array too. signoff's own extraction is flat, with every unit and dummy its own device, and it more than doubled the set-up time of a conversion. `make extract` therefore extracts the same GDS with equal parallel units merged (19 devices, with the same 174 capacitors), as LVS compares them, and gives each merged device a mult equal to its count, so that a mismatch sample still draws every leg as that many separate units. In the sign-off run signoff extracts the GDS itself as well and matches the merged netlist against the schematic with netgen before it simulates it (its log is in build/signoff/oshen_ladder/cells/idac/given). The merged netlist holds the same 4,569 fF as Magic's flat one.

## Error budget

The two worst accuracy points sit at the fast corner and read code 25 after a trim at code 137: 1 kohm in the low step (-4.02%) and 100 kohm in the coarse step (-4.66%). There a tap at x = 25.5/256 of VT moves by 1.78 mV for each percent of sensor resistance. The error budget of the architecture placed its most sensitive point at 1 kohm and slow, which reads code 21 after a trim at code 120, at 1.25 mV per percent. The trim tap moves by 4.5 mV per percent at 1.8 V. The mismatch terms below are taken from the mismatch rows of the same sign-off run and added to each point's corner error.

| term | 1 kohm, fast | 100 kohm, fast | 1 kohm, slow | from |
|---|---|---|---|---|
| corner error, no mismatch | -4.02% | -4.66% | +3.79% | `accuracy` |
| comparator, low pair, 3 sigma of 0.491 mV | 0.83% | 0.83% | 1.18% | `comp_offset_low` |
| comparator at the trim, 3 sigma of 0.209 mV | 0.14% | 0.14% | 0.14% | `comp_offset` |
| RDAC tap error at the conversion code, worst of 30 samples (0.265 LSB) | 1.15% | 1.15% | 1.35% | `rdac_inl` |
| RDAC tap error at the trim code, worst of 30 samples | 0.42% | 0.42% | 0.42% | `rdac_inl` |
| RL against RM, 3 sigma of 0.142% | 0.43% | none, RL is not used | 0.43% | `rl_rm_spread` |
| mismatch terms in quadrature | 1.55% | 1.49% | 1.90% | |
| corner and mismatch | 5.57% | 6.15% | 5.69% | against 8% |

The RDAC terms use the worst tap of the worst sample at both codes, so they are bounds rather than 3-sigma figures. The whole channel with mismatch, in the `accuracy_mismatch` row, read between 2.50% and 4.66% at the two fast points over 6 samples. The mismatch moved only the trim code (136 or 137), never the conversion code.

The architecture's error budget gives 0.2% to RDAC INL and 0.15% to RL against RM, and the drawn units give up to 1.35% and 0.43%. The 8% row still holds, with 1.85% of margin at the worst point, because the corner errors are smaller than the 7.0% that the same budget allows. Each 0.69 by 7.18 um string segment has about 0.9% sigma, so meeting the INL line needs about 17 times the segment area, or the calibration path that re-measures the string against a reference resistor.

## Crossed corners

The three sign-off corners pair slow devices with cold, low supply and high poly, and fast devices with hot, high supply and low poly. The specification's ranges allow other combinations too, and `make crossings` runs each block's shortest bench once at nine of them, outside CI (crossings/crossings.toml). The slow and fast crossings keep the poly of their own sign-off corner, so each differs from it in one quantity. The skewed corners sf and fs use typical poly. The poly is crossed with the devices at the supply and temperature where each is hardest: high poly with ff devices at 1.98 V and 70 C, where leakage is largest, and low poly with ss devices at 1.62 V and 0 C, where headroom is smallest.

The table comes from one run of `make crossings` before its configuration took the extracted IDAC, so every figure there, the IDAC's included, is a schematic figure (44 minutes on 2 cores). The three conversions come from `signoff sim crossings/crossings.toml convert --corner fs_1v98_70c --at rsense=3.16k,316k,31.6Meg` in the same state.

| crossing | rdac_settle (at most 50 us) | rref_leak (at most 0.9 nA) | idac_drop (below 2%) | comp_sweep (at most 1 mV) |
|---|---|---|---|---|
| ss, 1.62 V, 70 C | 5.27 us | 0.0019 nA | 0.0039% | no figure, see below |
| ff, 1.62 V, 70 C | 3.61 us | 0.0071 nA | 0.0048% | 0.92 mV at 0 V |
| ff, 1.98 V, 0 C | 3.33 us | -0.0015 nA | 0.0006% | no figure, see below |
| sf, 1.62 V, 0 C | 6.55 us | -0.0012 nA | 0.0017% | 0.12 mV |
| sf, 1.98 V, 70 C | 3.93 us | -0.0014 nA | 0.0007% | 0.72 mV at 0 V |
| fs, 1.62 V, 0 C | 4.44 us | -0.0012 nA | 0.0044% | 0.32 mV |
| fs, 1.98 V, 70 C | 4.01 us | 0.0118 nA | 0.0019% | missed, more than 1.4 mV at 0 V |
| ff, high poly, 1.98 V, 70 C | 4.37 us | 0.0085 nA | 0.0015% | 0.68 mV at 0 V |
| ss, low poly, 1.62 V, 0 C | 5.82 us | -0.0013 nA | 0.0024% | 0.32 mV at 0 V |

The IDAC drop is taken at each crossing's own supply and temperature, not at 1.62 V and 0 C.

The comparator is the one block that misses. At fs, 1.98 V and 70 C, with both inputs near 0 V, the low-threshold PMOS pair keeps only about 23 mV between its source and the drains that the fold resistors hold, so the preamplifier's gain falls to about 4. The NAND set-reset latch then loads the two StrongARM outputs unequally, and the latch repeats its last decision over more than 1.4 mV of input. The miss stays in signoff/pending with its figure. A run of the bench by hand with equal inverters between the StrongARM outputs and the set-reset latch (not kept) brought the error down to about 1.2 mV, so the fold also needs more headroom.

At ss, 1.62 V, 70 C and at ff, 1.98 V, 0 C the comp_sweep bench gave no figure, because its 1 us time step lets the set-reset latch flip at the reset edge, or holds the StrongARM at its balance point for a whole evaluation. Runs of the deck by hand with a 2 ns step (not kept) decided cleanly there, but they cost about 6 minutes of one core per input level, so the bench keeps its step and the two cases stay in signoff/pending.

The whole channel converts at fs, 1.98 V and 70 C in each step, within one code of the nominal range map:

| sensor | step and flag | code | code error | clocks |
|---|---|---|---|---|
| 3.16 kohm | low, 1 | 60 | 1 LSB | 16 |
| 316 kohm | coarse, 3 | 60 | 1 LSB | 8 |
| 31.6 Mohm | high, 5 | 14 | 0 LSB | 16 |

## Timing

| quantity | value | measured by |
|---|---|---|
| one two-step conversion (31.6 Mohm, tt, 16 clocks), extracted IDAC | 117 s of one core, against a 90 s budget | `make convert RSENSE=31.6Meg`, ngspice `rusage` |
| the same conversion on the schematic IDAC, in the same hour | 115 s of one core | `signoff sim ... --schematic`, ngspice `rusage` |
| subcircuit expansion inside that time | 31 s with the merged extraction, 106 s with signoff's flat one | ngspice `rusage` |
| whole CI on 8 cores | 38 minutes | `.ci/run` on a clean clone |

Most of the set-up time is the kit's MOSFET subcircuit, which expands its binned models for every instance, so the time grows faster than the device count. The merged extraction adds 2% to a conversion. The same deck has also taken 66 s of one core at a quieter time on this machine, so the figures above are paired runs of the same hour. The conversion budget is missed and stays on the pending list. CI is within its 45-minute limit but over the 30 minutes aimed at. This run was the first with the mismatch rows and with comp_sweep at every corner, whose cost was estimated at about 6 and 2 minutes on 8 cores and not measured apart.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the top level, and the generator of the string netlists |
| `layout/` | the Magic scripts that draw the IDAC array and extract it merged |
| `rtl/` | the range-select logic |
| `benches/` | one ngspice deck per block figure; `channel.py` runs the whole channel with the logic in Icarus through d_cosim |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossed corners, which CI does not run |
| `tests/` | tests of the measurement code (`tests/run.py`) and the planted faults (`tests/faults/`) |
| `doc/` | the design review table, the design notes and the plot scripts |
