* ring phase buffer
.subckt phasebuf vring vss in out
XMP out in vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reaches three quarters of vring into a sampler input at the fast corner
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a third of the PMOS, so the outputs cross near mid-vring at every corner
.ends phasebuf
