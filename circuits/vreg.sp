* ring supply regulator
.subckt vreg vdd vss vbp bias_en idac vring vchain

* enable buffer
XMIP en_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIN en_n bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMEP en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives two gates
XMEN en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* replica load
* One ring PMOS and two ring NMOS as diodes track the ring's current against
* its supply over the corners better than either device alone. The NMOS is
* built from ring-length devices in series so that its flicker noise, which
* reaches vring directly, is sixteen times lower than a single device's.
XMRP vss vss idac idac sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.58 ps=3.58 $ ring PMOS at 0.14 of its width, a fifth of the ring current with the NMOS
XMRN1 idac idac rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ two ring NMOS at 0.14 of their width, as four in series by four in parallel for 16 times the gate area
XMRN2 rn1 idac rn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ same as MRN1
XMRN3 rn2 idac rn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ same as MRN1
XMRN4 rn3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ same as MRN1
XCF idac vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF beside the amplifier's input, so vctl follows a fine step within about 6 ns
XMOFF idac en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the filter capacitor while disabled

* amplifier bias
XMBP nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16 $ 16 DAC units, about 12 uA
XMBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input
XMBD nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the tail off while disabled

* error amplifier
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ nine times the mirror input, 108 uA for gm within the power budget
XM1 d1 vring tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold keeps the output above the tail at the top code, L = 2 um for gain
XM2 amp idac tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as M1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low threshold, saturates with 0.35 V across it, short so its pole stays above 200 MHz
XM4 amp d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low threshold, saturates with 0.35 V across it, short so its pole stays above 200 MHz

* The amplifier keeps its full gain only below a few megahertz. Above that its
* load is the resistor, so the loop crosses over on the output capacitor with
* the other poles well beyond it.
XRZ amp zero vss sky130_fd_pr__res_high_po w=1 l=82 $ 25 kohm, gain of about 10 above the zero
XCZ zero vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, zero near 4 MHz

* gate buffer
* The follower's body is tied to its source in a deep n-well. With its body
* on vss the level shift grows by 0.2 V and pushes the mirror into triode.
XMF vdd amp gate gate sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so it shifts by about 0.5 V and drives the pass gate from a low impedance
XMFS gate nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 uA slews the pass gate at about 70 V/us

* pass device and decoupling
XMP vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ about 1.3 mA with 0.3 V across it at the slow corner's top code
XMPOFF gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off while disabled
XMCD vss vring vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=600 mult=600 $ 200 pF, takes the ring's cycle current and sets the loop's dominant pole

* chain supply
* The pulse generator's chain draws its charge at every reference edge, so
* it runs from its own copy of vctl and that charge stays off vring. Above
* the zero the amplifier's load is the resistor, which holds its gain near 8
* and puts the crossover on the chain's decoupling.
XMCT ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the mirror input, 12 uA
XMC1 cd1 vchain ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of M1 at a ninth of its current, low threshold for the same reason
XMC2 camp idac ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as MC1
XMC3 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ an eighth of M3 at a ninth of its current
XMC4 camp cd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as MC3
XRZC camp czero vss sky130_fd_pr__res_xhigh_po w=1 l=50 $ about 100 kohm
XCZC czero vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, zero near 3 MHz
XMCP vchain camp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sources the bleed and the chain's mean current, about 45 uA, with 0.4 V across it at the slow corner
XMCOFF camp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the chain's pass device off while disabled
XMCB vchain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ 24 uA bleed keeps the pass device conducting between edges and pulls vchain down after a step down
XMCDC vss vchain vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=150 mult=150 $ 50 pF, holds the chain's charge at each edge to about 4 mV and sets the dominant pole

* wire
Cbias_en bias_en vss 7f $ wire
Cen_n en_n vss 5f $ wire
Cen en vss 4f $ wire
Cidac idac vss 6f $ wire
Crn1 rn1 vss 2f $ wire
Crn2 rn2 vss 2f $ wire
Crn3 rn3 vss 2f $ wire
Cnbias nbias vss 4f $ wire
Ctail tail vss 3f $ wire
Cd1 d1 vss 3f $ wire
Camp amp vss 3f $ wire
Cgate gate vss 8f $ wire
Czero zero vss 3f $ wire
Cvring vring vss 20f $ wire
Ccd1 cd1 vss 2f $ wire
Cctail ctail vss 2f $ wire
Ccamp camp vss 3f $ wire
Cczero czero vss 3f $ wire
Cvchain vchain vss 10f $ wire
.ends vreg
