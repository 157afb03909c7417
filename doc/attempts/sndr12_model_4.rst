sndr12_model, attempt 4: the polarity step charge reduced
=========================================================

The refsw switches were sized for the rate-11 clock, the short of the Y2 plates was put back on a late fall of Phi1 with the share timed after it, and the model bench's PhiS was made the controller's ("damsac design failures", entries 47 and 49 to 52; "Step charge", attempt 3). Over the 25 samples of sndr_model the lowest 12-bit SNDR rose from 56.91 to 58.87 dB (ff_1v98_70c, sample 4), with 3 of 25 samples under 59 dB against 9. Over thirty samples of the seed-11 draw at every corner (``make yield``) it is 58.40 dB at the lowest, with 9 of 150 samples under 59 dB, 8 of them at ff_1v98_70c.

Without mismatch the five corners give 59.37 to 60.28 dB at 12 bits, the lowest at ff_1v98_70c, where kT/C and decision noise alone leave 59.2 to 59.45 dB (attempt 3). The row stays out of reach at ff_1v98_70c with 1 pF units, for the reason given in attempt 3.
