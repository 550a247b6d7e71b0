# regulator_loop: phase margin of 425 degrees

The first loop-gain bench read the phase at crossover from ngspice's `cph`, the unwrapped phase. On the regulator without the capacitor across R1 it printed 425.2 degrees at tt and -40 C and 422.1 degrees at ff and -40 C. There the loop's phase leads by about 190 degrees between 10 kHz and 300 kHz, and `cph` counted that swing a turn the wrong way, while the phase at the 26.8 MHz crossover is -115 degrees.

The bench now interpolates the gain's real and imaginary parts at the crossover and takes the angle of that one complex value, brought into -360 to 0 degrees. The same runs then read 65.2 and 62.1 degrees.

The bench's `.noise` run also failed to find its operating point ("Too many iterations without convergence") when it followed the AC runs at tt and 27 C, so the noise runs come first.
