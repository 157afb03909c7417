sndr12_model, attempt 1: the halving error cut
==============================================

The model's step fit read a halving error of -0.046 to -0.060% at every corner without mismatch. Its cause was 0.715 fF of coupling between each C2 bottom plate and the Cint unit beside it ("damsac design failures", entry 42), and grounded metal3 in the array's column gaps removed it. The model then read -0.0016 to -0.0073% at the five corners (``signoff sim runs/sndr.toml model`` at each corner, extracted core).

Over thirty samples of the seed-11 draw at ff_1v98_70c (``signoff sim runs/yield.toml model --corner ff_1v98_70c --samples 30 --seed 11``), the lowest 12-bit SNDR was 57.40 dB before the change. After it, with the other repairs of the same landing in place, the lowest was 56.75 dB (``make yield``, "Model SNDR yield"): the systematic halving error was gone, but the fitted step charge of the worst samples, which the coupling had partly hidden inside the halving ratio, came out larger. The row stayed missed.
