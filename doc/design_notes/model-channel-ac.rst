Model: the channel at the pads by transient took half the block runs
=====================================================================

What failed
-----------

The model's channel is the pads' voltage for a 1 V EMF pulse with the receiver in place, at
twelve temperatures from -25 to 85 C. Each temperature was one transient of 8 ns on the
UI/32 grid with a step limit of UI/64, through the trace, the board coupling,
``input_termination``, the ctle and the slicer bank. In CI the twelve runs took 830 to 888 s
of the block runs' 2018 to 2200 CPU s a corner, and 958 of 1763 s in the hand run
``build/runs/blockruns_before_typical`` (typical, extracted slicer bank with cap_cmim
neutralization, 70 to 111 s a temperature).

Cause
-----

The pulse is 50 mV, so the circuit stays linear, and the transient computes a small-signal
response the slow way. Its step is limited to UI/64 (0.98 ps), so each run takes at least 8200
time points, and each of them is a Newton solve of the whole receiver, about 2000 equations.

Fix
---

The block runs now take one AC sweep a temperature of H, the pads' differential voltage over
the differential EMF, on the same circuit with the same thermal holds, at k times 62.5 MHz for
k = 1 to 2048 and once at 1 MHz. ``pulse_from_response`` in ``benches/model/block_runs.py``
multiplies H by the trapezoid's own spectrum, UI sinc(f UI) sinc(f 25 ps) exp(-j pi f (UI +
25 ps)), and takes the inverse real DFT over the 16 ns period onto the 4096 samples of UI/32,
so ``channel.txt`` keeps its format and meaning. Each sweep's operating point starts from the
front end's seed at code 8 (``model-operating-point-cost.rst``), interpolated between -25, 25
and 85 C, and converges without gmin stepping. A temperature now takes 2.9 to 4.6 s
(``build/runs/blockruns_after_typical/runs/cpu.txt``), and the channel 54.4 s in all, the open
far end included, against 975.2 s.

Three choices matter at the level of 1e-4 per volt of EMF, all read from the AC sweeps of
``build/runs/blockruns_after_typical`` at -25, 25 and 85 C against the transients of
``build/runs/blockruns_before_typical`` (extracted slicer bank, cap_cmim stand-in):

* The DC bin takes the real part of H at 1 MHz. The 100 nF coupling opens the circuit at DC,
  while the 8 ns record sees it as a short, so H(0) is near zero. At 62.5 MHz H has already
  turned by 0.75 rad, and its real part in the DC bin moved every sample by 5e-4.
* The period 1/df must exceed the record. With 125 MHz bins, every second bin of the same
  sweep, the period equals the record, the tail folds back onto its start, and the pulse moved
  by up to 1.2e-4. ``pulse_from_response`` refuses such a grid.
* The bins reach 128 GHz. Cut at 32 GHz the pulse moved by up to 1.6e-4, and at 64 GHz by
  3.5e-5.

The AC pulse and the transient pulse differ by at most 3.4e-5 per volt of EMF anywhere in
the record at -25, 25 and 85 C (peaks 0.220, 0.194 and 0.169).

The transient deck is kept as ``receiver_channel_deck``, and ``make channel-check`` runs
``tools/channel/compare_pad_pulse.py``, which runs both at 25 and 85 C at typical and compares
the peak, its time and the first ten post-cursors. A sample may differ by 2e-4 per volt of
EMF, 0.1 % of the peak at typical. At the lane's 0.8 V transition level and the front end's
largest gain of 3.4 that is 0.55 mV at the slicer input, below the model's 1.27 mV rms of
noise there. The peak time may differ by 0.5 ps, a quarter of the time step and of the 2 ps
within which the model's sampling instant must follow the transistor lane's. The run recorded
here used the cmim stand-in of the slicer bank (folder
``build/runs/pad_pulse_ac_vs_transient_typical``, typical):

================  ===========  ===========  ===========  ===========  ===========  ===========
Figure            25 C,        25 C, AC     AC less      85 C,        85 C, AC     AC less
                  transient                 transient    transient                 transient
================  ===========  ===========  ===========  ===========  ===========  ===========
peak time, ps     1784.731     1784.715     -1.6e-02     1788.221     1788.234     +1.3e-02
peak              0.194156     0.194183     +2.7e-05     0.168652     0.168671     +1.9e-05
post-cursor 1     0.091176     0.091175     -1.1e-06     0.089801     0.089802     +1.4e-06
post-cursor 2     0.043846     0.043847     +8.9e-07     0.046478     0.046480     +1.6e-06
post-cursor 3     0.023161     0.023162     +1.1e-06     0.025593     0.025594     +1.4e-06
post-cursor 4     0.013163     0.013164     +1.1e-06     0.014868     0.014869     +1.3e-06
post-cursor 5     0.008282     0.008283     +1.2e-06     0.009404     0.009406     +1.2e-06
post-cursor 6     0.005828     0.005829     +1.1e-06     0.006595     0.006596     +1.2e-06
post-cursor 7     0.004516     0.004517     +1.1e-06     0.005092     0.005093     +1.1e-06
post-cursor 8     0.003744     0.003746     +1.1e-06     0.004226     0.004227     +1.1e-06
post-cursor 9     0.003236     0.003237     +1.1e-06     0.003672     0.003673     +1.1e-06
post-cursor 10    0.002862     0.002863     +1.2e-06     0.003275     0.003276     +1.1e-06
================  ===========  ===========  ===========  ===========  ===========  ===========

Peak and post-cursors are per volt of EMF, and the post-cursors are taken at the transient's
peak sample plus whole UIs in both pulses. The largest difference anywhere in the record was
3.2e-5 at 25 C and 2.2e-5 at 85 C. The transients took 90.3 and 65.7 s of CPU at 25 and
85 C, and the AC sweeps 3.6 and 2.9 s. The command was ``tools/channel/compare_pad_pulse.py --corner typical
--out build/runs/pad_pulse_ac_vs_transient_typical``, with the stand-in slicer bank in place of
``build/layout/slicer_bank.spice``.
