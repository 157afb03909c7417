Step charge, attempt 3: the rate-11 sizing, the short on a late Phi1, and the cause read
========================================================================================

The design as it stands. The C2 resets and the reference switch are twice the minimum transmission gate and the share and polarity cross are at the minimum, so that every refsw path settles within a tenth of a 1.7 MHz phase at ss_1v62_0c and no switch adds more channel charge than it must ("damsac design failures", entries 51 and 52). The short of y2p to y2n closes with p1 and opens on p1l, one delay stage after the resets, and the share closes one stage after the short opens (phasedrv_check: 4.94 to 13.89 ns and 5.69 to 15.92 ns over the five corners). The model bench now holds PhiS for the controller's three cycles (entry 49).

Without mismatch the step charges are -0.019 to +0.041 mV at the five corners, but their difference reaches +0.039 mV at ss_1v62_0c and -0.049 mV at ff_1v98_70c. Over the 25 samples of sndr_model (``signoff sim signoff/damsac.toml model`` at every corner) the subtracting step's charge reaches 0.165 mV, the adding step's 0.150 mV and their difference 0.212 mV (ff_1v98_0c, sample 4). Over thirty samples of the seed-11 draw at every corner (``make yield``) the difference has a sigma of 0.081 to 0.119 mV and reaches -0.316 mV at ff_1v98_70c. The 10-bit SNDR of that draw rose from 56.13 to 56.80 dB at its lowest, with 2 of 150 samples under 57 dB against 13 before, and ss_1v62_0c went from the worst corner to the best. Part of that gain is the bench's correction alone. On a second draw of thirty (seed 23) with the corrected bench, the design before this attempt gives 56.96 dB at tt_1v80_27c and 57.40 dB at ss_1v62_0c at its lowest, and this attempt 57.45 and 57.55 dB; at 12 bits 58.14 and 58.94 dB against 59.23 and 59.37 dB.

What remains was read on sample 4 at tt_1v80_27c and ss_1v62_0c, with the sample's mismatch loaded into transistor decks of one conversion. It is not charge on the Y2 plates. It is a differential o between the summing nodes that is present before the first share: C2's bottom plate meets sump or sumn by the sign of the step, so each share leaves about o/2 of error with the step's sign. With ideal unity-gain switches the sample's polarity difference fell from 0.202 to 0.119 mV, and with every refsw switch ideal to 0.132 mV, so the mismatch of the channel charge that these switches leave as PhiS and each Phi1 end sets o. Moving the polarity cross to the X side left it almost as it was, as this mechanism predicts.

The rows ask for 0.05 mV on each polarity and 0.02 mV between them on every sample, three to six sigma of what the switches' mismatch leaves, and smaller switches would no longer settle at the rate-11 clock. Meeting them would need the C2 bottom plates reset to the summing node that they will meet instead of to vcm, or an offset between the summing nodes cancelled after PhiS, each a change of the reference path of the plan's Section 8 that was not tried here.
