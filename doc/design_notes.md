# Design notes

Each entry is a failure met while building the channel, with its cause and the fix that was taken.

## d_cosim output wider than 32 bits hangs

The logic's outputs were first packed into one 34-bit vector. ngspice then stopped at the first time point without an error. A d_cosim port of Icarus carries at most 32 bits, so the outputs are split into a 22-bit control vector and a 12-bit result vector (benches/lib/ladder_sar_cosim.sv). ngspice lists the first node of a vector as its most significant bit.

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
