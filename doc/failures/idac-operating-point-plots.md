# idac: loop vectors lost after each operating point

The code sweep in the idac bench alters the line sources and runs `op` once per code. Every `op` opens a new current plot, so the loop counter and the result vectors made with `let` in the previous plot were no longer found and every `alter` failed. The bench now keeps its loop vectors in a plot of its own (`setplot new`), returns to it after each `op`, copies the result in as `{$opname}.vsense#branch` and destroys the operating-point plot.
