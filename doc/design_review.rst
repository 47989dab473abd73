Design review
=============

The plan of the macro was reviewed against its specification before the first cut was built, and once more afterwards by a second reading of the plan. Every finding below was accepted, and the fix stands in the design or in the benches. No limit was eased. The last column names the run or test that covers the case, and says where that part is not built yet.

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
     - pattern bench at every corner. The project row on SAE width at ff is not built yet and is listed in signoff/pending.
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
     - ``make sense-long``. The 1,000-sample run has not been made yet and is listed in signoff/pending.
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
     - sense bench: project row sae_mean_match_1pct; ``make sense-long`` (listed in signoff/pending until it has run)
