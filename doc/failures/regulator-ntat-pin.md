# NTAT current taken straight from the divider tap

Drawing the bandgap's trim current straight from the tap, with a 1:1 weight
of R1 times Intat (about 0.3 V), made the line figure 8 to 14 mV at tt, ss
and ff in operating points over 1.14 to 1.26 V. The pin then sits near 0.3 V,
and the trim current itself moves by 2 to 5% over the supply range because
of the bandgap's NTAT loop, so R1 times Intat moves by several mV.

Fix: the pin is a PMOS diode again, and only a sixteenth of Intat is
mirrored into the tap (xpt), so a trim step moves vreg by about 5 mV and the
supply dependence of Intat adds below 1 mV. The level shift that Intat gave
comes from a fixed current drawn from the tap (xpk, xnk, xnt).
