# logic: search window timer not cleared

In the first build of the logic the search's window timer was not cleared
between bits, so every bit took 292 reference cycles in place of about 40, and
the model's cold start from reset to lock took about 69 us at N = 8, against
the specification's 40 us (model bench executable around the logic, tt
defaults).

Fix: the timer is cleared when a bit is decided, so a bit takes the hold, the
32-cycle window and the count's return, at most 44 reference cycles.
