Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, working concrete cases on paper. A second reading of the plan and the specification added cases 11 to 13. A later change to the plan (wider RDAC segments, RL and RM split into more units, a NOR set-reset latch behind inverters in the comparator, and device bypass in the channel benches) was reviewed the same way, with the specification and the changed plan only, and added cases 14 to 19. The top step for sensors above about 63 Mohm was reviewed the same way before it was built, with the specification, the changed plan and the built design's figures, and added cases T1 to T5. A review of the built design's netlists and benches added cases R1 to R9, each a weakness of a bench rather than of the plan. Drawing the comparator and the reference array was reviewed the same way before design work, with the built design's netlists and figures, and added cases D1 to D7 and three repairs of the landed design, P1 to P3. Fine mode was reviewed the same way before design work and added cases F1 to F5. The table keeps each finding with its failing case, its severity, the fix (or the reason for none) and the run that covers it. Where no run covers a finding yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A 10 ohm RL select switch needs 300 to 600 um of PMOS, which leaks 5 to 40 nA into SENSE at ff, 70 C, against 182 nA of divider current at 10 Mohm (+3 to +11%). With one enable, VT stayed at the supply in the high step, and 50 to 120 nA of leakage moved 31.6 Mohm from flag 5 to flag 6.
     - ENR and ENI are separate, and VT is pulled to ground through the high step and after DONE. The RL switch is about 80 ohm, a high-threshold PMOS at the VT side (see the design notes), with its nominal value in the range map.
     - ``rref_leak`` (fast corner, operating point, 10 Mohm); ``accuracy`` at 10 Mohm and ``range_flag`` at 31.6 Mohm at every corner.
   * - 2
     - moderate
     - The open threshold was a fixed high-step code, but n = VCM/(RP ILSB) moves from 10.1 (slow) to 12.9 (fast), so an open sensor read flag 5 at fast and 70 Mohm read flag 6 at slow.
     - An open sensor is recognised by coarse code 255 and skips the high step. Every high-step result is flag 5.
     - ``open_sensor`` at every corner; ``accuracy_top`` (stretch).
   * - 3
     - moderate
     - The 8% budget had no mismatch line. At 1 kohm, slow, 1.23 mV per percent makes a 1.5 mV comparator sigma cost 1.2% per sigma, and the mid-rail trim removes neither edge pair's offset.
     - Each input pair is sized for a sigma of 0.5 mV or less. RL, RM and RP share one 40 kohm unit at 0.69 um, and the RDAC segments are 0.69 um wide.
     - ``comp_offset`` (mid-rail, 30 samples) and the project rows ``comp_offset_low`` and ``comp_offset_high`` (0.1 and 0.9 VDD, 30 samples).
   * - 4
     - moderate
     - The locked rows need about 126 transistor-level conversions, estimated at 80 to 200 s each, so CI would take 21 to 52 minutes.
     - The trim is one coarse step and the model row takes six sensor values. The measured conversion time and CI wall time are in the README.
     - The README's timing table.
   * - 5
     - minor
     - The short window ends at 39 ohm, the closest range point is 1.75 times from an edge, the corner total is 7.0%, and the SENSE time constant with 2 pF is 58 to 64 us.
     - Numbers corrected in the plan.
     - None needed.
   * - 6
     - minor
     - The RM switch carries divider current, which the trim absorbs in the coarse step but not in the low step.
     - Each select switch's nominal resistance is part of the range map (benches/range_map.py).
     - ``accuracy`` at 1 kohm and 100 kohm.
   * - 7
     - minor
     - An IDAC unit sigma of 2% needs 85 um2 of gate per unit and L beyond the model's limit.
     - The unit sigma is set at 8% or better, because the high step uses about 16 units.
     - ``range_flag`` at 31.6 Mohm.
   * - 8
     - minor
     - The plan did not say that the keep rule inverts in the high step.
     - The logic keeps a high-step bit when SENSE is below VCM (rtl/ladder_sar.sv).
     - ``function_typical`` and ``function_corners`` at 31.6 Mohm.
   * - 9
     - serious
     - At ss, 1.62 V, 0 C the standard thresholds add up to more than the supply, so a standard complementary preamplifier has a dead band near 0.5 to 0.65 V. A 600 kohm sensor would be decided by the latch's own offset, up to 12% wrong, between the accuracy points.
     - Both input pairs are low-threshold devices.
     - ``comp_sweep`` (input level 0 to VDD at every corner, stretch row), and at nine crossed corners by ``make crossings``; ``model`` and ``model_sweep`` at slow, whose level sweep carries the comparator's offset against input level into the model.
   * - 10
     - moderate
     - The high step resolves 8.9 nS per code against 3.9 nS per code of the coarse divider where it hands over, so it reads high sensors more coarsely than the code it follows.
     - No change. The output is one 8-bit code and the high step refers to VCM and IREF rather than the trimmed poly. Case 13 shows why a zoom on RP is no route to the stretch row.
     - ``range_flag`` at 31.6 Mohm and ``accuracy_top``.
   * - 11
     - serious
     - The accuracy runs hold no mismatch, so a comparator sigma of 3 mV passes the 4 mV row and every accuracy point, while three sigma costs 7.3% at 1 kohm, slow. One input pair alone can be worse than the mid-rail figure.
     - The 4 mV row stays, and the project adds offset sigma of 0.5 mV or less at 0.1 VDD and 0.9 VDD, where one pair decides alone.
     - ``comp_offset_low`` and ``comp_offset_high``.
   * - 12
     - moderate
     - The tree's transmission gates are weakest near 1.07 V at slow, not in the comparator's 0.5 to 0.65 V band, and no accuracy point puts SENSE there (a 2 Mohm or 20 kohm sensor does, at 1.04 V).
     - The tree is sized for a tap near 1.07 V at slow, and the project adds conversions at 20 kohm and 2 Mohm at slow, held to 8%.
     - ``rdac_settle`` (slow, taps nearest 0.85 V and 1.07 V, 50 us, see R8) and ``accuracy_mid`` (slow, 20 kohm and 2 Mohm).
   * - 13
     - moderate
     - RP drifts 2.3% from 27 C to 70 C, which is 29% of a 112.5 Mohm sensor's conductance at fast, and 14% at slow. A zoom or a vernier on RP's taps keeps that error at any resolution, so it cannot reach the stretch row.
     - RP's vernier taps are not used. Above about 63 Mohm the top step reads the sensor as a divider against RP from VT instead, where RP's drift enters as a ratio error against its trim through RM, as RM's does in the coarse step.
     - ``accuracy_top`` (stretch, every corner).
   * - 14
     - moderate
     - The RDAC segments (5.73 by 67.69 um) are sized so that the worst of all 255 taps stays within 0.037 LSB in every one of 30 samples, which is about 24 segment sigmas. The budget line is one sigma at the range-edge taps, which 1.41 by 15.85 um segments meet at a seventeenth of the area and 1.4 pF instead of 14 to 18 pF of poly.
     - No change. The project's row holds every sample's worst tap, which is stricter than the budget line, and a row is never eased. The poly's capacitance slows the tap settling to 10.6 us at slow, against 50 us.
     - ``rdac_inl`` (tt, 30 samples) and ``rdac_settle`` (slow).
   * - 15
     - moderate
     - The kit's per-width high-poly models give a body mismatch of 3.17% over the square root of the area, and the figures quoted for the change are about 0.63 times that. With it the string's worst tap over 30 samples would read about 0.044 LSB and RL/RM 0.067%, both over the project's rows.
     - No change. signoff simulates the kit's combined models, whose body mismatch of 2.06% over the square root of the area is fitted to measured data, as their model file notes. Under that set both rows hold. No bench checks one unit's draw against a known spread.
     - ``rdac_inl`` and ``rl_rm_spread`` on the combined models; the per-width figure is not simulated.
   * - 16
     - minor
     - RL as eight parallel pairs of units with RM at 25 in series meets a 0.15% RL/RM line with 41 units instead of 164, and every added unit costs simulation time.
     - No change. The project's row reads the line as three sigma (0.05% sigma/mean), which 41 units do not meet. Four units in series in each RL string also cut the voltage coefficient across each unit. One conversion takes 64.6 s of one core with 164 units, inside the 90 s budget.
     - ``rl_rm_spread``; the README's timing table.
   * - 17
     - minor
     - The select switches sit at VT, so the bodies of RL and RM (about 1.2 and 1.9 pF at ss with their sidewalls) stay on SENSE in the high step. With RP's own capacitance, SENSE's time constant at 50 Mohm and ss is about 111 us against the plan's 65 us line (82 us before the change). The residue of the 2 pF row is still about 0.15 LSB on paper.
     - No change. The switches sit at VT for the leakage and weak-band reasons in the design notes. The plan's line is exceeded on paper, and the specification's row, which compares 50 Mohm with and without 2 pF at 1 kHz, reads 0 LSB at every corner.
     - ``settle`` at every corner.
   * - 18
     - minor
     - The fault that the NOR latch removes shows at fs, 1.98 V and 70 C, which the three sign-off corners do not include.
     - ``make crossings`` runs comp_sweep at that crossing and eight others, outside CI. The model's level sweep measures the band of repeated decisions at every sign-off corner.
     - ``make crossings`` (README, crossed corners); ``model``.
   * - 19
     - minor
     - Device bypass keeps a transistor's currents while its voltages move less than the convergence tolerance, which is up to about 0.1 mV at the preamplifier's input.
     - Bypass is set in the channel decks only, and the comparator's own benches run without it. Paired conversions at tt gave the same codes at 31.6 Mohm, 316 kohm and 3.16 kohm, moved the comparator input at the decisions by at most 51 uV, and took 47 to 57 s of one core against 74 to 79 s (design notes).
     - ``model`` (transistors against the model, within 1 LSB) and ``accuracy``.
   * - T1
     - moderate
     - A 1 Gohm sensor reads coarse 255 and then top code 253, flag 6, so an open-sensor row that holds the flag alone takes any sensor above 56 to 70 Mohm for open. Top code 255 also needs SENSE within VT/256 of VT behind RP, which 0.56 to 0.85 nA of leakage out of SENSE costs.
     - The open-sensor rows hold flag 6 with code 255 for an open sensor and flag 6 below 255 for 1 Gohm. The datasheet says that only code 255 of flag 6 marks an open sensor. Leakage out of SENSE near VDD is held to 0.5 nA at fast.
     - ``open_sensor`` and ``open_code`` (open sensor) and ``gigaohm_top`` (1 Gohm) at every corner; ``sense_leak`` (fast, operating point of the top step's switch state, open sensor).
   * - T2
     - minor
     - C_SENSE in the top step is about 12.5 pF, so tau is 105 to 130 us and the MSB trial gets 3.8 time constants. A tap falling to VT/2 kicks SENSE by about 0.15 V through the PMOS input device and its well.
     - The kick left at each decision is held to a quarter LSB, and a short bench prints SENSE at each top-step decision against its settled value.
     - ``top_settle`` (slow, 112.5 Mohm).
   * - T3
     - minor
     - The top step's budget left out trim quantization and the comparator's mismatch, and the temperature term is 2.4% with the kit's tc2. The total is 7.3%, with worked cases of +1.2% (slow), 0.0% (tt) and -4.9% (fast).
     - Budget corrected in the plan.
     - ``accuracy_top`` (stretch, every corner), and the model's 112.5 Mohm point in ``make sweep``.
   * - T4
     - minor
     - The settle row's 50 Mohm sits 0.41 to 0.47 codes below the high-to-top hand-over at fast, and a conversion that changed step would score as a small code difference.
     - The settle bench compares flag and code, so a changed step counts as 256 LSB. Leakage into SENSE in the coarse step must stay below 3.7 nA.
     - ``settle`` at every corner; ``rref_leak`` (fast, 30 samples, ENT's leakage included) and ``ent_leak`` (fast).
   * - T5
     - minor
     - rpar had no VDD port, so ENT had no inverter supply and its PMOS no well tie.
     - rpar gains VDD and VT, and ENT's switch has its own inverter with its well on VDD.
     - ``function_corners``, ``open_code`` and ``gigaohm_top``, which run the top step. rpar is not drawn, so no LVS covers it yet.
   * - R1
     - moderate
     - Block benches did not load each block with its next stage or feed it through its real source impedance. The RDAC benches loaded VDAC with 2 pF instead of the comparator, the comparator benches drove both inputs through 1 kohm, and idac_drop loaded IBIAS with a stand-in diode.
     - rdac_settle and rdac_inl load VDAC with the comparator. The comparator benches drive VDAC through the tap's impedance (up to 260 kohm) and INP through the divider's (up to 9.2 Mohm) with the pin's 5 pF. idac_drop loads IBIAS with the comparator's bias input.
     - ``rdac_settle`` (slow), ``rdac_inl`` (30 samples), ``comp_offset``, ``comp_offset_low``, ``comp_offset_high``, ``comp_sweep`` and ``idac_drop`` in both configurations.
   * - R2
     - moderate
     - The plan's comparator noise line (0.3 mV rms) had no bench.
     - A .noise estimate of the preamplifier in its tracking phase, referred to the input and integrated over the stages' own band, at 0.1, 0.5 and 0.9 VDD. ngspice has no periodic noise analysis, so the figure is an estimate and is named so.
     - ``comp_noise`` at every corner.
   * - R3
     - moderate
     - comp_sweep, the cover for case 9, was a stretch row that gated nothing. rref_leak could not run with mismatch, because its replica unit read its own draw as leakage.
     - comp_sweep gates. rref_leak takes RM from two operating points and runs with 30 samples.
     - ``comp_sweep`` at every corner; ``rref_leak`` (fast, 30 samples).
   * - R4
     - moderate
     - The logic reads CMP through one threshold at VDD/2, so an undecided comparator could never fail a channel run.
     - Every channel run fails when CMP lies between 0.2 and 0.8 VDD at a rising clock edge.
     - Every channel bench (``convert``, ``accuracy``, ``range``, ``open``, ``gigaohm``, ``settle``, ``supply``, ``model``).
   * - R5
     - moderate
     - comp_offset_low read 0.475 mV against 0.5 mV at tt alone, and neither edge row ran at slow or fast.
     - Both edge rows run with 30 samples at every corner.
     - ``comp_offset_low`` and ``comp_offset_high`` at tt, slow and fast.
   * - R6
     - minor
     - Fixed-seed runs did not repeat: comp_offset read 0.199, 0.203 and 0.1977 mV, and ``make sweep`` read 100 ohm at fast as code 2 and 3.
     - At ngspice's default tolerances the integration error decided the comparator within about 0.3 mV of its threshold. The comparator benches run at reltol 1e-5, and every comparator bench and channel run starts its latches in a set state (design notes).
     - ``comp_offset``, ``comp_offset_low``, ``comp_offset_high`` and ``comp_sweep``; the channel benches' CMP check.
   * - R7
     - minor
     - The settle row compares two conversions that share the same SENSE load, so it cannot show that the bare code is settled.
     - At slow, 31.6 Mohm and 112.5 Mohm are converted with a clock four times slower as a settled reference.
     - ``make slow-clock``, outside CI: 0 LSB at both (README, timing).
   * - R8
     - minor
     - Comments that the files contradicted: bias.sp called its ratio exact, rdac.sp named 0.85 V as the tree's weakest level against 1.07 V in case 12, and the datasheet said that VCM sees gates only.
     - bias.sp says that its 244 units correct a drain-voltage difference at tt only. Simulation puts the tree's weakest level at 0.85 V at slow (43.4 us against 20.1 us at 1.07 V), so rdac.sp keeps 0.85 V and rdac_settle now runs both taps. VCM's DC load through the reference select is given in the datasheet.
     - ``rdac_settle`` (slow, both taps); ``vcm_load`` (fast, operating points, no row).
   * - R9
     - minor
     - The datasheet called 4.66% the worst error from 1 kohm to 10 Mohm, and did not say that its fine DNL omits the step into the next tap.
     - Both statements narrowed.
     - Documents only, no run.
   * - D1
     - serious, then narrowed
     - Top step, slow, 112.5 Mohm: the residual at a decision grows faster than C_SENSE, and the first two top-step decisions read 1.40 and 1.48 mV against the quarter-LSB line. Those two decisions are kept by every sensor that reaches the top step, and the decisions that can move a code read 0.34 mV.
     - top_settle holds SENSE from the third decision on to an eighth of an LSB (0.8 mV at slow) and fails when either of the first two decisions is not kept. It still prints all eight. The comparator keeps its tail current switch.
     - ``top_settle`` (slow, 112.5 Mohm) with every estimate in: 0.313 mV on the schematic with the well and strap estimates, 0.48 mV with the comparator and the array extracted (design notes, Top step on the drawn core).
   * - D2
     - serious
     - The kit's high-poly model carries no sidewall and Magic extracts none, about 9 fF a unit that nothing simulated (1.5 to 2.4 pF on SENSE in the top step).
     - While schematic, the array carried 9 fF a unit (10 fF at high capacitance), half at each end. The merged extraction of every drawn block (layout/merged_netlist.py) adds 10 fF for each 0.69 by 83.82 um unit, scaled by edge length, at every corner (design notes, Sidewall estimate as plain numbers).
     - ``top_settle``, ``settle`` and ``gigaohm_top`` in the sign-off run, on the merged extractions.
   * - D3
     - serious
     - A 30-sample sigma has a standard error of 13%, so comp_offset_low at 0.483 mV and RL against RM at 0.129% would fail some redraws with no physical change.
     - The comparator's fold, load and cascode reference resistors are 2.85 um units and its cascodes 640 um2, which brought both edge offsets under 0.40 mV on the drawn comparator at every corner. The ratio rows run 100 samples.
     - ``comp_offset_low`` and ``comp_offset_high`` (30 samples, every corner, extracted); ``rl_rm_spread`` (100 samples) and ``rp_rm_ratio`` (signoff/refarray.toml, 100 samples).
   * - D4
     - moderate
     - LVS merges RP's 256 series units and compares the sum within 1%, so an RP of 254 to 258 units passes and moves every top-step code by up to 0.8%. The mismatch model has no position term, so a badly placed RL passes both ratio rows.
     - layout/refarray.tcl asserts the unit count and centroid of RM, RL and RP and RP's chain, and stops the build otherwise. The array's own row holds RP against RM as the deviation from 10.24 with 3 sigma about it.
     - The script's assertions in ``make layout``; ``rp_rm_ratio`` (tt, 100 samples, extracted) in signoff/refarray.toml.
   * - D5
     - moderate
     - The PMOS pair's n-well on tp adds at least 0.58 pF that only an extraction shows, and no cheaper current switch or tail recovers it.
     - The well estimate (0.58, then 0.93 and 1.24 pF as the plan grew) was carried on tp in the schematic before drawing. Magic extracts 1.23 pF on tp from the drawn well.
     - ``top_settle`` with the estimate and then extracted (D1).
   * - D6
     - minor
     - signoff's flat extraction makes every finger and dummy its own device, which more than doubled the IDAC's set-up time.
     - Every drawn block is simulated from make extract's merged netlist (equal parallel devices with mult equal to m), which signoff matches against the schematic.
     - The README's timing table (one conversion with the three drawn blocks extracted).
   * - D7
     - minor
     - A 70 um NMOS pair in fingers of about 10 um cannot share a centroid in two rows, and the INP strap along the pairs was over its 50 fF line.
     - The NMOS pair is 8 fingers of 8.75 um a side, the PMOS pair 16 of 20 um, each common-centroid in two rows with dummies. The INP strap's line is 100 fF. Magic puts about 170 fF of wiring on INP (233 fF with the fingers' own overlap), over that line, and top_settle carries it.
     - ``comp_sweep`` and ``comp_offset`` on the extracted comparator; ``top_settle`` extracted.
   * - P1
     - minor
     - The README said that a conversion rose from 64.6 s to 105.7 s of one core with the top step and that the cause was not looked into.
     - Both trees were timed side by side in one run: 96.4 s before the top step and 99.3 s after (31.6 Mohm, tt), with the same 2,541 accepted time points. The rise came from the conditions of the two timings, and the README says so.
     - The README's timing table.
   * - P2
     - minor
     - The crossed-corner table predated the top step and the comparator benches' threshold search.
     - ``make crossings`` was rerun on the drawn blocks, with two 112.5 Mohm conversions added at the poly crossings.
     - ``make crossings`` (README, crossed corners).
   * - P3
     - minor
     - benches/model.py had grown to 797 lines (its level-search deck builder alone 196), and channel.py's top-step deck repeated the conversion deck's supply, reference and latch lines.
     - The model's code is split into block runs, level search, run and sweep files, and both channel decks take their common lines from one function. The decks written are byte-identical, and the model bench's 26 figures at tt did not move.
     - ``model`` at tt before and after the split; ``make test``.
   * - F1
     - serious
     - A vernier at the foot of a string hung from a fixed VT raises tap k by (v/16)(256 - k)/256 LSB, not v/16: half a step at mid-scale, so the fine DNL fails by geometry and every sensor above mid-scale reads f = 15.
     - Four complementary sections at the top of the string, shorted wherever the foot's are open, so the string always holds 256 15/16 segments and every tap moves by v/16 of a segment; both ends shorted in the standard mode. The range map's fine estimate uses 256 15/16 segments.
     - ``rdac_fine_dnl`` at every corner (0.097 to 0.115 fine step against 0.25); ``fine_accuracy`` at every corner (1 kohm); the ``vernier_gates`` fault.
   * - F2
     - moderate
     - The fine-mode budget listed quantization and temperature only; with switch spread, comparator, leakage and trim the corners sum to 3.65%, 3.95% at 112.5 Mohm, with mismatch beside it, and the trim's resolution is set by the comparator's mid-rail offset.
     - The fine-mode row is 4% at every corner, 3% the aim; the trim's resolution is stated as 0.16% in the datasheet.
     - ``fine_accuracy`` at every corner (1 kohm: 1.005%, 0.107% and 2.352% at slow, tt and fast, run singly). The sweep with and without the temperature correction is not built yet (signoff/pending, fine_sweep).
   * - F3
     - moderate
     - Five fine-mode points at three corners add 37 to 53 core-minutes, which takes CI past 45 minutes.
     - One fine-mode conversion per corner in CI, after its fine trim; the other points in ``make fine``.
     - ``fine_accuracy`` in CI; the README's timing table. ``make fine`` is written and not yet run (signoff/pending, fine_points).
   * - F4
     - minor
     - Tap 0's leaf of the tree was wired to VSS, so a fine search after low code 0 kept VDAC at 0 V and a 20 ohm sensor read 38 ohm.
     - Tap 0's leaf connects to the string's foot node, below which the foot's sections sit.
     - The vernier bench at tap 0 (0.097 to 0.119 fine step, no row); the logic bench's fine cases at low code 0 and a 20 ohm sensor on the model. The 20 ohm transistor conversion is in ``make fine``, not yet run.
   * - F5
     - minor
     - The channel decks run at reltol 1e-3 with bypass, and the comparator's band of repeated decisions was not budgeted against a fine step.
     - ``make fine-repeat`` converts one sensor at the standard tolerances and at reltol 1e-4 and 1e-5 without bypass and prints the spread of the comparator input at the vernier decisions; the band and the noise estimate are stated against a quarter of a fine step in the datasheet.
     - ``fine_repeat`` at tt and 1 kohm (design notes, section Fine-mode tolerances). The model comparison of fine codes within 2 codes is not built yet (signoff/pending, fine_model).
