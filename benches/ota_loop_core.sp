OTA differential loop gain in the Phi2 configuration, the drawn core alone
* ----------------------------------------------------------------------------
* ota_loop_core.sp   OTA loop gain in Phi2 with the core as its only cell
* ----------------------------------------------------------------------------
* The analog configuration judges ota_pm on the drawn core alone, so the
* closed Phi2 switches are wires here. The preamplifier's input, a storage
* capacitor in series with a gate, adds a few fF differentially and is left
* out; ota_loop.sp keeps every cell around the core.

* closed Phi2 switches, add polarity
Vfbp    zp      outn    0
Vfbn    zn      outp    0
Vsharep x1p     x2p     0
Vsharen x1n     x2n     0
Vaddp   y2p     sump    0
Vaddn   y2n     sumn    0

* charge-holding nodes
* With the switches gone, the summing and reference nodes meet only
* capacitors, so bleeders give them the operating point they hold in Phi2.
Rbsump  sump    vcm     1e13
Rbsumn  sumn    vcm     1e13
Rbx1p   x1p     vcm     1e13
Rbx1n   x1n     vcm     1e13

.include ota_phi2.inc
.include ota_loop.inc
