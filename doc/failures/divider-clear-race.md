# divider: clear raced the counter it forces

In the first version both retiming flops sampled on the same edge as the counter, and ``clear`` forced the counter through its second stages. ``clear`` fell shortly after the clock edge, while the forced second stages were still discharging through a 0.5 um NMOS, so the release took effect one cycle early or not, depending on the race. The first ``div`` edge came 3.2 periods after the release at 700 MHz instead of the intended latency. ``clear`` was also a dynamic output that floated during the evaluation phase, and the gates it drives pulled it from 1.2 V to 0.86 V.

The second retiming flop now samples on the falling edge of ``clk_n``, so ``clear`` only changes while the counter precharges, and two inverters drive ``clear`` from that flop. The latency is fixed at three periods after the sampling edge, and the load sweep shows no error.
