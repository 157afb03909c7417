sndr12_model, attempt 2: the decision noise cut
===============================================

The decision noise, the OTA's and the preamplifier's noise as the preamplifier passes it to the latch, was 295 uV at tt_1v80_27c and 333 uV at ff_1v98_70c. 15 fF on each preamplifier output narrows its noise bandwidth at the strobe and took it to 259 and 299 uV, within the preamplifier's 100 ns time constant (80 ns at ss_1v62_70c) and its power. More capacitance would break the time constant, and twice the OTA pair's width gave only 259 to 252 uV in .noise runs.

With this change the five samples of sndr_model gave 56.91 to 60.33 dB at 12 bits over the five corners (``signoff sim runs/yield.toml model --samples 5``, the draw of the CI run), the lowest at ss_1v62_0c, sample 1. The row stayed missed.
