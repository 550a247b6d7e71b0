# bandgap: DAC current start-up left on at ff

The first DAC current loop compared half of its loop current with a
w=0.25u l=20u NMOS sink whose gate is at vdd. At ff and 1.26 V that sink is
strong enough that ``vs`` sat at 0.81 V at -40 C and 0.84 V at 125 C instead
of near vdd, so the start-up PMOS ``xvsu`` kept feeding current into ``vy``.
``xvm1`` then had to sink that current as well, which raised its gate and the
DAC current. The ``tempco`` bench at ff_cold (code 1092) gave 400.11, 400.16
and 453.96 MHz at -40, 27 and 125 C, a drift of 13.4%, while tt and ss_hot
met the 4% row (3.64% and 3.78%).

Fix: the sense copy is now the full loop current (``xvpc`` with two fingers)
and the sink is three times longer (l=60u), so ``vs`` stays high whenever the
loop runs. The tt current is unchanged to 0.02% at -40, 27 and 125 C in the
``bandgap`` bench.
