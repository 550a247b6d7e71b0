# ring: figures printed with the bench prefix were not read

The ring bench first echoed `ring.freq_mhz = 404.45`. signoff reads a plain name before the equals sign and adds the bench name itself, so it reported that no `spacing_err_ps` line was printed. The benches now print `freq_mhz = ...`, `spacing_err_ps = ...` and so on, and `ring_start` prints `cycles = ...`.
