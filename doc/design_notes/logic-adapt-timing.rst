Adaptation path over 8 ns
=========================

The first rx_adapt took the vote, the accumulator sum, the step decision, the saturated code and
the dither window's offset in one word clock. Mapped onto the slow Liberty (1.08 V, 125 C) with
Yosys and timed by OpenSTA with a 5% derate and ideal clocks, the path from the boost vote to
the window counter arrived at 8.07 ns, a slack of -0.28 ns. The step decisions are registered
now and applied to the codes one word later, and the windows work on the registered codes. The
longest word clock path arrives at 4.8 ns.
