* ----------------------------------------------------------------------------
* phi2_load.inc   switches and preamplifier around the core in Phi2
* ----------------------------------------------------------------------------
* Nets from the deck: ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n
* y2p y2n vcm ibias pbias avdd avss, and the parameter dvdd.

* Phi2 phase levels, add polarity
Vpre    pre     0   0
Vpreb   preb    0   {dvdd}
Vse     se      0   0
Vseb    seb     0   {dvdd}
Vug     ug      0   0
Vugb    ugb     0   {dvdd}
Vconv   conv    0   {dvdd}
Vconvb  convb   0   0
Vsl     sl      0   0
Vslb    slb     0   {dvdd}
Vp1     p1      0   0
Vp1b    p1b     0   {dvdd}
Vp2     p2      0   {dvdd}
Vp2b    p2b     0   0
Vp2a    p2a     0   {dvdd}
Vp2ab   p2ab    0   0
Vp2s    p2s     0   0
Vp2sb   p2sb    0   {dvdd}
Vaz     az      0   0
Vazb    azb     0   {dvdd}

* references, seen only through open switches
Vrefp   vrefp   0   1.3
Vrefn   vrefn   0   0.5

* Cint feedback, C1 to C2 share and add, preamplifier input
Xintsw  ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss intsw
Xrefsw  vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+       p1 p1b avdd avss refsw
Xpreamp outp outn vcm az azb conv convb pre_p pre_n ibias pbias avdd avss preamp
