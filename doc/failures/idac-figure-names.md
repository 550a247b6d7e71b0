# idac: figures printed with the bench prefix were not read

The first idac bench echoed its figures as `idac.iosc_ua = 399.567`. signoff reported that no line 'name = number' was printed, because it reads a plain name before the equals sign and adds the bench name itself when it matches a row's figure (`idac.iosc_ua`). The bench now prints `iosc_ua = 399.567` and the other four figures in the same form.
