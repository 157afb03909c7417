sndr12_model, attempt 3: the polarity step charge
=================================================

The largest sample-to-sample loss was a step charge of 0.13 to 0.19 mV that opposes every step in both polarities, left by the C2 reset switches on the bottom plates Y2 ("damsac design failures", entry 47). A transmission gate that shorted y2p to y2n until one delay stage after the resets opened cut it to 0.02 to 0.09 mV and lifted the lowest 12-bit SNDR of thirty samples (``make yield``, seed 11) to 58.94 dB at tt_1v80_27c, 59.06 dB at ff_1v98_0c and 58.58 dB at ff_1v98_70c. At ss_1v62_0c and ss_1v62_70c two samples fell instead, one to 55.73 dB at 12 bits and 54.65 dB at 10 bits, so the short was taken out.

The analysis that puts the row out of reach is the model's own error budget (tools/noise_budget.py, "damsac converter model", Section 3). At ff_1v98_70c the kT/C noise of the 1 pF units is 479 uV rms at 12 bits and the decision noise 245 to 257 uV, which with 113 uV of quantization leave 59.2 dB before any static error, while the static error of a sample (step charges and the random halving error, sigma 0.02%) adds 100 to 400 uV. A 59 dB floor at every corner and sample would need larger units, which are not planned, or a decision noise of about 150 uV, which needs about four times the OTA's and preamplifier's current.
