Design failures
===============

Each entry is a failure met while the macro was built and simulated, with its cause and the fix that was made. Every figure here comes from a run of the bench that the entry names, made on this machine outside CI. The runs before the replica core was drawn are of the schematic (ngspice on the netlisted leaf cells and the hand-written upper levels), and the later ones simulate the drawn core extracted, as the entry says.

Transient stalls at power-up
----------------------------

The first full-macro read run at tt stopped after 2.5 ns with "timestep too small" on the supply node, after 164 s of CPU. The operating point had been solved with VDD already at 1.2 V, which left the sequencer flops at mid-rail (0.5 V on a, i and header_on). The header was then half on while the VDDP pull-down was also on, and the simulator could not resolve the crowbar. The benches were changed to ramp VDD and the driver supply from 0 V with pd high, the power-up that the macro defines, which led to the next failure.

Measures evaluated twice
------------------------

A deck that ran its transient from a control section and also carried .meas lines printed every measure twice, and the second pass reported each param measure as failed. Decks with .meas now run their transient from a .tran line, and only the decks that write waveforms (pattern, read, wake) run tran from the control section, through .csparam for the stop time.

Sense-enable spread set by the SAE driver
-----------------------------------------

With the first SAE driver (three stages, the first a 0.30/0.15 um inverter driving a 1.2/0.6 um stage), 16 mismatch samples of the sense bench at ss gave a sigma of 26 ps on the cascade and 25 ps on the reference, a ratio near 1.0. Timing every stage showed that the first driver stage alone added 15.5 ps of sigma on both paths, because its small pull-up charged a large next stage from a slowly falling replica bitline. That spread does not shrink with the replica bitline, so it diluted the gain of the cascade. The driver now has five stages with a light second stage, and its first stage and INV1 have a 0.45 um pull-up. With the means matched, the same 16 samples gave 26 ps against 42.5 ps, a ratio of 0.61 (schematic, signoff sim of the sense bench at ss).

Operating point of the sense bench under mismatch
-------------------------------------------------

Some mismatch samples of the sense bench found no operating point, fell back to a transient operating point and then failed, because every bitcell and output latch of the bench is bistable. The bench now starts without an operating point from stored states on both nodes of every cell, clears the output latches with rst_n before the read, and times every measure from 1.2 ns on, after the start-up has settled.

Convergence during the supply ramp
----------------------------------

The full-macro benches then stopped with "timestep too small" on the supply node near the end of the VDD ramp, with a linear ramp over 2 ns and over 4 ns and with an exponential one. At the failure the sequencer had powered up in ON, its header_on flop had resolved late in the ramp, and the header was opening with VDDP at 0.75 V. A tolerance of 2e-4 got past it at about 1.4 times the CPU time, 1e-3 did not. Kit MIM decoupling capacitors were added on VDD (25 x 25 um) and VDDP (20 x 20 um), which the macro needs anyway for the VDDP drop at peak read current, and the KLU solver with a tolerance of 5e-4 passed the ramp at tt, ss and fs, but the pattern runs at ff and sf still failed at 2.0 ns and 2.4 ns. The benches now start with the supplies at their full value and the sequencer state set to OFF by initial conditions, which is the state that the required power-up (pd high while VDD ramps and for two edges) leaves, so the header opens only at the WAKE edge as in every later wake-up. The power-up from an unknown state is covered by the sequencer testbench on the synthesised netlist, not by a transistor run.

Mid-rail cells at ss and -40 C
------------------------------

With the defined OFF start, the pattern, read and wake runs at ss and -40 C still stopped with "timestep too small" at 4.75 ns, before the first clock edge. The operating point had left the 256 array cells at mid-rail, and at the slow cold corner they resolved together late enough to upset the step control. Every array cell now starts from a stored 0 (bench/array_state.spice, written by scripts/stimulus.py), and a 12 ns run of the same deck passed the point. Both storage nodes of every cell are set. The pattern bench writes every word before it reads it, so its starting data is never read, while the wake bench starts from the words it later reads back.

Replica bitcell current through the pass gate alone
---------------------------------------------------
The first replica and dummy cells tied their storage node q straight to VSS, so the replica current flowed through the pass gate alone, while an array cell's flows through its pass gate and pull-down in series. The replica then tracked the array differently over process, supply and temperature, and its mismatch was that of one device. The bitcell now has qb as a port as well, and every replica and dummy cell holds a hardwired 0 with qb tied to VDD, so the pull-down carries the replica current as in the array. At ss the nominal rwl1 to sae delay rose from 0.66 ns to 0.85 ns (schematic with estimated wire loads, ``signoff sim`` of the sense bench at ss with no mismatch).

First LVS of the drawn replica core
-----------------------------------
The first extraction shorted rpre_n to rbl1, rbl2 and rwl2. INV1 had been placed outside the precharge device of rbl2, so its output line to rwl2 crossed that device's gate strap. INV1 was moved next to the column.

DRC of the drawn replica core
-----------------------------
Magic's rules flagged a substrate tie under the minimum diffusion area, Metal2 pads at stacked vias under the minimum area, and well ties in the periphery closer than 0.24 um to the well edge. The tie was enlarged, the pads were made 0.38 um square and the well ties were pulled in by 0.3 um. The kit's KLayout deck then failed pSD.k (minimum pSD area 0.25 um2) at the bitcell substrate ties, which Magic had passed, and the tie was widened to 1.0 by 0.3 um.

Replica path slower once drawn
------------------------------
The extracted replica path from rwl1 to sae takes 1.04 ns at ss against 0.60 ns for the schematic without wire loads and about 0.85 ns with the estimated loads of 3 fF on each replica bitline and 1 fF on each replica wordline. Extraction gives 5.5 fF on rbl1, 6.6 fF on rbl2, 1.0 fF on rwl1 and 1.4 fF on rwl2, because the drawn bitcell does not share its bitline contact between mirrored rows. The conventional reference was matched again to the extracted cascade by its wire load (match_load 8.8 fF of cparasitic, later written as 9.68 fF of plain capacitance, the same load at ss; nominal ratio 1.001 at ss). The figures are from ``signoff run signoff/replica_core.toml`` and ``signoff sim`` of the sense bench at ss with no mismatch.

Enable pulses at the start of a cycle
-------------------------------------
In the first control the pulses were the AND of a delayed clock clkd (dlygate4sd1_1 and buf_1) with the registered access, and clkd rose before the registered rd fell, which came through a flip-flop and two and2 gates. The control bench on that control gave rwl_en swings of 0.56 (tt), 0.72 (ss), 0.52 (ff), 0.44 (sf) and 0.85 (fs) of the supply in the read-to-write, write-to-idle and write-to-pd windows. The access is now decoded ahead of its flip-flops, which a pulse after every falling edge clears, and the swings are below 0.006 of the supply at every corner (``signoff sim`` of the control bench, drawn core extracted).

Reference mean match with fast passives
---------------------------------------
At ss, 1.08 V and -40 C with bcs passives, the nominal sense bench of crossings/crossings.toml gave a mean sense-enable delay of the cascade over the reference of 1.087, and 1.070 at ff, 1.08 V and 125 C with bcs passives, against 1.001 at ss with wcs passives. The drawn core is simulated from its extraction, whose capacitors do not follow the cap corner, while the reference's wire loads were the kit's cparasitic, which scales by 0.9 at bcs and 1.1 at wcs. The reference's wires are now plain capacitors of their wcs value, which leaves every figure at ss unchanged, and the same runs give 1.001 (ss, bcs), 0.992 (ff, 1.08 V, 125 C), 0.995 (ff, wcs) and 1.013 (tt).

Supply ramp on transistors
--------------------------
The power-up bench ramps VDD and the driver supply from 0 V with pd high and no initial state. With a 10 ns ramp and the drawn core extracted it stopped with "timestep too small" on vdd at tt (9.0 ns) and at ss (14.1 ns). At tt the sequencer had already settled in OFF at 8 ns with VDDP below 40 mV, and a run stopped at 9.5 ns passed the point, so the failure lay in the step control and not in the circuit. A tolerance of 1e-4 did not help, while a largest step of 0.2 ns or a 40 ns ramp passed at tt. The bench now ramps over 40 ns and passes at tt, ff and fs. At ss and sf, both at -40 C, it still stops, at 42.7 ns and 35.7 ns. A probe at ss showed every array cell balanced at mid-rail (q and qb at 0.52 V with VDD at 1.08 V) at the end of the ramp, and all 256 starting to resolve at once at 42 ns, which is the failure of "Mid-rail cells at ss and -40 C" again. Neither a tolerance of 1e-4 nor a largest step of 0.2 ns got past it, and runs with mismatch (two samples each, so that the cells no longer resolve together) stopped earlier in the ramp. The power-up on transistors therefore stands at tt, ff and fs only, and signoff/pending lists the slow-n corners cold.

CPU time of the full-macro benches
----------------------------------
The first cut needed about 232 CPU minutes of ngspice for a CI run, most of it in six pattern runs. Almost all of that time is the evaluation of the PSP models (221 of 238 s in a read run at ss), so the Newton iteration count was compared for each solver setting, one run each on this machine, with the figure that the bench gives. The machine was shared with other runs, so the seconds varied by up to three times and are left out. The first group ran before the drawn core and the new control, the second on the final circuit.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Setting
     - Iterations
     - Figure
   * - read, ss, -40 C (first group)
     - gear, reltol 5e-4, 100 ps (as the first cut)
     - 10,249
     - access 2.8305 ns
   * - 
     - trapezoidal, 100 ps
     - 8,360
     - 2.8393 ns (+0.31 %)
   * - 
     - trapezoidal, 1 ns
     - 7,007
     - 2.8721 ns (+1.47 %)
   * - 
     - gear, 1 ns
     - 8,993
     - 2.8359 ns (+0.19 %)
   * - 
     - gear, reltol 1e-3, 100 ps
     - 8,272
     - 2.8709 ns (+1.43 %)
   * - 
     - gear, reltol 1e-3, 1 ns
     - 
     - timestep too small at 2.4 ns
   * - 
     - trapezoidal, 1 ns, trtol 10
     - 
     - timestep too small at 2.5 ns
   * - read, ff (first group)
     - gear, 100 ps
     - 10,670
     - access 1.0862 ns
   * - 
     - trapezoidal, 1 ns
     - 6,571
     - 1.1086 ns (+2.1 %)
   * - 
     - trapezoidal, 1 ns, xmu 0.4
     - 6,670
     - 1.0754 ns (-1.0 %)
   * - pattern, ss (first group)
     - gear, 100 ps
     - 60,840
     - 0 errors
   * - 
     - trapezoidal, 1 ns
     - 40,557
     - 0 errors
   * - 
     - trapezoidal, reltol 1e-3, 1 ns
     - 
     - timestep too small at 2.8 ns
   * - power, tt (first group)
     - gear, 100 ps
     - 14,444
     - 0.21712 mA, 0.020141 uA
   * - 
     - trapezoidal, 1 ns
     - 8,384
     - 0.21749 mA, 0.024866 uA (+23 %)
   * - read, ss, -40 C (final)
     - gear, 100 ps
     - 8,975
     - access 2.8582 ns
   * - 
     - gear, 1 ns
     - 7,986
     - 2.8510 ns (-0.25 %)
   * - 
     - gear, 1 ns, trtol 10
     - 
     - timestep too small at 37 ns
   * - 
     - gear, 1 ns, abstol 1e-10, vntol 1e-5
     - 7,690
     - a read returned wrong data
   * - wake, ss, -40 C (final)
     - gear, 100 ps
     - 32,066
     - 0 errors, wake 15.393 ns, first data 22.207 ns
   * - 
     - gear, 1 ns
     - 28,413
     - 0 errors, 15.392 ns, 22.206 ns
   * - power, tt (final)
     - gear, 100 ps
     - 13,056
     - 0.2324 mA, 0.020221 uA
   * - 
     - gear, 1 ns
     - 10,017
     - 0.22933 mA (-1.3 %), 0.019906 uA (-1.6 %)

The trapezoidal rule with 1 ns steps cut a third of the iterations, but on the final circuit the pattern run stopped with "timestep too small" on vdd at tt and 0.9 V (518 ns) and at ff and 0.9 V, and the same rule on the first group had stopped at ff (7.4 ns). It was dropped. The pattern, read and wake decks now take gear steps of up to 1 ns, and the power deck keeps 100 ps, because there the longer step moved both currents by more than 1 %.

A third group of settings ran on the read deck at tt and -40 C of commit 00adb73, with the drawn core extracted and the rest schematic (four runs at a time on an otherwise idle machine, ngspice ``rusage all``). It counts accepted and rejected time points as well, and shows where the iterations go: 1,571 accepted points and 478 rejected ones, about 4.3 Newton iterations a point, with model evaluation 93 % of the time (221.8 of 237.8 s).

.. list-table::
   :header-rows: 1

   * - Setting (gear, 1 ns, on the CI settings)
     - Iterations
     - Access
   * - reltol 5e-4 (as CI)
     - 8,875
     - 1.6547 ns
   * - trtol 10
     - 13,914
     - timestep too small
   * - trtol 14
     - 7,036
     - 1.6729 ns (+1.10 %)
   * - trtol 28
     - 
     - timestep too small at 56 ns
   * - chgtol 1e-13
     - 
     - timestep too small at 31 ns
   * - reltol 7e-4
     - 7,532
     - 1.6678 ns (+0.79 %)
   * - reltol 1e-3, trtol 3.5 (the same truncation tolerance, a looser Newton test)
     - 8,739
     - 1.6538 ns (-0.06 %)
   * - reltol 1e-3, trtol 5
     - 7,469
     - 1.6643 ns (+0.58 %)
   * - maxord 3 or 4
     - 8,875
     - 1.6547 ns (no effect)
   * - itl4 30
     - 8,875
     - 1.6547 ns (no effect)
   * - supply resistance 1 mOhm instead of 1 Ohm
     - 8,924
     - 
   * - 10 pF more on vdd
     - 8,891
     - 

A looser Newton test saves almost nothing, so the cost lies in the number of time points, which the truncation tolerance sets, and every setting that cut a tenth or more of the points moved access by 0.6 % or more at tt, and in the first group reltol 1e-3 had moved access at ss by 1.43 %. None was taken, since each would have to hold every figure within 1 % at its bench's worst corner. The supply node is not what limits the step.

Each mismatch sample of the sense bench at ss (sample 1 of the 200-sample run, drawn core extracted) took 11.4 s on an idle machine, of which 7.1 s is the transient and about 4 s is spent expanding the kit's device subcircuits with their mismatch parameters and parsing them. Steps of up to 50 ps instead of 20 ps made the sample slower (9.1 s, more rejected points) and moved the cascade delay by 0.8 %, and 100 ps gave no result. Stopping at 3.0 ns instead of 3.6 ns gave the same figures to every digit at ss, but at tt and 0.9 V sense-enable comes at 3.09 ns, so the stop stays.

The same read deck took 212 s of CPU with two runs at a time and 238 s with four. A CI run with two runs at a time (commit 7489c26, drawn core extracted, stopped once four pattern runs had ended) gave those runs 1,165 s (tt), 1,244 s (ss), 1,305 s (ff) and 1,335 s (sf) of analysis on an otherwise idle machine. The run of 4767f0d, eight at a time beside ``make crossings``, counted 1,452 to 1,660 s of analysis a pattern run and 0.82 CPU seconds for each second of analysis over the whole run, which puts its pattern runs near 1,190 to 1,360 s of CPU. Fewer runs at a time therefore saves little CPU, and CI keeps running one simulation a core.

First access after a wake at the first edge
-------------------------------------------
When the benches were shortened to wake the macro at the first clock edge, instead of after three edges with pd high, the first write was lost. The pattern run at ff read word 0 as 0x0000 (8 bits wrong, CI run of commit 1ec889a), and a read run at ss and -40 C found no dout crossing at its first read. A run at ff that saved the sequencer outputs showed the cause: the initial conditions set the outputs of the sequencer's flip-flops but not their inner nodes, so the sequencer did not start in OFF. Without pd edges it woke one edge late, and the first write arrived while WAKE still held the access registers cleared. With the old three pd edges the same run had started in ON and passed through DRAIN to OFF. Every stimulus now begins with two edges with pd high, which reach OFF from any state as the required power-up does, and wakes the macro at the third.

Macro read of the model bench at fs
-----------------------------------
The model bench's short full-macro read stopped at fs with "timestep too small" on vdd at 0.49 ns (``signoff sim`` of the model bench at fs, drawn core extracted, rest schematic). Its stimulus came from the same generator as the other full-macro benches, but the starting state of the array was left out, so all 256 cells began at mid-rail, which is the failure of "Mid-rail cells at ss and -40 C" again. The bench now writes the array state of its own sequence and includes it, as the pattern, read, wake and power benches do. The rerun at fs gave a transistor access of 2.140 ns against 2.079 ns from the model.

Model bitline differential above the supply
-------------------------------------------
The first model took the bitline differential at sense-enable as the cell current times the time from the wordline to sae over the bitline capacitance. At fs this gave 1,515 mV at 1.08 V, while the transistor read path gave 1,112 mV, because the bitline had reached VSS well before sae. The model now stops the differential at the supply, which gives 1,080 mV there. Near the offset, where a read can fail, the bitline is far from VSS and the linear form holds.

Planted logic fault not counted
-------------------------------
The planted fault sequencer_wake_ignores_pd was caught by the sequencer testbench (failures = 1 on the RTL), but the testbench ended with $fatal and tb/run_sequencer.sh exited 1, so signoff reported the row as not measured, which does not count as a catch. The testbenches now print their figures and finish, and the sequencer bench runs tb/run_sequencer.sh with --figures, which exits 0 after any simulation that finished so that the figures carry the verdict. A crash, a time-out or a missing figure still exits non-zero, and ``make sequencer-bench`` still fails on a failure count.

Flow on its own synthesis
-------------------------
The first flow let ORFS synthesise the RTL itself, so the layout that was timed was not the netlist that the transistor benches simulate. Given build/synth/sequencer.v instead, the detailed router stopped with DRT-0305, because the flip-flops' RESET_B pins are tied to a constant, which the router takes for a supply net. flow/run.sh now adds kit tie cells (sg13g2_tiehi) to a copy of that netlist, and ORFS places and routes it. ``signoff sim`` of the flow bench then gave a setup slack of 1.984 ns at the slow corner, a hold slack of 0.119 ns at the fast corner and no routing violation.

Sense amplifier offset four times its budget
--------------------------------------------
The plan sized the sense amplifier's input pair at 0.5 um2 for an offset sigma of at most 10 mV. The model bench's first offset run at tt gave 40.1 mV over 32 mismatch samples, and at ss eleven of the 32 amplifiers did not flip within the +-100 mV search, so the bench stopped. Two faults of the bench hid part of the picture. It fed both inputs at VDD - 0.1 V, while at sense-enable one bitline is still at VDD, and it read q at 1.2 ns, before slow amplifiers had resolved, so at ss an unresolved amplifier counted as a 0. With one input at VDD and q read at 3 ns the first design gave 48.7 mV at tt and 51.2 mV at ss. Runs with the mismatch of one device group at a time (scratch decks at tt) put 94 % of the variance in the cross-coupled NMOS pair N1 and N2 (0.5 x 0.13 um): with both gates starting at VDD the input pair works in triode, so the threshold mismatch of N1 and N2 reaches the input at full weight. The input pair is now 2.8 x 0.36 um, N1 and N2 12 x 0.25 um and P1 and P2 6 x 0.25 um, with the tail and reset devices unchanged so that the load on sae stays the same. The model bench then gave 7.65 to 8.26 mV over the five corners. The larger latch is slower: access at ss rose from 2.851 to 3.195 ns at -40 C and from 2.786 to 3.105 ns at 125 C (read bench, schematic with the drawn core extracted), within the specification's 4 ns, and the input pair adds about 2 fF to each bitline. The larger latch nodes also raised the supply current of back-to-back reads at tt from 0.232 to 0.395 mA (power bench, CI runs before and after), within the specification's 0.5 mA but with 21 % of margin left in place of 54 %.

The planted fault that draws one input device at 0.15 um moved the mean offset to -672 mV while the sigma stayed near 6 mV, so the sigma row could not catch it. A row on the mean (within 10 mV at ss) now does, since a systematic offset takes from the same 60 mV as the spread.

Wake run stopped after the sense amplifier resize
-------------------------------------------------
The first CI run after the sense amplifier was resized (commit 431d41e) stopped the wake run at ss and -40 C with "timestep too small" on vdd at 121.4 ns, between the long power-down case and the pulse case, with gear steps of up to 1 ns between the clock edges. The same deck had passed on the first sense amplifier. Three runs of the wake bench at ss and -40 C on that commit (one each, this machine) all passed: steps of up to 0.5 ns gave a wake-up of 15.391 ns and a first valid dout at 22.589 ns (825 s of analysis), steps of up to 0.2 ns gave 15.391 and 22.590 ns (840 s), and 1 ns with a tolerance of 2.5e-4 gave 15.383 and 22.574 ns (1,067 s), with no read error in any. The wake deck now takes steps of up to 0.5 ns, whose figures lie within 0.01 % of those with 0.2 ns.

Replica halves unequal after the redraw
---------------------------------------
In the first drawn core the SAE driver's input stage sat farthest from the column, so rbl2 carried 6.66 fF of extracted wiring against 5.51 fF on rbl1, and rwl2 to rbl2 took 0.237 ns against 0.192 ns for rwl1 to rbl1 at ss. The core was redrawn with INV1 and the first driver stage beside the column, each behind an identical strap with its precharge device, and the rest of the driver packed beside the second half. The extraction then gave 4.84 fF of wiring on rbl1 and 4.85 fF on rbl2, and the core's bench gave 7.39 and 7.40 fF on the idle bitlines at ss. The halves still differ in delay: rwl1 to rbl1 takes 0.179 ns and rwl2 to rbl2 0.211 ns at ss (ratio 1.18; 1.16 at tt and 1.13 at ff). With equal loads the difference comes from the wordline edge, because rwl1 is driven by a wordline driver and rwl2 by INV1 (0.45 um pull-up), whose slow edge turns the replica cell on later after its 50 % point. No fix is made yet. A stronger INV1 needs a change of the rbl_inverter schematic and a new match of the reference.

The redraw also made the cascade faster: rwl1 to sae fell from 1.042 to 1.008 ns at ss (``signoff run signoff/replica_core.toml``), and the nominal sense bench at ss gave a mean delay of the cascade over the conventional reference of 0.969 (``signoff sim`` of the sense bench at ss with no mismatch), outside the project's 1 % band, because the reference's wire load (match_load) was matched to the first drawn core. It must be matched again to the new extraction.

Main command on a clean clone
-----------------------------
On a clean clone with an empty home folder, ``make`` stopped at once. Its target built the netlists and the sequencer but not the drawn core, so ``signoff sim`` of the read bench found no build/layout/replica_core.gds. It would also have run the read at -40 and 125 C, the temperatures of the access row, in place of one read at typical. The main target now builds the drawn core too, runs the read bench once at tt, 1.2 V and 27 C and prints each read, the access time and whether every word read back right (scripts/write_read.py). .ci/run calls ``make`` on its clean clone before ``make test``, so a broken main command fails CI.

VDDP current of the power-down split at the start of the bench
--------------------------------------------------------------
The split bench gave -0.877 uA from the periphery into the header's VDDP pin at tt over 40 to 80 ns, 36 times its VDD total of 0.024 uA, and this current had been read as charge that the running clock pumps from the input drivers into VDDP. A copy of the deck that also wrote VDDP showed otherwise (``signoff sim`` of the power_split bench of crossings/crossings.toml at tt, commit 074cafe). The operating point had left the sequencer's flip-flops out of OFF, as in "First access after a wake at the first edge", so the header opened at the start and VDDP reached 1.198 V by 2 ns. The first edge closed it, and the window then caught the tail of the periphery's discharge through the VDDP pull-down, which fell to 0.425, 0.279 and 0.207 uA in the next three 40 ns windows. The same circuit with ammeters on the input pins and on the supply pins of the clock buffer solved its operating point in OFF. It kept VDDP within 1.8 mV of VSS and gave -0.5 nA from the periphery, and no input pin averaged more than 3 nA.

The power bench now prints the current that the input drivers' supply delivers in power-down (idd_in_pd_ua), with the output loads on a supply of their own, and that figure does not depend on how VDDP starts. Most of it is the clock driver charging its own and the clk pin's capacitance every cycle. The periphery clock is now gated on VDD by an AND gate whose enable, a sequencer output, changes only at falling edges, so that no edge reaches the collapsed domain in OFF. At tt idd_in_pd_ua went from 3.146 to 3.016 uA and idd_pd_ua from 0.0202 to 0.0175 uA (power bench, before and after the gate). The split bench still starts from whatever state its operating point gives, so its VDDP column is not a figure of the design.

Sense-enable at the whole bitline swing
---------------------------------------
With one replica cell a half, a 0.45 um INV1 pull-up and a five-stage SAE driver, rwl1 to sae took 1.008 ns at ss, 1.08 V and -40 C, of which the driver alone took about 0.46 ns, while a read cell brings the array bitline to a 100 mV differential within 0.1 ns of its wordline. The bitline was therefore fully discharged at sae at every corner (1,046 mV at ss and 1,252 mV at ff on the array loads of the drawn cell), and the replica path timed gate delays rather than cells. Design points were built as copies of the project with the core redrawn at each point (scripts/tradeoff.py), and the smallest nominal differential that kept the sigma ratio under 0.75 came from six replica cells a half, an INV1 of 1.2 um over 0.3 um that trips high on the falling replica bitline, and a three-stage driver skewed for the rising sae. The table of points is in the README. The reference now carries the same six replica cells, as the specification's reference does, and a match_load of its own.

Replica wordline ahead of the wordline
--------------------------------------
After the replica path was shortened, the read bench at ss and -40 C gave a bitline differential at sae of 228 to 246 mV on column 15, while the sense bench gave 467 mV at the same corner. In the macro, wl15 crossed half the supply 0.20 ns after rwl1 (1.472 against 1.271 ns after the clock edge). wl_en drives four low predecode gates, each low predecode line four wordline drivers, and each wordline 16 cells and 14 fF of wire, while rwl_en drove one gate, that gate one driver, and rwl1 six replica cells and the core's wiring. The sense bench had hidden this by driving word 0 and rwl1 through one gate and one driver each. With a 1 ns replica path the 0.2 ns had cost nothing visible. The replica wordline path (spice/replica_wordline.spice) now carries the loads of a decoded wordline: rwl_en comes from an and2_2 as wl_en does, with three dummy predecode gates and 4 fF, its predecode line has three dummy wordline drivers and 4 fF, and rwl1 carries 17 fF so that its load equals an array wordline's. The sense and model decks drive word 0 through the decoder. In the sense bench wl0 now crosses half the supply 10 ps before rwl1 (36 ps after it before), and the nominal differential at ss rose from 467 to 578 mV, 0.535 of the supply.

Operating point of the sense bench in a mismatch sample
-------------------------------------------------------
Once the sense bench started from an operating point instead of initial conditions, one of 200 mismatch samples at ss stopped at two design points of the trade-off (sample 25 with two replica cells a half, sample 48 with three): gmin and source stepping failed and the transient operating point ended in "timestep too small" on pre_n. The bench now gives ngspice guesses for the control nets (low) and the bitlines (at the supply) with .nodeset. The same samples then converged, and the nominal figures at ss were unchanged in every printed digit (dv_mv 467.08, sae_delay_ratio 1.0014, one run each before and after). Because the operating point leaves nothing to settle, the read now starts 0.4 ns earlier and the run ends at 2.8 ns in place of 3.6 ns, which also left every printed figure at ss and at 0.9 V unchanged. At ss and 0.9 V, outside the rows, sae now fires after 2.8 ns, so that case gives no figure.

Read run stopped at one design point
------------------------------------
The read bench at ss and -40 C stopped at 4.23 ns with "timestep too small" on vdd for the design point with four replica cells a half and the three-stage driver, while the points with two, three and six cells finished. It was not traced, since the chosen point is another. The trade-off table says that the run stopped.

Systematic offset of the smaller sense amplifier
------------------------------------------------
The first cut of the resize for a wider bitline differential had N1 and N2 at 5.2 x 0.375 um, P1 and P2 at 2.4 x 0.375 um and the input pair at 2.2 x 0.36 um. At ss the offset search of the model bench gave 8.66 mV of sigma and a mean of 1.1 mV, but at tt it gave 9.31 mV and a mean of 8.2 mV, close to both limits (scratch runs of the search with the model bench's seed, inputs floating on held columns). The same search without mismatch placed the systematic offset between about 2 mV at ss and 13 mV at ff. It comes from the output latch. While q is low, qn = nand(outp, q, rst_n) stays high whatever outp does, so outp sees only a fixed gate load. q = nand(outm, qn) swings as soon as outm falls, and its Miller charge holds outm back. The smaller latch nodes let this asymmetry weigh more than before. With SN1 at 0.18 um in place of 0.3 um the systematic offset lies between -3 and +3.5 mV at the five corners. The offset sigma at tt came out 0.6 to 1 mV above ss for both sizes searched at both corners, and runs with a larger latch at tt showed that the latch pairs set more of the variance there than at ss, so N1 and N2 went up to 6.6 x 0.375 um and P1 and P2 to 3 x 0.375 um.

The first cut also stopped the model bench at ss in its full-macro read, with "timestep too small" on vdd at 4.0 ns of the power-up, which the earlier sense amplifier passed. With the final sizes the same deck ran to its end (203 s).

Start-up of the full-macro runs at ss with steps of 1 ns
--------------------------------------------------------
With the final replica path and sense amplifier, the read bench at ss and -40 C stopped at 4.18 ns with "timestep too small" on vdd, and so did the model bench's macro read at ss, at the same time. A run of the read deck that saved every node up to 4.1 ns showed the cause: the operating point leaves the periphery's registers, latches and sense amplifier outputs near mid-rail, and they resolve together between 3 and 4.2 ns while the solver took steps of 0.2 to 0.3 ns. The same deck with steps of up to 0.5 ns ran to its end (access 2.917 ns, one run, 264 s of analysis under load), as the wake bench has since its own stop of this kind. The read, pattern and model benches' macro reads now take steps of up to 0.5 ns. No run with 1 ns finished on this design, so the two settings could not be compared on it.

Operating point of the sense bench in the CI run
------------------------------------------------
The CI run of commit c6ab78f stopped one of the 200 samples at ss (sample 10) in its operating point, although the guesses of the bench were in place and two other design points had passed with them. "trouble with node xdrv_pre.net1" closed gmin and source stepping. With shunts of 1 Tohm from every node to ground (rshunt), which leak 1 pA a node, the sample converged, and all 200 samples of the final design at ss passed (one run on this machine). The operating point takes about half of a sample's CPU time: 587 of 1,221 Newton iterations in sample 5, by dynamic gmin stepping after direct iteration fails. Guesses for the 32 sense amplifiers' internal nodes, more iterations, a larger gmin and guesses in place of the cells' initial conditions did not let direct iteration converge (scratch runs of sample 5), and the last one flipped a cell.

The same CI run also let the planted fault sense_amp_input_narrow time out. With the offset far outside the first search, the model bench runs a wide search of 8 more runs before its macro read, and the whole took more than its 10 minutes while the other faults ran beside it. The model bench may now take 20 minutes.

Operating points by gmin stepping
---------------------------------
The CI run of commit c6ab78f counted 283.3 CPU minutes, of which the sense bench took 3,004 s against 1,428 s in the run of f5fe19c. In sample 1 of the sense bench at ss (one run on this machine, ``.option acct``) the operating point took 770 of 1,406 Newton iterations by dynamic gmin stepping, and the whole analysis 21.3 s. The full-macro decks have the same trouble: the operating point of the read deck at ss and -40 C alone took about 100 s by gmin stepping, and 94 s at tt. In each case direct iteration fails on the nodes that only leakage sets: the tail and latch stacks of the sense amplifiers and the stacks of the and gates under a low enable in the sense bench, and in the macro also the collapsed periphery of OFF. Guesses for some of them did not help: the 32 sense amplifiers' stacks alone, the and gates' stacks alone, or both with rounded values, still took gmin stepping, and so did a larger gmin, smaller shunts (1 Gohm down to 100 Mohm), more direct iterations, source stepping and a larger gmin factor (scratch runs of sample 1). The transient operating point (``optran``) halved the analysis but moved the differential by 0.14 % and the mean ratio by 0.09 %, because it leaves the leakage-set nodes where 1 ns of settling puts them.

Guesses for every node, taken from the nominal operating point at ss and written in shares of the supply, let direct iteration converge in about 20 iterations at every corner and in every mismatch sample tried, to the same solution: the sense bench's sample 1 took 8.9 s of analysis in place of 21.3 s, with dv_mv 541.683 against 541.681 and the same mean ratio to every printed digit, and the nominal runs at the five corners and at 0.9 V gave the same figures as before to every printed digit. scripts/op_guess.py writes them (bench/sense_op.spice, ``make op-guesses``) and the sense deck includes them. They leave out the nodes inside the drawn core: a guess for a node that a netlist lacks stops ngspice with a syntax error, which the first CI run with guesses (commit 51953e3) met in the planted fault replica_cells_lost, whose core lacks some of the extracted nodes. Without the core's nodes the fault is caught again (dv_of_supply 0.680 at tt, ``signoff sim`` of the sense bench on a patched copy).

The same guesses in the full-macro benches were tried three times and dropped. The macro's start is fragile at ss and -40 C: the operating point holds the sequencer's outputs in OFF by initial conditions while its flip-flops' inner nodes sit in another state, so the header opens at once and the periphery powers up in the first 4 ns with every register balanced, the start-up of "Start-up of the full-macro runs at ss with steps of 1 ns". Guesses rounded to three digits, taken from the read bench, stopped the read and wake runs at ss and -40 C with "timestep too small" on vdd at 4.18 and 4.19 ns. With six digits the pattern run passed its start-up at ss, and the read and power runs and the model's read passed and gave the same figures as without guesses (read access 2.91671 ns at ss and -40 C both times, power bench 0.35968 mA and 0.017713 uA at tt both times, model access error 8.669 % at ss), and the read run took 291 s of analysis against 416 s; the wake run needed guesses from its own operating point, with which it gave the same wake-up (15.433 ns), first valid dout (22.191 ns) and error count (0) as before, while the read bench's stopped it at 4.19 ns even with steps of up to 0.2 ns. With the guesses of the drawn core left out, as the planted fault needs, the read, wake and pattern runs at ss stopped at the same point again. A start that depends on the sixth digit of a guess is no basis for CI, so the full-macro benches solve their operating points by gmin stepping as before. A start of the sequencer in OFF with its inner nodes set would remove the fragility.

It was built after a fourth attempt met the same stop. Dynamic gmin stepping that divides gmin by 100 a step in place of 10, entered at once without the 100 direct iterations that always fail here (``.option noopiter gminfactor=100``), solved the operating point of the pattern deck at ss and -40 C in 306 Newton iterations in place of 486, to the same node voltages within 1 uV (op-only runs side by side on this machine; a factor of 1,000 took 464, and source stepping failed). In the read, wake and pattern runs at ss and -40 C that microvolt stopped the start again, at 4.18 and 4.38 ns, with "timestep too small" on vdd (``signoff sim``, 2026-12-25). The cause is the one named above: the flip-flops of the sequencer whose reset is tied off (header_on, a, i and pd_prev) had their outputs set to 0 but not their latches. bench/macro.spice now sets their inner nodes too, as OFF holds them: the sequencer's clock is held high while pd is high, so each holds its master latch (net6 high, net4 low) and passes it to its output through the slave (net5 low, net1 and net2 high); the other two are held in reset by a and header_on at 0. scripts/sequencer_spice.py names each flip-flop after its output net so that the names stay when synthesis reorders cells, and tests/test_macro_start.py fails when a flip-flop without reset has no inner node set or a set node does not exist, since ngspice only warns about an initial condition on a missing node. With the faster gmin stepping and the consistent start, the read run at ss and -40 C passed, with access 2.91677 ns against 2.91671 ns before (alone on the machine, 366 s of analysis). Then, with ``signoff sim`` on this design (2026-12-25, six runs side by side, drawn core extracted, the rest schematic, and the model bench's real-number model on its own transistor parameters): the read bench gave access 2.91677 ns at ss and -40 C and 2.8935 ns at 125 C (2.9167 and 2.8935 in the CI run of 51953e3); the wake bench wake-up 15.433 and 15.402 ns, first valid dout 22.192 and 22.146 ns and no error in 368 reads at each end (15.433 ns and 22.191 ns before); the power bench 0.35947 mA reading and 0.017721 uA in power-down at tt (0.35968 and 0.017713 before, -0.06 and +0.05 %); the model bench at ss access error 8.6677 % (8.669 before), offsets -3.61 and 8.21 mV, read_fail_log10_upper -5.52; and ``make write-read`` 1.785 ns with 4 of 4 reads right, as before. The pattern bench read all 512 bits right at ss and at tt and 0.9 V (2,318 and 2,017 s of analysis, beside the runs above). In the CI run of commit dacf48d, against that of 51953e3, the rows' figures moved by 0.06 % at most (access 2.91677 against 2.91671 ns, read current 0.359469 against 0.359682 mA, power-down current 0.0177207 against 0.0177128 uA, model agreement 8.66773 against 8.66851 %) and the others not at all; the model bench's transistor read at sf moved most, 2.127 ns against 2.133 ns (-0.3 %, with the access error 7.29 % both times); the pattern runs read all 512 bits right at every corner and at 0.9 V.

CPU time of the CI run of commit 51953e3
----------------------------------------
The CI run of commit 51953e3, with guesses in the sense and full-macro benches, counted 433.6 CPU minutes and ended SIGNOFF FAIL: the pattern run at ss passed the bench's 40-minute limit, and two planted faults were not caught (replica_cells_lost by the syntax error above, sense_amp_input_narrow because the model bench passed its 20 minutes). Every full-macro run took 1.5 to 1.7 times its time in the runs of f5fe19c and c6ab78f (pattern 2,190 to 2,327 s of analysis against 1,355 to 1,517 s, the wake runs 1,211 and 1,094 s against about 730 s, the read runs 402 and 393 s), while the read run with guesses had taken 291 s against 416 s without them side by side. The machine was slower that day: sample 1 of the sense bench, the same deck, took 21.3 s of analysis at 06:37 against 11.3 s at about 05:00, and from its 51st minute the run shared the machine with ``make sense-long`` at low priority. The pattern bench may now take 60 minutes and the model bench 30. Neither change, nor the removal of the macro guesses, has run in CI yet. Outside CI, the model bench at ss on a copy with the planted fault sense_amp_input_narrow took 21 minutes beside one other run and caught the fault (sense_offset_mean -387 mV against at most 10 mV in magnitude), and the sense bench at tt on a copy with replica_cells_lost caught that one (dv_of_supply 0.680 against at most 0.65), both with ``signoff sim`` on commit 1fbe558. The pattern run at ss, without guesses and alone on the machine but for the fault run above, read all 512 bits right and took about 44 minutes of wall time, which the 40-minute limit would again have stopped.

CPU time of the CI run of commit dacf48d
----------------------------------------
The CI run of commit dacf48d, the first with the full-macro start in OFF and the faster gmin stepping, ended SIGNOFF PASS on both configurations with every planted fault caught, and counted 418.5 CPU minutes against a budget of 255. The cause is partly the machine: the read deck at ss and -40 C took 447 s of analysis in this run against 305 s in the run of f5fe19c, both beside seven other runs, and 366 s alone the same afternoon, and the six pattern runs took 12,601 s against 8,770 s. It is partly the design's benches: the model bench took 2,973 s against 1,272 s in f5fe19c, since it now measures the sense amplifier's offset with its inputs floating on array columns (eight bisection runs of 32 amplifiers and 32 held columns a corner, about 280 s a corner in this run), the control bench 275 s against about 120 s, and the planted fault sense_amp_input_narrow reruns the model bench at ss (764 s). Scaled by the pattern runs' ratio, 1.44, the total would be about 290 CPU minutes at the earlier speed, which is an estimate and still above the budget. The pattern runs remain 210 of the 418.5 minutes; their cost follows the clock edges of 69 cycles (140 to 180 time points a 10 ns cycle at ss), and the settings that cut it (trapezoidal rule, looser tolerances, longer steps) failed to converge or moved figures by more than 1 % ("CPU time of the full-macro benches"). ci_cpu_time stays in signoff/pending.

Held cells of the offset search
-------------------------------
The model bench's offset search floats each sense amplifier's inputs on a column of the array whose cells hold their data on the supplies. Each held cell still carried its four latch transistors, which then lie between ideal sources and load no floating node, so 32 held columns made the search deck as large as the macro: at ss one of its eight runs took 61 s, 21 s of it in reading and expanding the mismatch netlist (scratch run of the last step of the CI run of commit 8d1265b, ``rusage all``). The held column now keeps only the bitcell's two access transistors, taken from the netlisted bitcell, and the same deck took 27 s side by side. Without mismatch the two decks gave every amplifier output equal to every printed digit. With mismatch the access transistors draw other values, since the latch transistors no longer draw before them, while the amplifiers, which come first in the deck, draw the same; 12 of the 32 offsets at tt moved by one bisection step (0.78 mV), six up and six down. In the CI run of commit 4e44843 (sense amplifier and column schematics, model bench) the offset sigma is 8.738 mV at tt, 8.111 at ss, 9.075 at ff, 8.224 at sf and 9.050 at fs, against 8.879, 8.210, 9.120, 8.231 and 9.059 mV in the CI run of 8d1265b, and the mean is 0.073, -3.613, 2.026, -1.782 and 0.854 mV against 0.073, -3.613, 1.953, -1.709 and 0.806 mV; every other figure of the run is unchanged, the model's access error among them, and the model bench took 1,584 s of analysis at the five corners against 2,341 s.

Pattern run settings after the start in OFF
-------------------------------------------
The pattern runs' settings were tried once more on the design with the start in OFF (scratch copies of the CI decks of 8d1265b, drawn core extracted, the rest schematic, six to eight runs side by side). The ngspice default reltol of 1e-3 cut the iterations at fs from 55,844 to 42,661 and read all 512 bits right at ff, sf and fs, but stopped with "timestep too small" on vdd at ss (29 ns with steps of up to 1 ns, 51 ns with 0.5 ns), at tt and 0.9 V (28 ns) and at tt (521 ns). Steps of up to 1 ns at reltol 5e-4 saved 1.2 % of the iterations at ss (60,777 against 61,513) and 1.4 % in the read run at ss and -40 C (9,338 against 9,473, access 2.9164 against 2.91677 ns), so neither was taken.

CPU time of the CI run of commit 4e44843
----------------------------------------
The CI run of commit 4e44843, with the held cells of the offset search reduced to their access transistors, ended SIGNOFF PASS on both configurations with every planted fault caught, and counted 395.7 CPU minutes in 71 minutes of wall time against a budget of 255, 22.8 minutes less than the run of dacf48d on the same day. On two cores that is about 200 minutes of wall time, past the 120 minutes of a CI run. The cause is the cost of the full-macro runs on this machine, and no fix has been found that keeps every figure within 1 %. The six pattern runs took 12,774 s of the run's analysis, 213 minutes and more than half of the whole, and the read deck at ss and -40 C took 426 s against 305 s in the run of f5fe19c and 323 s alone on the machine the same day. ci_cpu_time stays in signoff/pending.

Decided sense amplifier too slow
--------------------------------
The first amplifier whose done and output latch wait for a decided latch kept the core of the design before it (P 3 x 0.375, N 6.6 x 0.375, input 2.2 x 0.36 um) and added low-trip inverters on outm and outp whose outputs, gated by each other's complement, set the latch and raise done. In a bench of the sense row with VDDP from a source and 400 mV on the floating bitlines at ss, 1.08 V and -40 C, sae to done took 545 to 660 ps, against 300 to 330 ps for done from the common-mode fall of the design before. The inverters' 0.15 to 0.6 um PMOS raised their outputs slowly once outm fell below their trip, and the core's long channels made the last 0.3 V of the loser's fall slow. Three other detectors were tried in the same bench: a PMOS whose source is the other output, which conducts only when the outputs differ by a threshold (490 to 497 ps), and a precharged node that an NMOS from one output to the other discharges (439 to 461 ps, but an offset sigma of 11.0 to 11.2 mV at ff over 64 samples, against 7.8 mV, because the NMOS joins the two outputs while sae rises). The chosen amplifier has a core of short channels (P 4 x 0.2, N 6 x 0.2, input 4 x 0.2 um, tail 3 um) and the low-trip inverters at 0.9 / 1.8 um. In the same bench it takes 435 ps at 600 mV with a 160 um header, and in the read at ss and -40 C 473 ps (``signoff sim`` of the read bench, ss, 1.08 V, -40 C).

The design of the timed build stayed inside the offset row only in its 32 samples: the model bench's search over 256 samples gave 10.00 mV at ff for it, and the first cuts of the decided amplifier, rated on 64 samples, came out 12 % higher over 128 (7.83 against 8.80 mV at ff for the chosen core). The offset was split by making one pair four times larger in area at a time (128 samples at ff): the input pair carries about 7.0 mV of the 8.8, the cross-coupled NMOS about 4.5 and the PMOS nothing measurable. A larger input pair raises the kickback, which is at 488 mV against the 540 mV row at ff, and a larger NMOS pair (8 x 0.2 um, 8.33 mV) slowed the read's done to 0.500 ns at ss and raised the row's current to 214 uA at tt, past both rows, so the chosen sizes stand.

Minimum-width NMOS stops the macro runs
---------------------------------------
The first cut of the decided amplifier used 0.15 um NMOS in the inverters that give imn and ipn. The read bench at ss and -40 C then stopped with "timestep too small" on vdd, at 28.6 ns in the wake-up, when the 16 amplifiers reset after sae, which fires on the discharged replica bitlines while VDDP ramps, and at 73 to 74 ns after the reset of a read. The same amplifier with those NMOS at 0.22 or 0.3 um ran to the end, and so did one with only the low-trip inverters added to the amplifier before it (scratch copies of the read deck at ss and -40 C, one change each). No device of the amplifier is narrower than 0.3 um now.

Slow wordline stop
------------------
The first stop line took sae through a kit inv_2 to the third input of the 17 wordline drivers' nand, with that input at the ground end of the NMOS stack. In the read at ss and -40 C the wordline still fell 0.5 ns after sae: the inv_2 took 0.3 ns to pull sae_n down through 17 gates and 10 fF of wire, and when sae_n fell the nand's PMOS had to charge the two inner nodes of the stack as well as wlb. An inv_4 brought sae_n down in 0.13 ns, and with the stop input next to wlb the wordline fell to 50 % 0.34 ns after sae; the driver's last NMOS, 0.8 um, then took another 0.13 ns to bring the wordline from 90 % to 10 %, which 1.6 um shortens. With the three changes sae to the wordline at 10 % is 0.38 ns at ss and -40 C, against 0.89 ns before (read bench, scratch runs of each step).

VDDP sag of the larger amplifier
--------------------------------
With the 40 um header, the decided amplifier of 5 / 10 / 5 um pulled VDDP to 0.93 V during the decision in the sense row's bench at ss (130 mV, 12 % of the supply) and 0.95 V in the read, where its done then took 600 ps. A header of 120 um held the read at ss to 50 mV and 470 ps, but left 83 mV (6.3 %) at ff and 70 to 75 mV at tt, and four times the VDDP decoupling (40 x 40 um of MIM capacitor) took only 4 to 5 mV off, because the drop lasts as long as the decision and the header carries it. The header is 160 um in 32 fingers, and the read bench gives 3.4 % at ss and -40 C and 4.5 % at ff, under the project's row of 5 %.

Operating point of the macro with the decided amplifier
-------------------------------------------------------
With the decided amplifier and the control's nand2b, the read deck at ss and -40 C found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, on the collapsed periphery of OFF. The same deck with the amplifier before it, or with the control's o21ai in place of the nand2b, found one, and the header's width and the decoupling made no difference (scratch runs of the operating point alone). A shunt of 1 Tohm on every node (``.option rshunt=1e12``, as the sense bench has) let gmin stepping finish, and bench/macro.spice now sets it. It adds about 1 pA a volt on each node: the power bench at tt gives 0.0303 uA in power-down and 0.40289 mA in reads with it, against 0.0291 uA and 0.40276 mA without it (one run each, this machine).

Wake-up at sf with the node shunts
----------------------------------
With the shunts of 1 Tohm in place, the model bench's macro read at sf, 1.08 V and -40 C stopped with "timestep too small" on vdd at 27.21 ns, in the wake-up: VDDP was rising through 0.88 V, sae rose with it from the replica bitlines that OFF leaves discharged, and the 16 sense amplifiers regenerated together (model bench at the five corners on this machine; the other four corners ran to the end). Scratch copies of that deck, one run each up to 28.5 ns, ran through the wake-up without the shunts (59 s of analysis), with steps of up to 0.1 ns (50 s), 0.2 ns (43 s) or 0.25 ns (42 s), or with trtol=1 (61 s), and stopped at the same point with itl4=100. A full sign-off run with steps of up to 0.25 ns then stopped the pattern run at ss and -40 C at 27.48 ns, in the same wake-up. Copies of the pattern decks at the five corners and at tt and 0.9 V, and of the read deck at ss and -40 C, run to 36 ns (one run each), passed the wake-up at every one with steps of up to 0.1 ns and the shunts (62 to 79 s of analysis), while without the shunts the pattern and read decks at ss and -40 C found no operating point again, although the other corners passed with 0.5 and 0.25 ns. The shunts stay, and the read, pattern and wake decks and the model's macro read take steps of up to 0.1 ns between the clock edges in place of 0.5 ns.

CPU time of the CI run of commit c30db7c
----------------------------------------
The CI run of commit c30db7c, the first with the decided sense amplifier and the wordline stop, ended SIGNOFF FAIL on its spec group after 5,285 s (88 minutes) of wall time and counted 415.1 CPU minutes, against 42.5 minutes and 225.1 CPU minutes for the run of 397ef7e. Its planted faults, which run beside the spec group, took 1,560 s. The model bench then searched the 128 offsets of a corner in one deck of 128 amplifiers, whose runs took about ten times the analysis of a deck of 32, because every amplifier decides at its own time and the solver's steps follow all of them; the search now runs four decks of 32, each from a seed of its own, and the model bench took 13 to 16 minutes a corner with the five corners side by side on this machine. The part of the CI log on record does not name the failing item; the model bench at sf stopped in the wake-up on this machine (the note "Wake-up at sf with the node shunts").

Sign-off time of a run of commit 977b707
----------------------------------------
A run of .ci/run on a clean clone of commit 977b707 (this machine, empty HOME) met all 40 spec items in 2,991 s of its sign-off and then entered the planted faults, which signoff runs after the spec group, each with one core (8 cores over 5 faults). There the model bench at ss under sense_amp_input_narrow searched its four offset decks one after another, with eight more wide steps each, about 25 minutes on its own by the runs before, so the run would have ended past 70 minutes; it was stopped in the faults. In the spec group the model bench's five corners, about 15 minutes each, held five of the eight run threads from the 29th minute, and the read runs of the project's VDDP rows at tt, ff, sf and fs started only in the 44th. The model bench now runs its block runs, its four offset decks and its macro read side by side, one ngspice each: at ss it took 6.1 minutes of wall time with that CI run beside it, against about 15, and gave the same figures to every printed digit. An offset beyond the first range, which fails the offset rows by far, is now placed in four wide steps in place of eight.

Sign-off time of a run of commit 4f384ad
----------------------------------------
With the model bench's runs side by side, a run of .ci/run on a clean clone of commit 4f384ad (this machine, empty HOME) ended SIGNOFF PASS on both configurations with all six planted faults caught, in 60 minutes and 3 seconds of wall time and 427.5 CPU minutes, with the pattern run at ss at 1,811 s of analysis. The planted faults took 295 s in place of about 25 minutes, but the spec group took 3,292 s against 2,991 s in the run of 977b707: from the 31st minute the five model corners ran about 30 ngspice processes beside the two wake runs, the longest runs of the group, which then took 24 minutes where they had taken 15. Two changes followed. The model bench's runs now start at a lower priority (nice 10), so that they take the cores that the other benches' runs leave. Its offset decks hold 16 amplifiers in place of 32, eight decks side by side, since a deck's analysis grows faster than its size (two decks of 16 took 161 s against 238 s for one of 32 at ss, side by side with other runs), and the bisection takes seven steps in place of eight, 1.56 mV in place of 0.78 mV between the last bounds, against a sigma near 8 mV. A sample at 2 ns in place of 3 ns was tried and dropped: it saved about 40 % of a deck's analysis, but left five amplifiers undecided at the sample and moved six of the 32 offsets at ss by one step, five of them up (one deck of 32 at ss, eight steps, both sample times side by side). The new decks draw other samples: the offset sigma is 7.58 to 8.36 mV over the five corners, with bounds of 8.46 to 9.33 mV, against 7.49 to 8.13 and 8.36 to 9.08 mV (model bench at the five corners side by side on this machine, 543 s of wall time and 67 CPU minutes). The run of .ci/run on a clean clone of commit 33303c4, with both changes, ended SIGNOFF PASS on both configurations in 53 minutes and 42 seconds and 407.2 CPU minutes, with the pattern run at ss at 1,951 s: the spec group took 2,987 s, the wake runs 904 and 812 s of analysis, and the planted faults 220 s.
