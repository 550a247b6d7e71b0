# regulator: load regulation limited by the amplifier gain

With plain diode loads the symmetrical amplifier had a gain of about 110. Between 0.4 and 2 mA the pass gate moves by about 160 mV at tt, and with the loop gain of 3.9 from the divider vreg moved by 4.4 to 17 mV at the nine points (ff and 125 C worst). Longer output devices did not help, because at ff and 125 C the pass gate sits within 0.35 V of vdd and the longer PMOS source left saturation. A PMOS cascode on the output failed there for the same reason.

The loads now carry a cross-coupled pair of half their size, which doubles their differential resistance. Load regulation fell to 2.3 to 2.7 mV at 27 C and below, but it stays above 3 mV at 125 C. A stronger cross-coupled pair raised the gain further, and it slowed the load step beyond 20 ns.
