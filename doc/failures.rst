Design failures
===============

Each entry is a failure met while the first cut was built and simulated, with its cause and the fix that was made.

Transient stalls at power-up
----------------------------

The first full-macro read run at tt stopped after 2.5 ns with "timestep too small" on the supply node, after 164 s of CPU. The operating point had been solved with VDD already at 1.2 V, which left the sequencer flops at mid-rail (0.5 V on a, i and header_on). The header was then half on while the VDDP pull-down was also on, and the simulator could not resolve the crowbar. The benches now ramp VDD and the driver supply from 0 V over 2 ns with pd high, which is the power-up that the macro defines, so every flop starts from a real power-up and the sequencer reaches OFF after two edges.

Measures evaluated twice
------------------------

A deck that ran its transient from a control section and also carried .meas lines printed every measure twice, and the second pass reported each param measure as failed. Decks with .meas now run their transient from a .tran line, and only the decks that write waveforms (pattern, read, wake) run tran from the control section, through .csparam for the stop time.
