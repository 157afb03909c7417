* ----------------------------------------------------------------------------
* sampler.spice   Cvar gain array, typed out by tools/sampler_cell.py
* ----------------------------------------------------------------------------
.subckt sampler vinp vinn vcm sump sumn sl slb conv convb gain2 gain1 gain0 avdd avss

* gain decode
XMNgain0 gain0b gain0 avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ static complement, minimum size
XMPgain0 gain0b gain0 avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNgain1 gain1b gain1 avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPgain1 gain1b gain1 avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNgain2 gain2b gain2 avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPgain2 gain2b gain2 avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* group 0 p side
XC0p0 sump bot0p0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ 1 pF unit, top plate on the summing side
XMNin0p0 vinp sl bot0p0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ input switch, 7.5 us to settle 8 pF, so minimum size
XMPin0p0 vinp slb bot0p0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm0p0 bot0p0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ bottom plate to vcm for the charge transfer
XMPcm0p0 bot0p0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot0p0 bot0p0 avss 5f $ wire estimate

* group 1 p side
XC1p0 top1p bot1p0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin1p0 vinp sl bot1p0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin1p0 vinp slb bot1p0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm1p0 bot1p0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm1p0 bot1p0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot1p0 bot1p0 avss 5f
XMNsel1p top1p gain0 sump avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ static gain select, off-state leakage counts at ff
XMPsel1p top1p gain0b sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle1p top1p gain0b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ unused group held at vcm
XMPidle1p top1p gain0 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* group 2 p side
XC2p0 top2p bot2p0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin2p0 vinp sl bot2p0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin2p0 vinp slb bot2p0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm2p0 bot2p0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm2p0 bot2p0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot2p0 bot2p0 avss 5f
XC2p1 top2p bot2p1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin2p1 vinp sl bot2p1 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin2p1 vinp slb bot2p1 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm2p1 bot2p1 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm2p1 bot2p1 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot2p1 bot2p1 avss 5f
XMNsel2p top2p gain1 sump avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsel2p top2p gain1b sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle2p top2p gain1b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPidle2p top2p gain1 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* group 3 p side
XC3p0 top3p bot3p0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3p0 vinp sl bot3p0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3p0 vinp slb bot3p0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3p0 bot3p0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3p0 bot3p0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3p0 bot3p0 avss 5f
XC3p1 top3p bot3p1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3p1 vinp sl bot3p1 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3p1 vinp slb bot3p1 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3p1 bot3p1 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3p1 bot3p1 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3p1 bot3p1 avss 5f
XC3p2 top3p bot3p2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3p2 vinp sl bot3p2 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3p2 vinp slb bot3p2 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3p2 bot3p2 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3p2 bot3p2 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3p2 bot3p2 avss 5f
XC3p3 top3p bot3p3 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3p3 vinp sl bot3p3 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3p3 vinp slb bot3p3 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3p3 bot3p3 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3p3 bot3p3 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3p3 bot3p3 avss 5f
XMNsel3p top3p gain2 sump avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsel3p top3p gain2b sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle3p top3p gain2b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPidle3p top3p gain2 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_sump sump avss 20f $ summing node wire across the array

* group 0 n side
XC0n0 sumn bot0n0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin0n0 vinn sl bot0n0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin0n0 vinn slb bot0n0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm0n0 bot0n0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm0n0 bot0n0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot0n0 bot0n0 avss 5f

* group 1 n side
XC1n0 top1n bot1n0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin1n0 vinn sl bot1n0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin1n0 vinn slb bot1n0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm1n0 bot1n0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm1n0 bot1n0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot1n0 bot1n0 avss 5f
XMNsel1n top1n gain0 sumn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsel1n top1n gain0b sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle1n top1n gain0b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPidle1n top1n gain0 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* group 2 n side
XC2n0 top2n bot2n0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin2n0 vinn sl bot2n0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin2n0 vinn slb bot2n0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm2n0 bot2n0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm2n0 bot2n0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot2n0 bot2n0 avss 5f
XC2n1 top2n bot2n1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin2n1 vinn sl bot2n1 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin2n1 vinn slb bot2n1 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm2n1 bot2n1 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm2n1 bot2n1 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot2n1 bot2n1 avss 5f
XMNsel2n top2n gain1 sumn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsel2n top2n gain1b sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle2n top2n gain1b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPidle2n top2n gain1 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* group 3 n side
XC3n0 top3n bot3n0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3n0 vinn sl bot3n0 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3n0 vinn slb bot3n0 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3n0 bot3n0 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3n0 bot3n0 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3n0 bot3n0 avss 5f
XC3n1 top3n bot3n1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3n1 vinn sl bot3n1 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3n1 vinn slb bot3n1 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3n1 bot3n1 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3n1 bot3n1 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3n1 bot3n1 avss 5f
XC3n2 top3n bot3n2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3n2 vinn sl bot3n2 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3n2 vinn slb bot3n2 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3n2 bot3n2 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3n2 bot3n2 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3n2 bot3n2 avss 5f
XC3n3 top3n bot3n3 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMNin3n3 vinn sl bot3n3 avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPin3n3 vinn slb bot3n3 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNcm3n3 bot3n3 conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPcm3n3 bot3n3 convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_bot3n3 bot3n3 avss 5f
XMNsel3n top3n gain2 sumn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsel3n top3n gain2b sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNidle3n top3n gain2b vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPidle3n top3n gain2 vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_sumn sumn avss 20f

.ends sampler
