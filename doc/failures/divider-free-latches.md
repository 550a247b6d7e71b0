# divider: operating point lost with the new samplers' latches free

When the same sampler cell was added on ring stages 1 and 3 so that every ring node carries the same load, the loop, injection and tuning decks held its two latch outputs in the operating point, but the divider bench did not. In the next sign-off run its operating point at tt failed gmin and source stepping, ngspice fell back to its transient operating point, which has no iteration bound, and the bench was stopped after 30 minutes with no figure.

Fix: the divider deck holds all four latch outputs by .ic, bounds the operating point's iterations (itl1 = 200, itl2 = 100) and turns the transient operating point off with optran, as the other decks of the whole netlist do. At tt it then found its point and gave a speed margin of 105.1% with no load error, the figures it had before.
