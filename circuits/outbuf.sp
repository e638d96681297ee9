* output clock buffer
.subckt outbuf vdd vss vring pbo nbo out_en clk_out clk_int

* input coupling
XC1 pbo a sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 * 18 fF, ten times the node it drives
XC2 nbo b sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 * matches XC1

* self-biased inverters
XMP1 ia a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * gain stage, little input load
XMN1 ia a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 * half the PMOS
XMP2 ib b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * matches XMP1
XMN2 ib b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 * matches XMN1

* bias resistors
XR1 a vbias vss sky130_fd_pr__res_high_po w=0.35 l=40 * 40 kOhm, a linear high-pass keeps the duty cycle
XR2 b vbias vss sky130_fd_pr__res_high_po w=0.35 l=40 * matches XR1

* trip-point reference
XMP22 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * same ratio as the gain stage
XMN22 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * same ratio as the gain stage

* restoring inverters
XMP3 ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * fanout of four
XMN3 ja ia vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 * half the PMOS
XMP4 jb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * matches XMP3
XMN4 jb ib vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 * matches XMN3

* cross-coupled pair
XMP5 jb ja vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * weak, only aligns the two crossings
XMN5 jb ja vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * weak
XMP6 ja jb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * weak
XMN6 ja jb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * weak

* counter tap
XMP7 clk_int jb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 * drives 20 fF of counter and retimer
XMN7 clk_int jb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * half the PMOS
XMP8 clkn clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * latch clocks only
XMN8 clkn clk_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum

* enable input
XMP9 en_n out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum input load
XMN9 en_n out_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum

* master latch, open while clk_int is high
XMN10 en_n clk_int m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP10 en_n clkn m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP11 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN11 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP12 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMP13 m1 clk_int m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMN12 m4 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMN13 m1 clkn m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper

* slave latch, open while clk_int is low
XMN14 m2 clkn s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP14 m2 clk_int s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP15 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN15 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP16 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMP17 s1 clkn s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMN16 s4 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMN17 s1 clk_int s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * keeper
XMP18 en_q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN18 en_q s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum

* clock gate
XMP19 gate_n ja vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 * drives the output inverter
XMP20 gate_n en_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 * matches XMP19
XMN19 gate_n ja gate_s vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 * series pair at twice the inverter width
XMN20 gate_s en_q vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 * series pair

* output driver
XMP21 clk_out gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 * 100 fF tree at 100 ps edges
XMN21 clk_out gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 * half the PMOS

* wire loads
Cw22 vbias vss 2f $ wire
Cw1 a vss 2f $ wire
Cw2 b vss 2f $ wire
Cw20 ja vss 3f $ wire
Cw21 jb vss 3f $ wire
Cw3 ia vss 3f $ wire
Cw4 ib vss 3f $ wire
Cw5 clk_int vss 2f $ wire
Cw6 clkn vss 2.5f $ wire
Cw7 en_n vss 2.5f $ wire
Cw8 m1 vss 2f $ wire
Cw9 m2 vss 2f $ wire
Cw10 m3 vss 2f $ wire
Cw11 m4 vss 2f $ wire
Cw12 s1 vss 2f $ wire
Cw13 s2 vss 2f $ wire
Cw14 s3 vss 2f $ wire
Cw15 s4 vss 2f $ wire
Cw16 en_q vss 3f $ wire
Cw17 gate_n vss 3f $ wire
Cw18 gate_s vss 2f $ wire
Cw19 clk_out vss 2f $ wire
.ends outbuf
