Design failures
===============

Each entry is a failure met while the first cut was built and simulated, with its cause and the fix that was made. Every figure here comes from a schematic run (ngspice on the netlisted leaf cells and the hand-written upper levels) of the bench that the entry names, made on this machine while the first cut was built, not from CI.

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

With the defined OFF start, the pattern, read and wake runs at ss and -40 C still stopped with "timestep too small" at 4.75 ns, before the first clock edge. The operating point had left the 256 array cells at mid-rail, and at the slow cold corner they resolved together late enough to upset the step control. Every array cell now starts from a stored 0 (bench/array_state.spice, written by scripts/stimulus.py), and a 12 ns run of the same deck passed the point. The patterns write every word before they read it, so the starting data is never read.
