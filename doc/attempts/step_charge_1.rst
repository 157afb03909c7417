Step charge, attempt 1: a short of the C2 bottom plates
========================================================

A transmission gate of minimum size shorted y2p to y2n, closed with p1 and opened one delay stage after it, so that the C2 reset switches' mismatched channel charge would be shared between the two sides before the plates float. In samples 110011 and 110028 at tt_1v80_27c the step charge fell from 0.13 to 0.19 mV to 0.02 to 0.09 mV, and the lowest 10-bit SNDR of thirty samples (``make yield``, seed 11) rose from 56.63 to 57.20 dB at tt_1v80_27c and from 56.13 to 56.98 dB at ff_1v98_70c. At ss_1v62_0c and ss_1v62_70c two samples fell instead, one to 54.65 dB, and the short was taken out.

The later reading of that sample on transistors ("damsac design failures", entry 47) found no fault of the gap: the short opened 19.9 ns after the resets and the share closed 6.6 ns after the short, with y2p - y2n at -0.05 mV. The sample carried +0.56 mV between the summing nodes. The short's two devices change the mismatch draw of the devices after them in the netlist, so the sample that fell was a different part from the one measured without the short. The short cures only the part of the step charge that sits on the Y2 plates.
