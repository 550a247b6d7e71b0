# Tracking logic: d_cosim port wider than 32 bits

The first `loop_logic` had one 81-bit output vector, and `ngspice vlnggen` failed to compile it. The shim that ngspice builds around a Verilator model reads each port with a 32-bit shift and has no case for Verilator's wide-word type, so no port may exceed 32 bits.

The outputs are now three 27-bit words of one storage size, because Verilator declares ports grouped by size and keeps their order only within a group. The Makefile checks the generated port order after each build.
