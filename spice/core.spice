* ----------------------------------------------------------------------------
* core.spice   integrator core: OTA, CMFB and capacitor array
* ----------------------------------------------------------------------------

.subckt core ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm nbias pbias avdd avss
Xota    ginp ginn outp outn vcmfb nbias pbias avdd avss ota
Xcmfb   outp outn vcm vcmfb nbias avdd avss cmfb
Xcaps   x1p x1n x2p x2n y2p y2n sump sumn zp zn ginp ginn vcm avss caparray
.ends core
