One bit error, two CHECK tries
==============================

A bit error in the last seven bits of a word marks that word and the next, since the checker
predicts from the six and seven bits before. The first sequencer counted a failed try for each
errored word, so one such bit error used two of the three tries. An errored word now restarts
the clean window but costs a try only when the last failed try was at least four words earlier.
With a bit flipped every 40,000 serial bits the toy bench counts four errored words and three
failed tries before FAILED.
