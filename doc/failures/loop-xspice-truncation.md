# Truncation tolerance changed by the logic in the deck

ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE models, so the
loop deck, with the logic in d_cosim, ran at a tighter truncation error than
the static-code characterisation runs. The loop deck took about twice the time
points, and the free-running ring read about 700 ppm faster in it than in a
static run at the same code, more than one code. The preset then landed 3.9
to 6.2 codes above the target instead of 2, and the loop spent most of its run
pulling in. `.option trtol` does not help, because the reduction overrides it.

Fix: every deck of the loop and injection benches sets the front-end variable
xtrtol to 7, which ngspice reads in place of its reduction, so all of them
integrate alike and the loop run takes about half the points. The maximum step
of 40 ps still bounds every cycle to at least 60 points.
