Design failures
===============

Each entry is a failure met while the first cut was built and simulated, with its cause and the fix that was made.

Transient stalls at power-up
----------------------------

The first full-macro read run at tt stopped after 2.5 ns with "timestep too small" on the supply node, after 164 s of CPU. The operating point had been solved with VDD already at 1.2 V, which left the sequencer flops at mid-rail (0.5 V on a, i and header_on). The header was then half on while the VDDP pull-down was also on, and the simulator could not resolve the crowbar. The benches now ramp VDD and the driver supply from 0 V over 2 ns with pd high, which is the power-up that the macro defines, so every flop starts from a real power-up and the sequencer reaches OFF after two edges.

Measures evaluated twice
------------------------

A deck that ran its transient from a control section and also carried .meas lines printed every measure twice, and the second pass reported each param measure as failed. Decks with .meas now run their transient from a .tran line, and only the decks that write waveforms (pattern, read, wake) run tran from the control section, through .csparam for the stop time.

Sense-enable spread set by the SAE driver
-----------------------------------------

With the first SAE driver (three stages, the first a 0.30/0.15 um inverter driving a 1.2/0.6 um stage), 16 mismatch samples of the sense bench at ss gave a sigma of 26 ps on the cascade and 25 ps on the reference, a ratio near 1.0. Timing every stage showed that the first driver stage alone added 15.5 ps of sigma on both paths, because its small pull-up charged a large next stage from a slowly falling replica bitline. That spread does not shrink with the replica bitline, so it diluted the gain of the cascade. The driver now has five stages with a light second stage, and its first stage and INV1 have a 0.45 um pull-up. With the means matched, the same 16 samples gave 26 ps against 42.5 ps, a ratio of 0.61 (schematic, signoff sim of the sense bench at ss).

Operating point of the sense bench under mismatch
-------------------------------------------------

Some mismatch samples of the sense bench found no operating point, fell back to a transient operating point and then failed, because every bitcell and output latch of the bench is bistable. The bench now starts without an operating point from stored states on both nodes of every cell, clears the output latches with rst_n before the read, and times every measure from 1.2 ns on, after the start-up has settled.

Convergence at the end of the supply ramp
-----------------------------------------

The full-macro benches at tt stopped with "timestep too small" on the supply node just as the VDD ramp ended, with a linear ramp over 2 ns, over 4 ns and with an exponential one, while a tolerance of 1e-4 got past it at 2.4 times the CPU time. The supply pin had no capacitance of its own behind the 1 ohm feed. The top level now carries kit MIM decoupling capacitors on VDD (25 x 25 um) and on VDDP (20 x 20 um), which a macro needs anyway for the VDDP drop at peak read current, and the run passes the ramp.
