# sw: exported DPI task cannot wait in Verilator

The first plan for the bring-up code's testbench exported an APB task to C that waited for `pclk` edges inside it. A small test of that pattern stopped in Verilator 5.046 with "Unsupported: Timing controls inside DPI-exported tasks", so the C code could not call a bus access that takes simulated time.

Fix: the bring-up code and its test cases run in a thread of their own. Each access of the hardware access layer is posted to a mailbox and the thread blocks, while the testbench polls the mailbox through an imported DPI function every `pclk` cycle, performs the access and hands the answer back. Only one side runs at a time, so every run repeats exactly.
