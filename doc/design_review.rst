Design review
=============

The plan of the macro was reviewed against its specification before the first cut was built, once more afterwards by a second reading of the plan, a third time on the netlists and waveforms of the first cut (R14 to R20), and a fourth time on the first cuts of the model, its bench, the sequencer's flow and the planted faults (R21 to R25), and a fifth time on the design that first ended SIGNOFF PASS on both configurations, from its netlists and the waveforms of the sense bench at every corner and of the read bench at ss and -40 C (R26 to R32). R33 was found while R30 was checked. A sixth review read the read path of commit 397ef7e, its netlists and the read bench at ss, 1.08 V and -40 C, at ff, 1.08 V and 125 C with best-case passives and at sf, 1.08 V and -40 C, and the sense_amp bench at other differentials and with bit 15 reading a 0 (R34 to R39). The figures of their fixes are from the CI run of commit 33303c4: the read, control and model benches on transistors with the drawn core extracted and the rest schematic, the sense_amp bench on the sense amplifier and column schematics. R40 was found in the documents. Every finding below was accepted, and the fix stands in the design, in the benches or in the documents. No limit of the specification was eased. The one project floor that the shorter replica path crossed, replica_delay, was set again by its own rule (R26). The last column names the run or test that covers the case, and says where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each 8-row replica half carries its own fixed load (an inverter input and a precharge drain), the 16-row reference only one, so at k = 2 the reference is 1.3 times faster than the cascade and is not of equal mean delay.
     - serious
     - The reference bitline carries the fixed loads of both halves (two precharge drains, an inverter input like INV1 and the SAE driver) and its mean delay is matched by wire load alone (``match_load`` in replica_conventional). INV1 and the first SAE driver stage are near minimum.
     - sense bench at ss with 200 samples: rows sae_sigma_cascade, sae_sigma_conventional, sae_mean_match, the project's sae_mean_match_1pct and the goal sae_sigma_ratio
   * - R2
     - pd = 1 and ce = we = 1 at the same edge start a write while the clamps arrive 0.5 to 0.8 ns later, which can corrupt the word before power-down.
     - serious
     - ce passes through a NOR gate with pd into its own flip-flop in the input register bank, so an edge that samples pd high never starts an access.
     - wake bench, case pd_edge_access: the word written at the pd edge is read back after ready (row wake_retention)
   * - R3
     - A pd pulse of one edge sent DRAIN to OFF, so the header opened and wake-up took about 25 ns.
     - serious
     - DRAIN goes to WAKE when pd is sampled low.
     - wake bench, case pulse (row wake_time is the worst case); sequencer testbench
   * - R4
     - The CI time of six 70-cycle pattern runs was over budget, and a slow cycle would reach the bench time-out.
     - serious
     - The cost of a full-macro cycle is measured, the pattern bench has minutes = 40, decks save only the nets that a measure reads, and every bench runs with a tolerance of 5e-4 and the KLU solver.
     - CPU times in the README, from the CI run
   * - R5
     - sae ended its own pulse, and precharge came back before the StrongARM had resolved.
     - moderate
     - sae stays high until the replica bitlines are precharged at the falling edge, and the bitline precharge resumes only when the far sense amplifier reports done.
     - pattern bench at every corner; control bench: project row sae_width_ff
   * - R6
     - With pd high while VDD ramps, the flops could wake in ON and ready would be 1, or a wake bench could take a ready edge before the pd fall.
     - moderate
     - ready is ON and not pd. The wake measurement takes the first ready rise after the pd fall and fails on a missing or negative time.
     - wake bench (meas.wake and its tests); sequencer testbench reset case
   * - R7
     - Read as "data valid", no edge-clocked wake-up meets 20 ns.
     - moderate
     - ready means that a read issued at the next rising edge returns valid data. The time from release to the first valid dout is recorded.
     - wake bench prints first_data_ns
   * - R8
     - 200 samples give the sigma ratio to about 7 %, so a design at a true ratio of 0.72 fails 0.8 with 7 % of seed sets.
     - moderate
     - A make target repeats the sense bench with 1,000 samples. The target ratio is corrected in S1.
     - ``make sense-long``, recorded in the README
   * - R9
     - With the clock running in power-down, the kit's lgcp_1 costs 1.34 uA and a VDD clock buffer ahead of it another 1.5 uA.
     - moderate
     - clk enters the always-on domain through one OR2 input that stops the sequencer clock in OFF, and the testbench drivers run from their own supply.
     - power bench, row pd_current
   * - R10
     - The variance share for a ratio of 0.75 was given as 85 %, while 1 - f/2 = 0.5625 needs 87.5 %.
     - minor
     - Corrected.
     - none needed
   * - R11
     - A read just before pd lost its dout 0.5 ns after the DRAIN edge.
     - minor
     - iso_n stays high in DRAIN and falls on entry to OFF.
     - wake bench reads dout in DRAIN; sequencer testbench
   * - R12
     - A bitline budget of 150 mV mean with 20 % sigma left no margin over 60 mV.
     - minor
     - Budget of mean minus three sigma at least 75 mV.
     - sense bench, row bl_differential
   * - R13
     - clk to wl_en at ss is about 1.0 ns with the kit's flip-flop, and 125 C had no budget.
     - minor
     - 1.0 ns at both temperatures, access target 3.1 ns.
     - read bench at ss, -40 C and 125 C (row access_time)
   * - S1
     - The reference is matched to the cascade by load, and a mean ratio down to 0.95 is accepted. Loading the reference lengthens its discharge and raises its sigma, so a true ratio of 0.83 at equal means can be reported as 0.79. The plan's aim of a true ratio of 0.70 cannot be reached, because sqrt(1 - f/2) never falls below 0.707, and the 1,000-sample run only records.
     - serious
     - The means are held within 1 % by a project row. The design aims at a true ratio of at most 0.74 (f of at least 0.9), so that a 7 % estimate still stays under 0.8. Before a release, the upper 95 % confidence bound of the ratio from 1,000 samples must be at most 0.8; ``make sense-long`` computes it and fails otherwise.
     - sense bench: project row sae_mean_match_1pct; ``make sense-long``, recorded in the README
   * - R14
     - CI on a two-core runner. The first cut took about 232 CPU minutes of ngspice (six pattern runs of about 1,600 s, two wake runs of about 1,100 s, 200 sense samples in 1,231 s), so about two hours on two cores, past the 120-minute limit of a CI run.
     - serious
     - The pattern, read and wake decks take steps of up to 1 ns between the clock edges (about 11 % fewer Newton iterations), which moved access by 0.25 % and no error count. The trapezoidal rule, a tolerance of 1e-3 and looser absolute tolerances were tried and dropped, because they failed to converge at some corners or moved access by 1 to 3 % (doc/failures.rst, "CPU time of the full-macro benches"). Every full-macro stimulus wakes the macro at its third edge instead of its fourth, and the wake bench starts from a stored array instead of writing every word. No block, load or bench case was dropped.
     - CPU table in the README, from the CI run. The CI run still counts 196.5 CPU minutes against 160, which signoff/pending lists (ci_cpu_time).
   * - R15
     - The control pulses started at clkd, a delayed clock, while the registered ce and we of the previous cycle were still settling. At a read followed by a write, rwl_en went full rail for 66 to 98 ps and rpre_n for 99 to 155 ps, and at a write followed by an idle cycle wen reached 0.78 to 0.89 V with all 16 write drivers on against the precharge.
     - moderate
     - The access is decoded ahead of its registers (act, rd and wr each have a flip-flop), and the pulses are those register outputs gated only by sae and done. A short pulse after the falling clock edge clears the three registers, as prst does in power-down, so a rising edge never meets the access of the previous cycle.
     - control bench at every corner: project rows wen_spurious, rwl_en_spurious and wl_en_spurious (at most 0.1 of the supply); the pattern stimulus holds read-to-write and write-to-idle transitions, the wake stimulus a write-to-pd; planted fault control_clear_undelayed
   * - R16
     - The README said that the benches ramp VDD with pd high, while they start at full supply with the sequencer set to OFF. Power-up on transistors had never been simulated.
     - moderate
     - The README says how the benches start. A power-up run ramps VDD with pd high for the required edges, wakes the macro, writes a word and reads it back. The macro holds no feedback amplifier and no self-biased block, so that run is its start-up evidence.
     - ``make power-up``, recorded in the README
   * - R17
     - iso_n falls in WAKE, so a one-edge pd pulse (ON, DRAIN, WAKE, ON) clears dout although OFF is never entered, while the README said that dout clears only on entry to OFF.
     - minor
     - The design is kept, because WAKE cannot tell whether the periphery was off, and the README now says that dout is 0 from the edge that enters WAKE or OFF until the first read after the wake-up.
     - wake bench: the pulse case expects dout at 0 in WAKE
   * - R18
     - The sense amplifier's latch label said that rst_n low clears q, while q = nand(outm, qn) is cleared only while sae is low.
     - minor
     - The label was corrected.
     - none needed
   * - R19
     - Each replica cell tied its storage node q straight to VSS, so the replica current flowed through the pass gate alone, while an array cell's flows through its pass gate and pull-down in series. The replica tracked the array cell differently over process, supply and temperature, and its mismatch was that of one device.
     - moderate
     - Every replica and dummy cell is the array bitcell holding a hardwired 0, with its qb port tied to VDD, so its own pull-down carries the replica current.
     - ``make crossings``: replica and array cell read current at five corners and both temperature ends (cell_current bench)
   * - R20
     - At ss and -40 C sense-enable fired at about 1 V of bitline differential, and of the 0.66 ns from rwl1 to sae the SAE driver took about 0.38 ns, so the path tracked gates more than cells and a loss of tracking could pass unseen.
     - moderate
     - A project row holds the nominal bitline differential at sense-enable to at least 100 mV at every corner and at 0.9 V, and the nominal mean ratio of cascade to reference is recorded at every corner.
     - sense bench: project rows bl_differential_floor, bl_differential_floor_0v9 and sae_mean_match_corners (stretch)
   * - R21
     - The model took the bitline differential as I t / C without bound, 1,515 mV at fs and 1.08 V, while the transistor read path gave 1,112 mV, so the model overstated every margin where the bitline had reached VSS.
     - minor
     - The differential stops at the supply. Near the offset, where a read can fail, the linear form holds.
     - model bench at every corner (model_dv_mv beside dv_at_sae_mv); tests/test_run_model.py
   * - R22
     - The model bench's macro read began with every cell at mid-rail and stopped at fs with "timestep too small", so model_agreement had no value there.
     - moderate
     - The bench writes the array state of its sequence and starts from it, as the other full-macro benches do.
     - model bench at every corner: row model_agreement
   * - R23
     - The planted logic fault was caught by the testbench, but the bench then exited 1, so the row was reported as not measured, which is no catch.
     - moderate
     - The testbenches finish after printing their figures, and the sequencer bench exits 0 after any simulation that finished, so that the figures carry the verdict.
     - fault sequencer_wake_ignores_pd against row sequencer_bench
   * - R24
     - The flow synthesised the RTL itself, so the timed layout was not the netlist that the transistor benches simulate.
     - moderate
     - The flow places and routes build/synth/sequencer.v, with kit tie cells on the constant resets that the router would otherwise take for a supply. The kit has OpenRCX rules for one corner, so both Liberty corners read the same SPEF.
     - flow bench: rows flow_setup_slack, flow_hold_slack and flow_violations
   * - R25
     - The sense amplifier's offset sigma was 40 to 52 mV against the plan's 10 mV, which six sigma of offset inside the specification's 60 mV floor need. Its bench fed both inputs below VDD and sampled q before slow amplifiers had resolved.
     - serious
     - The bench holds one input at VDD, samples q at 3 ns and counts an amplifier that never flips at the supply bound. The cross-coupled NMOS pair, which set 94 % of the variance, is 12 x 0.25 um, the input pair 2.8 x 0.36 um and the PMOS pair 6 x 0.25 um. The access time at ss rose by 0.34 ns to 3.2 ns, inside 4 ns, and the read current at tt from 0.232 to 0.395 mA, inside 0.5 mA.
     - model bench: project rows sense_offset_sigma (every corner) and sense_offset_mean (ss); planted fault sense_amp_input_narrow; read bench row access_time
   * - R26
     - At ss the array bitline reached a 100 mV differential 0.093 ns after the wordline and sae fired 1.007 ns after it, so the differential at sae was the whole supply at every corner and the replica path timed gate delays, not cells.
     - serious
     - Design points of replica cells a half, INV1 and SAE driver stages were built as copies of the project with the core redrawn at each (scripts/tradeoff.py), and the README gives their table. The point with the smallest nominal differential that kept the sigma ratio under 0.75 extracted has six replica cells a half, an INV1 of 1.2 over 0.3 um that trips high, and a three-stage driver skewed for the rising sae. The reference carries the same six cells. A ceiling of 0.65 of the supply on the nominal differential at sae holds the choice from above at every corner and at 0.9 V. The core's floor replica_delay moved from 0.3 to 0.125 ns by its rule of 20 % under the fastest extracted corner (0.156 ns at ff).
     - sense bench at every corner and 200 samples at ss; project rows bl_differential_ceiling and bl_differential_ceiling_0v9; planted fault replica_cells_lost; replica core bench row replica_delay
   * - R27
     - The sense amplifier was sized for an 8 mV offset that it never sees: sae to done took 0.64 ns at ss, the 16 latches drew 41 % of the read current, and the input pair kicked the high bitline down by 340 to 360 mV while the wordline was on.
     - serious
     - The offset is measured with the inputs floating on held array columns, set through transmission gates that open before sae, so that kickback counts. The cross-coupled NMOS pair is 6.6 x 0.375 um, the PMOS pair 3 x 0.375 um and the input pair 2.2 x 0.36 um, and the output latch's first NMOS is 0.18 um so that the two latch outputs carry even loads. The offset rows of 10 mV stay. The short bench gives 0.376 ns from sae to done at ss (0.418 before), 282 to 453 mV of kickback (325 to 512), and 131 to 209 uA for the row (177 to 272). The read current at tt fell from 0.395 to 0.360 mA.
     - sense_amp bench: project rows sense_resolve_ss, sense_kickback and sense_current; model bench: rows sense_offset_sigma and sense_offset_mean; planted fault sense_amp_input_narrow
   * - R28
     - The replica bitlines carried more capacitance a row than the array bitline, whose schematic had 6 fF of wire for 52 um of drawn Metal2, and the wordline's 5 fF stood for 60 um of drawn cells.
     - serious
     - A 16-row column and a 16-cell row of the drawn bitcell are extracted and probed (make array-loads): the bitline wire is now 8.9 fF and the wordline wire 14 fF, which bring the schematic to the drawn 0.73 fF a row and 1.36 fF a cell. The whole array bitline, with its precharge, write driver and sense amplifier input, is 1.07 fF a row at tt, and each replica bitline 1.02 fF a row extracted.
     - make array-loads (outside CI); replica core bench figures rbl1_row_ff and rbl2_row_ff
   * - R29
     - The drawn core's wiring dominated both replica bitlines and differed between them (6.66 against 5.51 fF), because rbl2 ran over the SAE driver, and the core covered 1,074 um2 for 195 um2 of cells.
     - moderate
     - INV1 and the first driver stage sit against the column behind identical straps, and the rest of the driver is packed beside the second half. Both bitlines carry 4.84 and 4.85 fF of wiring in the redraw, and the core covers 762 um2 with the larger driver. The core's bench gives the delay of each half: 0.066 and 0.076 ns at ss. The second half is slower because INV1 drives rwl2 with a slower edge than the wordline driver gives rwl1.
     - replica core bench figures half1_ns, half2_ns and half_ratio; LVS and DRC of signoff/replica_core.toml
   * - R30
     - The sense bench measured its differential on bitlines 39 to 53 mV above the supply, from initial conditions with about 1 ns of precharge.
     - moderate
     - The sense bench starts from an operating point with the cell states held and guesses for the control nets and bitlines. The high bitline then sits 33 mV above the supply at sae at ss, which is the precharge gates' feedthrough that the macro shows too. The read bench prints the differential of column 15 at sae: 599 to 608 mV at ss and -40 C against 604 mV in the sense bench at ss (one run each, commit c6ab78f).
     - sense bench at every corner; read bench figures dv_at_sae_mv and dv_at_sae_max_mv
   * - R31
     - The README's first command, make, stopped on a fresh clone, because its target built no drawn core, and it read at -40 and 125 C in place of once at typical.
     - serious
     - The main target builds the netlists, the sequencer and the drawn core, reads once at tt, 1.2 V and 27 C, and prints each read and the access time. .ci/run calls make on its clean clone before make test.
     - .ci/run on a clean clone
   * - R32
     - About 0.58 uA seemed to flow from the inputs into the collapsed VDDP in power-down with the clock running.
     - minor
     - Traced to the split bench's start, whose operating point left the sequencer outside OFF, so the header opened for the first edge. The periphery clock is now gated on VDD by an enable that changes at falling edges, and the power bench prints the current of the input drivers in power-down (idd_in_pd_ua), 3.0 uA at tt, most of it the clock driver charging the clk pin.
     - power bench figure idd_in_pd_ua; sequencer testbench checks of the clock gate
   * - R33
     - In the macro, wl15 crossed half the supply 0.20 ns after rwl1 at ss and -40 C, because wl_en and the predecode line drive four gates each and the wordline 22 fF, while the replica wordline path drove one gate each and about 5 fF. The sense bench, which drove both through one gate each, gave 467 mV where the macro read gave 228 mV.
     - serious
     - The replica wordline path carries the loads of a decoded wordline: rwl_en from an and2_2 with three dummy predecode gates, its predecode line with three dummy wordline drivers, and 17 fF more on rwl1. The sense and model decks drive word 0 through the decoder.
     - read bench figure dv_at_sae_mv against the sense bench's dv_mv at ss
   * - R34
     - The wordline stayed on after sae: in the read bench at ss and -40 C it fell to 50 % 0.77 ns after sae (0.46 ns at ff and 125 C, 0.59 ns at sf) and to 10 % 0.89 ns after it, through five gates (inv_1, and2_2, and3_1, the wordline driver's nand and its inverter). The low bitline reached 0 V in every read, the amplifier's kickback fell on bitlines whose cell was still on them, and at sf pre_n turned the precharge on 6 ps before the wordline was below 10 %. The README and the datasheet said that the wordline fell as soon as sae rose.
     - moderate
     - sae ends the wordline through the decoder's stop inverter (a kit inv_4, sae_n) into a third input of every wordline driver's nand, placed next to wlb, and the driver's last NMOS is 1.6 um. The precharge turns on only when done has risen and rwl1 has fallen (pre_n from a nand2b and a nand2_2). In the read at ss and -40 C sae to the wordline at 10 % is 0.382 ns, the wordline at 10 % to pre_n falling through 90 % 0.324 ns, and the low bitline's lowest level 93 mV.
     - control bench at every corner: project row wl_pre_gap, shortest of two reads, and the planted fault wordline_stop_unconnected (the stop inverter's output left off the drivers); read bench figures sae_to_wl_off_ns, wl_pre_gap_ns and bl_low_min_mv at every corner
   * - R35
     - done and the output latch acted on the amplifier's common-mode fall. At ff, 1.08 V and 125 C done came 173 to 177 ps after sae whatever the differential (100, 30 or 15 mV), while outm and outp both sat at 0.42 to 0.47 V, below the thresholds of the NAND latch and of the done gate. With bit 15 reading a 0, q showed a wrong level of 0.67 V at 60 mV and 0.98 V at 15 mV, and the precharge turned on again 460 ps after sae with the latch undecided.
     - moderate
     - Each output drives a low-trip detector (an inverter of 0.9 um PMOS over 1.8 um NMOS) whose output rises only when its side has fallen well below the other's, and a small inverter gives its complement. An NMOS set-reset latch takes q low only from one detector high with the other low, and done is the same disagreement of the two detectors (an AOI22 and an inverter), so neither moves while both outputs fall together. The amplifier's core is short-channel (P 4 x 0.2, N 6 x 0.2, input 4 x 0.2 um) to keep the read's resolve time. In the sense_amp bench q's largest excursion toward the wrong level at 60 mV is 0.40 to 0.62 mV at the five corners, at most 0.0005 of the supply.
     - sense_amp bench at every corner: project row sense_q_hold (at most 0.1 of the supply, reads of a 1 and a 0 at 60 mV with q held from the read before)
   * - R36
     - The project row sense_resolve_ss (0.5 ns) was held on the sense_amp bench, which gave 358 ps at 100 mV, while in the read at ss and -40 C sae to done took 481 ps, because there the low input sits near 0.48 V and VDDP sags.
     - moderate
     - The row is held on the read bench's own figure resolve_ns, sae to done at 50 % in the read, at ss and both temperature ends, with its limit of 0.5 ns kept: 0.473 ns at -40 C and 0.451 ns at 125 C.
     - read bench at ss, -40 and 125 C: project row sense_resolve_ss
   * - R37
     - Reading a 0 was 120 to 170 ps slower than reading a 1: dout15 crossed at 2.755 ns for a 1 and 2.916 ns for a 0 at ss and -40 C, because q = nand(outm, qn) fought the losing output near 0.6 V through a 0.18 um NMOS, and the access time is the slower one.
     - minor
     - The latch of R35 sets q from a decided pair through 0.6 um NMOS with no fight. The read bench prints both: 2.754 ns for a 1 and 2.800 ns for a 0 at ss and -40 C.
     - read bench figures access_rise_ns and access_fall_ns at every corner; the specification's row access_time holds the slower
   * - R38
     - VDDP sagged by 77 to 104 mV while the 16 amplifiers decided, to 1.003 V at ss and 0.976 V at ff and 125 C from 1.08 V, 0.3 to 0.6 ns after sae, with a 2.72 mA peak.
     - minor
     - The header is 160 um in 32 fingers (40 um before) and VDDP carries 40 x 40 um of MIM decoupling. The read bench gives the sag as a figure at every corner: 0.034 at ss and -40 C, at most 0.045 of the supply at the five corners.
     - read bench: project rows vddp_sag (tt, ff, sf, fs) and vddp_sag_ss (ss at both temperature ends), at most 0.05 of the supply
   * - R39
     - The offset sigma row rested on 32 samples: 9.07 mV at ff against its 10 mV, where the chi-squared upper 95 % bound of 32 samples is about 11.5 mV.
     - minor
     - The model bench searches 128 offsets a corner, in eight decks of 16 amplifiers with a seed each, and prints the sigma and its chi-squared upper 95 % bound (sa_offset_sigma_upper_mv). The row holds the bound at 10 mV: 9.33 mV at most over the five corners, from sigmas of 7.58 to 8.36 mV.
     - model bench at every corner: project row sense_offset_sigma on sa_offset_sigma_upper_mv; planted fault sense_amp_input_narrow on sense_offset_mean
   * - R40
     - No input hold time was given, though clk reaches the input registers through a gate and buffer; the model text did not say that t_rwl comes from the compared read.
     - minor
     - Stated in both documents.
     - no run; pin timing uncharacterised
