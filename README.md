# oshen-ladder

oshen-ladder is a resistive gas-sensor front end for SKY130. It reads a metal-oxide sensor wired from SENSE to ground, from 100 ohm to 112.5 Mohm, and returns a 3-bit range flag and an 8-bit code. From 1 kohm to 10 Mohm the resistance that the code gives is within 8% after one gain trim, over 1.62 to 1.98 V and 0 to 70 C. The channel is built from the kit's 1.8 V transistors and its high-poly resistor, and the range-select logic is synthesizable SystemVerilog.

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

Every figure below comes from the schematic (no block is drawn yet) in the sign-off run of CI, `signoff run signoff/oshen_ladder.toml`, unless the table names another run. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high poly resistance and capacitance) and fast (ff, 1.98 V, 70 C, low resistance and capacitance).

| figure | limit | worst value | where | command |
|---|---|---|---|---|
| resistance error after one gain trim, 1 kohm to 10 Mohm (`accuracy`) | at most 8% | 4.66% | fast, 100 kohm | `signoff sim signoff/oshen_ladder.toml accuracy --corner fast --at rsense=100k` |
| range flag at 3.16 times each power of ten (`range_flag`) | correct | correct at all 18 points | every corner | `signoff sim signoff/oshen_ladder.toml range --corner slow --at rsense=31.6Meg` |
| IDAC drop at 2 uA, output at 1.2 V, 1.62 V, 0 C (`idac_drop`) | below 2% | 0.003% | fast process | `signoff sim signoff/oshen_ladder.toml idac_drop --corner slow` |
| comparator offset sigma at mid-rail, 30 samples (`comp_offset`) | at most 4 mV | 0.26 mV | tt | `signoff sim signoff/oshen_ladder.toml comp_offset --corner tt --samples 30` |
| 50 Mohm with 2 pF against without, 1 kHz (`settle`) | within 1 LSB | 0 LSB | every corner | `signoff sim signoff/oshen_ladder.toml settle --corner slow` |
| supply current without sensor excitation (`supply`) | at most 50 uA | 16.8 uA | tt | `signoff sim signoff/oshen_ladder.toml supply --corner tt` |
| code against the nominal range map (`function_typical`) | within 1 LSB | 0 LSB at 3.16 kohm, 316 kohm and 31.6 Mohm | tt | `make convert RSENSE=31.6Meg` |
| done within 20 clocks, code inside the flag's window (`function_corners`) | yes | yes at 3.16 kohm, 316 kohm and 31.6 Mohm | every corner | `signoff sim signoff/oshen_ladder.toml convert --corner fast --at rsense=3.16k` |
| model against transistors (`model`) | within 1 LSB | not built | | |
| logic bench, reset test and flow rows | | not built | | |
| error at 112.5 Mohm (`accuracy_top`, stretch) | at most 10% | 69.4% | tt | `signoff sim signoff/oshen_ladder.toml accuracy --corner tt --at rsense=112.5Meg` |

The project adds its own rows, which gate like the specification's unless marked as stretch:

| figure | limit | worst value | where |
|---|---|---|---|
| open sensor gives flag 6 (`open_sensor`) | flag 6 | flag 6 | every corner |
| error at 20 kohm and 2 Mohm, SENSE near 1.04 V (`accuracy_mid`) | at most 8% | 1.76% | slow |
| comparator offset sigma, inputs at 0.1 VDD (`comp_offset_low`) | at most 0.5 mV | 0.457 mV | tt, 30 samples |
| comparator offset sigma, inputs at 0.9 VDD (`comp_offset_high`) | at most 0.5 mV | 0.339 mV | tt, 30 samples |
| RDAC tap settling near 1.07 V (`rdac_settle`) | at most 50 us | 6.7 us | slow |
| worst comparator decision error, inputs 0 to VDD (`comp_sweep`, stretch) | at most 1 mV | 0.12 mV | slow |
| off-switch leakage into SENSE at 10 Mohm (`rref_leak`, stretch) | at most 0.9 nA | 0.007 nA | fast |

The comparator's decision error at the other corners comes from scratch runs of the `comp_sweep` deck, not from sign-off. It was 0.32 mV at tt and 1.08 mV at fast, both worst near 0 V input.

Open items are listed in `signoff/pending`, which CI prints. The most important are the real-number model, the logic's own bench and flow, the drawn IDAC, and the planted faults.

## Using the channel

Two commands do all the set-up on a fresh machine with the tools of the image (ngspice 45 with d_cosim, Icarus Verilog, Python 3 and `signoff`):

| command | what it does |
|---|---|
| `make convert RSENSE=316k` | converts one sensor at the typical corner on transistors and prints the flag, the code and the resistance that they give (one to two minutes) |
| `make test` | runs the tests of the project's own measurement code |

`make signoff` runs the whole sign-off, as CI does. Any `signoff sim signoff/oshen_ladder.toml BENCH --corner CORNER` runs one bench at one corner while you work.

### Sign-off

The project needs the `signoff` command of the machine image. It simulates every bench of `signoff/oshen_ladder.toml` at each corner, holds each figure to the specification's limits in `signoff/oshen_ladder.limits.toml` (a locked copy, never edited), and ends with one verdict line. Only a last line of `SIGNOFF PASS` means that the channel is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` means that something failed that is not.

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
| idac | `circuits/idac.sp` | 8-bit binary-weighted PMOS current steering, 1.2 by 6 um units with 1.5 by 1.5 um cascodes, 8 nA per unit from a 128-unit reference leg on IREF; unused current goes to ground |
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

The error of every accuracy point after the trim is plotted below, and tabulated by decade with its sign. These are schematic figures from the same sign-off run, and each corner is trimmed on its own process at 27 C and 1.8 V. The fast corner reads low throughout, because the poly body's positive temperature coefficient raises RM, RL and RP at 70 C against the trim at 27 C, so every code stands for a smaller sensor. The slow corner (0 C) reads high for the same reason.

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

## Timing

| quantity | value | measured by |
|---|---|---|
| one two-step conversion (31.6 Mohm, tt, 16 clocks) | 98 s of one core, against a 90 s budget | `make convert RSENSE=31.6Meg` |
| set-up of the channel netlist inside that time | about 30 s | ngspice `rusage` on the same deck |
| whole CI on 8 cores | 24 minutes | `.ci/run` on a clean clone |

Most of the set-up time is the kit's MOSFET subcircuit, which expands its binned models for every instance, so the time grows faster than the device count. The conversion budget is missed by 9% and stays on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the top level, and the generator of the string netlists |
| `rtl/` | the range-select logic |
| `benches/` | one ngspice deck per block figure; `channel.py` runs the whole channel with the logic in Icarus through d_cosim |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tests/run.py`) |
| `doc/` | the design review table and the design notes |
