* output clock buffer
.subckt outbuf vdd vss vring pbo nbo out_en clk_out clk_int

* couple the inputs
XC1 pbo a sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, several times the node it drives
XC2 nbo b sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ matches XC1

* amplify at the trip point
XMP1 ia a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gain stage, little input load
XMN1 ia a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS
XMP2 ib b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMP1
XMN2 ib b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMN1

* bias the inputs
* A MOS pseudo-resistor here rectifies the input swing and moves the bias off the trip point, so poly is used.
XR1 a vbias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm, a linear high-pass keeps the duty cycle
XR2 b vbias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ matches XR1

* copy the trip point
XMP22 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ratio as the gain stage
XMN22 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same ratio as the gain stage

* restore full swing
XMP3 ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of four
XMN3 ja ia vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the PMOS
XMP4 jb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMP3
XMN4 jb ib vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches XMN3

* align the two phases
XMP5 jb ja vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, aligns the two crossings for the duty cycle
XMN5 jb ja vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMP6 ja jb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
XMN6 ja jb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* drive the counter tap
XMP7 clk_int jb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF of counter and retimer
XMN7 clk_int jb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
XMP8 clkn clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clocks only
XMN8 clkn clk_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* buffer the enable
XMP9 en_n out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN9 en_n out_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* retime the enable, master open while clk_int is high
* The gate enable changes only after clk_int falls, while ja is low, so no runt reaches clk_out.
XMN10 en_n clk_int m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP10 en_n clkn m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP11 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN11 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP12 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP13 m1 clk_int m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN12 m4 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN13 m1 clkn m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* hold it in the slave, open while clk_int is low
XMN14 m2 clkn s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP14 m2 clk_int s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP15 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN15 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP16 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP17 s1 clkn s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN16 s4 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN17 s1 clk_int s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP18 en_q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN18 en_q s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* gate the clock
XMP19 gate_n ja vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the output inverter
XMP20 gate_n en_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches XMP19
XMN19 gate_n ja gate_s vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ balances rise and fall at clk_out
XMN20 gate_s en_q vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ series pair

* drive the clock tree
XMP21 clk_out gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 fF tree at about 100 ps edges
XMN21 clk_out gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* add wire loads
Cw1 vbias vss 2f $ wire
Cw2 a vss 2f $ wire
Cw3 b vss 2f $ wire
Cw4 ja vss 3f $ wire
Cw5 jb vss 3f $ wire
Cw6 ia vss 3f $ wire
Cw7 ib vss 3f $ wire
Cw8 clk_int vss 2f $ wire
Cw9 clkn vss 2.5f $ wire
Cw10 en_n vss 2.5f $ wire
Cw11 m1 vss 2f $ wire
Cw12 m2 vss 2f $ wire
Cw13 m3 vss 2f $ wire
Cw14 m4 vss 2f $ wire
Cw15 s1 vss 2f $ wire
Cw16 s2 vss 2f $ wire
Cw17 s3 vss 2f $ wire
Cw18 s4 vss 2f $ wire
Cw19 en_q vss 3f $ wire
Cw20 gate_n vss 3f $ wire
Cw21 gate_s vss 2f $ wire
Cw22 clk_out vss 2f $ wire
.ends outbuf
