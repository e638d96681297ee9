* ring DAC bias
.subckt bias vdd vss bias_en ring_en vbf

* enable buffer
XMIP en_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIN en_n bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMEP en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives two gates
XMEN en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* beta multiplier
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L of 2 keeps the core current flat across corners, 128 um2 for matching
XM2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ four times M1
XM3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ mirror, 128 um2 for matching
XM4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ mirror, 128 um2 for matching
XR1 vr vss vss sky130_fd_pr__res_high_po w=1 l=26 $ 8 kohm, sets 9.5 uA in the core

* output branch
XM6 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=6 mult=6 $ six times the core current for a faster gate line
XM7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=77 mult=77 $ reference for the DAC, same device as its coarse unit, 77 units set the DAC full scale

* start-up
XMS1 st en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long to keep its current small
XMS2 st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers MS1 once the core runs
XMS3 vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on from the zero-current state
XMS4 st en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the start-up off while disabled

* fast charge
* The DAC's gate line would otherwise slew down from vdd on the output branch's
* 57 uA alone. This device pulls it down to a threshold above the mirror gate
* and is cut off with vbp below vp in operation, so it leaves the final value alone.
XMFC vss vp vbp vbp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ low threshold stops it near 1 V, own n-well on vbp so the threshold does not grow as vbp falls

* gate line filter
* The DAC's gates (100 to 150 pF) behind XRF put a pole near 10 kHz on vbf, under the
* tracking loop's bandwidth, so the core's flicker no longer reaches vring above it.
* While ring_en is low (BIAS and power-down) the bypass shorts XRF, so vbf settles at the
* bias's own speed. As the bypass opens, the dummies take back its channel charge.
XRF vbp vbf vss sky130_fd_pr__res_high_po w=1 l=420 $ about 130 kohm into the gate line
XMBP vbp ren vbf vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ bypass while vbp falls from vdd, keeps the settling within 0.1 us of the unfiltered line
XMBN vbp ren_n vbf vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bypass near the working vbp of 0.5 to 0.6 V, where the PMOS is nearly off
XMBD vbf ren vbf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy, half of XMBN, switched the other way
XMBE vbf ren_n vbf vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ dummy, half of XMBP, switched the other way
XMRIP ren_n ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMRIN ren_n ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMREP ren ren_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum for the bypass gates
XMREN ren ren_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the bypass gates

* power-down
XMD1 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror off
XMD2 vn en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the core and output NMOS off
XMD3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the DAC gate line to vdd

* wire
Cbias_en bias_en vss 7f $ wire
Cen_n en_n vss 4f $ wire
Cen en vss 5f $ wire
Cvn vn vss 8f $ wire
Cvp vp vss 8f $ wire
Cvr vr vss 4f $ wire
Cst st vss 3f $ wire
Cvbp vbp vss 12f $ wire
Cring_en ring_en vss 7f $ wire
Cren_n ren_n vss 4f $ wire
Cren ren vss 4f $ wire
.ends bias
