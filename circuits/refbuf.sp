* reference clock buffer
.subckt refbuf vdd vss ref_in ref_b clk_ctrl

* buffer the reference
XMP1 n1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the input near 3 fF
XMN1 n1 ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper of 2.4
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the PMOS
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ taper of 2.4
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ half the PMOS
XMP4 ref_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 40 to 60 fF at about 100 ps edges
XMN4 ref_b n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a third of the PMOS, for equal edges

* tap the logic clock behind ref_b
XMP5 c1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on n3
XMN5 c1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP6 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN6 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP7 clk_ctrl c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a gate load and a short wire
XMN7 clk_ctrl c2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the PMOS

* add wire loads
Cw1 n1 vss 2f $ wire
Cw2 n2 vss 3f $ wire
Cw3 n3 vss 3f $ wire
Cw4 ref_b vss 5f $ wire
Cw5 c1 vss 2f $ wire
Cw6 c2 vss 2f $ wire
Cw7 clk_ctrl vss 4f $ wire
.ends refbuf
