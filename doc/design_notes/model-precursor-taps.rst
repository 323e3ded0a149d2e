Model: pre-cursor taps left out of the grid windows
===================================================

What failed
-----------

On the synthetic set at 25 C, code 8 and phase 56 ps, the signed margin's late crossing came
out at 0.80 UI while ``measure_eye`` put the eye's right edge 0.43 UI after the instant. The
window's opening stayed positive half a UI past the eye, where the measured opening was already
-69 mV.

Cause
-----

A grid window read tap j of the pulse at sample index + 32 j, and the loop over taps started at
j = 0 whenever the index was not negative. The bits sent after the cursor bit, whose pulses
reach the instant early (j < 0), were never added, so the pre-cursor ISI was missing and the
late side of the eye stayed open.

Fix
---

The loop starts at the first j whose sample lies inside the pulse, negative or not, and the
level table covers as many taps before the cursor as after it. The window's opening then
matched ``measure_eye`` within 0.5 mV from -0.6 to +0.9 UI, and the late crossing moved to
0.37 UI. test_link now checks a window with a pre-cursor, a cursor and a post-cursor.
