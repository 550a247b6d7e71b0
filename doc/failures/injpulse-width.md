# Injection pulse three times too wide

The first delay line used inverters with l=0.3u to make the width from three delay stages. At tt the pulse came out at 266 ps against the 80 to 150 ps window, because the longer channel both weakens the drive and adds gate load to every stage. The delay line now uses minimum-length inverters (w=0.3u and 0.6u), which gives 110 ps at tt, the geometric middle of the window. The window spans a ratio of 1.9 and an inverter delay changes by 1.8 to 2.0 from the fast to the slow corner, so the width has no margin at the corners, which have not been run.
