* initial conditions of OFF for the macro's sequencer, included by the
* full-macro benches (instance xdut)

* The macro starts in OFF: pd high, every sequencer flip-flop at 0, the
* header off and the periphery discharged. With pd high the sequencer's clock
* is held high (stop), so the flip-flops on it hold their master latch (net6
* high, net4 low) and pass it through the slave (net5 low, net1 and net2
* high); those on its inverse are held in reset by a and header_on at 0. With
* the outputs alone set, the flip-flops settled in another state and the
* periphery powered up in the first 4 ns, a start that failed at ss and -40 C
* (doc/failures.rst, "Operating points by gmin stepping"). Every stimulus
* still begins with two pd edges, which reach OFF from any state as the
* required power-up does; no bench ramps VDD, since the ramp fails to converge
* at the slow corners when cold. scripts/sequencer_spice.py names each
* flip-flop after its output, and tests/test_macro_start.py checks the names.
.ic v(xdut.header_on)=0 v(xdut.xseq.a)=0 v(xdut.xseq.i)=0 v(xdut.xseq.n)=0 v(xdut.xseq.pd_prev)=0
.ic v(xdut.xseq.xff_header_on.net6)={vdd} v(xdut.xseq.xff_header_on.net4)=0
+ v(xdut.xseq.xff_header_on.net5)=0 v(xdut.xseq.xff_header_on.net2)={vdd} v(xdut.xseq.xff_header_on.net1)={vdd}
.ic v(xdut.xseq.xff_a.net6)={vdd} v(xdut.xseq.xff_a.net4)=0
+ v(xdut.xseq.xff_a.net5)=0 v(xdut.xseq.xff_a.net2)={vdd} v(xdut.xseq.xff_a.net1)={vdd}
.ic v(xdut.xseq.xff_i.net6)={vdd} v(xdut.xseq.xff_i.net4)=0
+ v(xdut.xseq.xff_i.net5)=0 v(xdut.xseq.xff_i.net2)={vdd} v(xdut.xseq.xff_i.net1)={vdd}
.ic v(xdut.xseq.xff_pd_prev.net6)={vdd} v(xdut.xseq.xff_pd_prev.net4)=0
+ v(xdut.xseq.xff_pd_prev.net5)=0 v(xdut.xseq.xff_pd_prev.net2)={vdd} v(xdut.xseq.xff_pd_prev.net1)={vdd}
