Word clock root in the flow
==========================

What failed
-----------

Two faults met on the way through ORFS with flow/config.mk, both on the buffer that drives the
word clock's registers (flow/word_clock_buffer.tcl). They are recorded here because either one
leaves a routed rx_logic that would not work.

With only the buffer's net marked as a netlist net, the tree builder skipped word_clk (CTS-0105,
"already has clock buffer") without an error and built a tree for clk250 alone. The repair after
the tree then faced 261 hold endpoints with a worst hold slack of -1.52 ns, led by the word
clock's pair registers, and had inserted 395 buffers with the worst still at -1.13 ns when the run
was stopped. This was a hand run of the flow in build/runs/flow_trial on the RTL being changed
at the time.

With the tree fixed, the next run (same folder) routed clean, but the buffer's VDD and VSS pins
were left open in 6_final.odb. ORFS's power grid step joins supply pins with global_connect,
which skips an instance marked dont_touch (ODB-0383, a warning only). The flow bench, which
counts open supply pins, refused the run (``python3 benches/flow/flow.py --flow
build/runs/flow_trial --out build/runs/flow_trial_timing``).

Cause
-----

The tree builder skips a net behind a buffer whose instance has source type TIMING, which
insert_buffer gives it. Marking the net is not enough. The dont_touch that keeps the buffer
through placement's buffer removal also keeps it out of the grid's global connection.

Fix
---

flow/word_clock_buffer.tcl marks both the buffer and its net NETLIST. flow/pre_pdn.tcl lifts the
dont_touch for the power grid step and flow/post_pdn.tcl sets it again and stops the flow if
either supply pin is still open. The flow bench fails any run in which a cell has an open supply
pin.
