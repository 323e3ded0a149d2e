Boost pinned at an end passed as settled
========================================

The boost vote accumulator kept counting while the code sat at 0 or 15, so boost_settled
asserted and training went on to LOCKED with nothing to tell the host that the channel lay
beyond the CTLE's reach (design review item V2). Training still goes on, because a link may be
open at code 15, but 16 pushes against an end without a step back now set boost_at_end, bit 8
of the status register. The Icarus tests in ``tests/test_rtl_units.py`` push ``rx_adapt`` one
step at a time and find the flag clear after 15 pushes and set after the 16th at both ends, and
clear again after one step off the end.
