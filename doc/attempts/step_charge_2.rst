Step charge, attempt 2: reference switches widened for the rate-11 clock
========================================================================

For the 268 ns Phi1 of a 1.7 MHz clock, every refsw path was given an RC of at most a tenth of the phase at ss_1v62_0c: the C2 resets and the reference switch three times the minimum transmission gate, the share and the polarity cross twice. The short of attempt 1 came back on a late fall of Phi1 (p1l), and Phi2's last delay stage was released by p1lb so that the share closes one stage after the short opens at every corner.

Without mismatch (``signoff sim signoff/damsac.toml model`` at each corner) the step charges reached -0.044 mV (subtracting) and +0.055 mV (adding) at ff_1v98_70c, 0.099 mV apart, five times the 0.02 mV asked between the polarities. The wider share and cross carry channel charge in proportion to their width, and the short does not reach it, so this sizing was dropped for attempt 3. Two other variants were simulated at the same time and dropped for their halving error: the X2 and Y2 resets replaced by shorts of each plate pair, and the Y2 resets to vcm removed. Both gave halving errors of 0.11 to 0.22% and step misfits of 17 to 37 uV, because C2 no longer returns to vcm.
