* ring phase buffer
.subckt phasebuf vring vss in out
XMP out in vring vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full swing into a sampler input at 1.3 GHz
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a third of the PMOS, so the outputs cross near mid-vring at every corner
.ends phasebuf
