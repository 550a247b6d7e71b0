# regulator: ready held low at the fast corner and 1.26 V

The ready comparator's output can rise only to its tail node, a few hundred millivolts above its low inputs. That was enough to switch the NAND with en at 1.14 V, but at ff and 1.26 V the NAND's PMOS won and ready stayed low with vreg on target.

A common-source NMOS with a 5 uA PMOS load and an inverter now sit between the comparator and the NAND, so the logic sees a full swing at every corner.
