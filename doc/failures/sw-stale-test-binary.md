# sw: test binary not relinked after a change of the C code

After a change of the test cases' C file, `make -C sw` compiled its object again and called Verilator, but the executable kept the old code and printed none of the new lines. Verilator's own build decides from its sources whether to relink, and the C objects passed on its command line are not among them.

Fix: the rule of the test binary removes it before calling Verilator, so that every change of the driver or the test code reaches the run.
