# tempco: no edge after the measured cycle

The first tempco run at ss_hot stopped with "the edges do not span the window"
at 27 C, 1.14 V and code 1500. The ring ran at 303 MHz, a period of 3.29 ns,
and the shared free run of the top-level decks stops 3 ns after the reference
cycle that it measures, so the last rising edge came before the end of that
cycle. The same run at tt and -40 C (321.8 MHz) passed only because of where
its edges fell.

Fix: the tempco and supply benches run their own free runs, built from the
same deck, which go on for 10 ns after the measured cycle. This covers a ring
down to 100 MHz. The code search is their own too, since the shared search
calls the shared free run.
