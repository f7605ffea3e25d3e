Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, working concrete cases on paper. A second reading of the plan and the specification added cases 11 to 13. A later change to the plan (wider RDAC segments, RL and RM split into more units, a NOR set-reset latch behind inverters in the comparator, and device bypass in the channel benches) was reviewed the same way, with the specification and the changed plan only, and added cases 14 to 19. The table keeps each finding with its failing case, its severity, the fix (or the reason for none) and the run that covers it. Where no run covers a finding yet, the table says so.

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
     - ``rdac_settle`` (slow, tap nearest 1.07 V, 50 us) and ``accuracy_mid`` (slow, 20 kohm and 2 Mohm).
   * - 13
     - moderate
     - RP drifts 2.3% from 27 C to 70 C, which is 29% of a 112.5 Mohm sensor's conductance at fast, and 14% at slow. A zoom or a vernier on RP's taps keeps that error at any resolution, so it cannot reach the stretch row.
     - RP serves the IDAC search only, and its vernier taps are not used. The zoom that opens ENP and reads SENSE against VCM with a small IDAC current is not built yet.
     - Not yet; the stretch row ``accuracy_top`` prints the present figure.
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
