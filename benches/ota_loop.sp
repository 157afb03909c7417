OTA differential loop gain in the Phi2 configuration at gain x1
* ----------------------------------------------------------------------------
* ota_loop.sp   OTA loop gain, open-loop gain and current in Phi2
* ----------------------------------------------------------------------------
.include phi2_load.inc
.include ota_phi2.inc
.include ota_loop.inc

