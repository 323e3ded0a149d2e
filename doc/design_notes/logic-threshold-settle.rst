Threshold that dithers but never settles
========================================

What failed
-----------

On the lane model with the block-run parameters of the slow corner, the cold-start ramp ended
in FAILED with a threshold time-out at bench clock phases of 12.5 to 22.5 ps, although the
noiseless eye was open. At -25 C the front end compresses every +1 bit to within a few
millivolts of about 288 mV, about one DAC code. A training trace at 15 ps (model) held the
threshold in THRESHOLD for all 65,536 words, swinging over codes 41 to 44 with rare visits to 40
and 45 (words held at codes 40 to 45: 321, 17,053, 17,506, 19,288, 11,329 and 18).

Cause
-----

Two things combine. About four words of votes are in flight when the threshold steps (capture,
pair, vote and step registers), and at the reset shift a step needs 8 votes, about two words.
With compressed levels every vote has the same sign until the code crosses the level, so the
code runs about two codes past it before the fresh votes turn it. That gives the swing of four
codes, which still lies within plus or minus 2 codes of its middle.

The settle window then restarted with the code that had just left the band as its new centre.
An exit is always three codes from the old centre, so on a four-code swing the centre jumped
between the two ends of the swing and the window never ran its 512 votes. The loop settled only
when its swing happened to stay within three codes for a whole window. At 10 ps the same swing
did so after 15,744 words in THRESHOLD, and at 12.5 to 22.5 ps it never did within the time-out.

Fix
---

The threshold window now keeps the lowest and highest code since it began. It restarts at the
current code only when they lie more than four codes apart, so a loop whose codes fit within
plus or minus 2 codes of any centre settles after 64 full steps' worth of votes, as the
architecture states. The boost window had the same centre rule, so it now keeps its extremes
too and restarts when they lie more than two codes apart.

We also tried narrowing the swing by dropping the votes of five words after every threshold
move, without and with the new window. The threshold then dithered over two codes and slow
locked at 12.5 to 22.5 ps, but the boost loop settled elsewhere. At typical, -19 C and 7.5 ps it
sat mostly on code 10 (0.872 UI model eye) instead of 12 (0.924 UI), and the scan's best least
margin fell from 0.3165 to 0.3077 and 0.3091 UI (model, phase scans on hand edits of the RTL
that the tree does not keep). The wide threshold swing probably makes the boost's sign votes
average over the spread of the +1 levels. So the loops' dynamics stay as they were.

Results
-------

Phase scan of the cold-start ramp with boost adapting, least margin in UI over the ramp (model,
``python3 benches/model/choose_phase.py --reuse`` on the block-run folders of ``build/phase``,
with the RTL before and after the change):

========  =====================  =====================  =====================
Phase     Typical before, after  Slow before, after     Fast before, after
========  =====================  =====================  =====================
10.0 ps   0.3375, 0.3387         0.3342, 0.3342         0.3165, 0.3175
12.5 ps   0.2990, 0.2988         FAILED, 0.3177         0.2790, 0.2790
15.0 ps   0.2586, 0.2590         FAILED, 0.3047         0.2703, 0.2703
17.5 ps   0.2189, 0.2189         FAILED, 0.2647         0.2303, 0.2303
20.0 ps   0.2076, 0.2076         FAILED, 0.2247         0.1903, 0.1904
22.5 ps   0.1675, 0.1675         FAILED, 0.1846         0.1503, 0.1503
========  =====================  =====================  =====================

Every other phase from 0 to 122.5 ps gives the same figures to within 0.002 UI but one. Slow at
32.5 ps falls from 0.0555 to 0.0490 UI, because the boost dither takes another path and
reaches code 10 while still at -25 C. The best phase stays at 10 ps (0.3175 UI against
0.3165 UI). Training at slow and -25 C with four seeds at each of the five phases leaves
THRESHOLD after 156 words and locks after 5,500 to 7,500 words. The logic bench gives 0 failures
in 11 cases, and the word clock's longest internal path arrives at 4.8 ns at the slow Liberty,
as before.

With the boost window changed in the same way, the phase scan on the same block-run folders
(model, ``python3 benches/model/choose_phase.py --reuse`` on the block-run folders of
``build/phase``) still chose 10 ps with a least margin of 0.3175 UI. Most phases moved by under
0.001 UI and the largest change was 0.027 UI (slow at 15 ps, up). The settled boost lay within one
code of the widest model eye at -25, 25 and 85 C at every corner, and the logic bench gave 0
failures in 11 cases.
