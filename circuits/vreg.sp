* ring supply regulator
.subckt vreg vdd vss vbp bias_en idac vring

* enable buffer
XMIP en_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIN en_n bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMEP en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives two gates
XMEN en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* replica load
* One ring PMOS and two ring NMOS as diodes track the ring's current against
* its supply over the corners better than either device alone.
XMRP vss vss idac idac sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.58 ps=3.58 $ ring PMOS at 0.14 of its width, a fifth of the ring current with the NMOS
XMRN idac idac vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two ring NMOS at 0.14 of their width
XCF idac vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, keeps the replica pole near 1 ns
XMOFF idac en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the filter capacitor while disabled

* amplifier bias
XMBP nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16 $ 16 DAC units, about 12 uA
XMBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input
XMBD nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the tail off while disabled

* error amplifier
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five times the mirror input, 60 uA
XM1 d1 vring tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, so the tail keeps its headroom at a 1.36 V input
XM2 gate idac tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as M1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-threshold load, leaves the input pair out of triode at the top code
XM4 gate d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-threshold load, leaves the input pair out of triode at the top code

* Lower the amplifier's gain to gm times 12 kohm above about 3 MHz, so the
* pass gate stays a far pole and the output capacitor sets the bandwidth.
XRZ gate zero vss sky130_fd_pr__res_high_po w=1 l=39 $ 12 kohm
XCZ zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, zero near 3 MHz

* pass device and decoupling
XMP vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ 1.5 mA with 0.35 V across it at the slow corner
XMPOFF gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off while disabled
XMCD vss vring vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300 mult=300 $ 100 pF, takes the ring's cycle current

* wire
Cbias_en bias_en vss 7f $ wire
Cen_n en_n vss 5f $ wire
Cen en vss 4f $ wire
Cvctl idac vss 6f $ wire
Cnbias nbias vss 4f $ wire
Ctail tail vss 3f $ wire
Cd1 d1 vss 3f $ wire
Cgate gate vss 8f $ wire
Czero zero vss 3f $ wire
Cvring vring vss 20f $ wire
.ends vreg
