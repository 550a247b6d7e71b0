# regulator: load regulation limited by the amplifier gain

With plain diode loads the symmetrical amplifier's gain was too low for the pass gate's swing between 0.4 and 2 mA, and with the divider's gain of about 4 vreg moved by 4.4 to 17.3 mV at the nine points in the regulator bench (ff and 125 C worst). Longer output devices did not help, because at ff and 125 C the pass gate sits close to vdd and the longer PMOS source left saturation. A PMOS cascode on the output failed there for the same reason.

The loads now carry a cross-coupled pair of half their size, which doubles their differential resistance. Load regulation fell to 2.4 to 3.1 mV at 27 C and below, but it stays at 3.9 to 4.8 mV at 125 C. A stronger cross-coupled pair (two thirds of the diode) gave 2.7 mV at tt and 125 C, and it slowed the load step to 32 ns.
