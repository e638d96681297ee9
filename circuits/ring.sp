* four-stage pseudo-differential ring
.include phasebuf.sp
.include saff.sp

.subckt ring vdd vss vring ring_en inj trk_clk bb pa1 na1 pa2 na2 pa3 na3 pa4 na4 pbo nbo

* stage 1, inputs crossed from stage 4
XMP1P p1 n4 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN1P p1 n4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMP1N n1 p4 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN1N n1 p4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMX1P p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential
XMX1N n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential

* stage 2
XMP2P p2 p1 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN2P p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMP2N n2 n1 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN2N n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMX2P p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential
XMX2N n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential

* stage 3
XMP3P p3 p2 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN3P p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMP3N n3 n2 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN3N n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMX3P p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential
XMX3N n3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential

* stage 4
XMP4P p4 p3 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN4P p4 p3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMP4N n4 n3 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Lmin, at 2x Lmin the slow corner tops out below 1 GHz
XMN4N n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Lmin for flicker
XMX4P p4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential
XMX4N n4 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a quarter of the inverter NMOS, holds the stage differential

* injection switch
* An NMOS alone leaves about 0.5 V across stage 1 at the slow corner, because it
* barely conducts near the upper node, and the edge runs on through stage 2. The
* PMOS half closes that gap.
XMINJ p1 inj n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ beta 0.88 to 1.17 on the drawn ring, 0.82 at slow with 8 um
XMINJP p1 inj_n n1 vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ conducts near the upper node, where the NMOS is weak
XMIVP inj_n inj vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ turns the 10 um PMOS on within 30 ps
XMIVN inj_n inj vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=2.98 ps=2.98 $ half the PMOS

* enable input
XMENP en_b ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two 3 um gates in 50 ps
XMENN en_b ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS

* Hold p1 and n2 low while disabled, which parks the ring in a differential
* state. Released from a symmetric state, the ring can rest in its static
* common-mode state instead (p and n equal, alternating 0 and 1 along the loop).
XMST1P p1 en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the node low against the ring PMOS at full DAC current
XMST2N n2 en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the node low against the ring PMOS at full DAC current

* dummy holds, equal load on every ring node
XMSD1N n1 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the hold on p1
XMSD2P p2 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the hold on n2
XMSD3P p3 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the holds
XMSD3N n3 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the holds
XMSD4P p4 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the holds
XMSD4N n4 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the holds

* phase buffers to the TDC
XBAP1 vring vss p1 pa1 phasebuf
XBAN1 vring vss n1 na1 phasebuf
XBAP2 vring vss p2 pa2 phasebuf
XBAN2 vring vss n2 na2 phasebuf
XBAP3 vring vss p3 pa3 phasebuf
XBAN3 vring vss n3 na3 phasebuf
XBAP4 vring vss p4 pa4 phasebuf
XBAN4 vring vss n4 na4 phasebuf

* second buffers: sampler, output and dummies
XBBP1 vring vss p1 sp1 phasebuf
XBBN1 vring vss n1 sn1 phasebuf
XBBP2 vring vss p2 bp2 phasebuf
XBBN2 vring vss n2 bn2 phasebuf
XBBP3 vring vss p3 pbo phasebuf
XBBN3 vring vss n3 nbo phasebuf
XBBP4 vring vss p4 bp4 phasebuf
XBBN4 vring vss n4 bn4 phasebuf

* dummy sampler inputs
XMDP2 vdd bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ same gates as a sampler input, its pair and its compensation device
XMDN2 vdd bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ same gates as a sampler input, its pair and its compensation device
XMDP4 vdd bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ same gates as a sampler input, its pair and its compensation device
XMDN4 vdd bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ same gates as a sampler input, its pair and its compensation device

* tracking sampler
* The inputs are crossed because the sampler reads the falling crossing of stage 1 half a ring period before the rising one that sits in the pulse.
XSAMP vdd vss trk_clk sn1 sp1 q qb s_clkb s_tail s_xn s_xp s_outn s_outp s_setb s_resetb s_nq s_nqb saff_core
XMB1P bbn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the latch output
XMB1N bbn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch output
XMB2P bb bbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the bridge gate and 12 fF of wire
XMB2N bb bbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
.ends ring
