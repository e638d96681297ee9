* injection pulse generator
.include phasebuf.sp
.subckt pulsegen vdd vss vring ref_b inj_en trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk

* buffer the enable
XMP1 en_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN1 en_n inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* delay ref_b by the pulse width
XMP3 d1 ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the pulse width
XMN3 d1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width
XMP4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the pulse width
XMN4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width
XMP5 dly_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the pulse width
XMN5 dly_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width

* gate the pulse
XMP6 pulse_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores pulse_n after the pulse
XMP7 pulse_n dly_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the pulse
XMP8 pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pulse_n high while disabled
XMN6 pulse_n ref_b ps1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ last to arrive, so on top
XMN7 ps1 dly_n ps2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMN8 ps2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* drive the injection switch
XMP9 inj pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up to an 8 um switch gate
XMN9 inj pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* copy the pulse gate
* The replica runs whatever inj_en is, so its coupling node stays biased and trk_clk is gated in the latch instead.
XMP10 rep_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMP6
XMN10 rep_n ref_b rs1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMN6
XMN11 rs1 vdd rs2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMN7
XMN12 rs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMN8

* copy phase buffer B
XPB vring vss rep_n rep_out phasebuf

* couple the replica edge
XC1 rep_out a sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ same load on the replica as on buffer B
XR1 a vbias vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 75 kOhm, holds the edge for a few nanoseconds

* bias at the trip point
XMP11 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ratio as the gain stage
XMN13 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same ratio as the gain stage

* amplify the edge
XMP12 ia a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ little input load
XMN14 ia a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS

* reset while ref_b or the enable is low
XMP13 r_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMP14 r_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN15 r_n ref_b rr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN16 rr1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMP15 r r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN17 r r_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* detect the edge below the bias
XMP16 det ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN18 det ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so ia must fall well below the bias
XMP17 set_n det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMP28 set_n r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN19 set_n det sr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN30 sr1 r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* hold trk_clk in a reset-dominant latch
* trk_clk rises at the replica edge and falls with ref_b, so the sampler has the whole high phase to resolve.
XMP18 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMP19 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN20 q set_n qs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN21 qs1 q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMP20 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMP21 q_n r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN22 q_n q qs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN23 qs2 r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* trim the delay on the rising sampling edge
* Each capacitor channel is driven by its own trim input inverter, so a set bit inverts it and a clear bit leaves it depleted.
* The set path drives tn directly and the latch only holds it, to keep two gates out of the sampling edge's delay.
XMP22 tn q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tn high once latched
XMP30 tn set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so each trim capacitor adds 5 ps
XMN24 tn q_n tn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN32 tn1 set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMC0 tb_n0 tn tb_n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.7 fF, one trim step
XMC1 tb_n1 tn tb_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two steps
XMC2 tb_n2 tn tb_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four steps
XMC3 tb_n3 tn tb_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight steps

* buffer the trim inputs
XMP23 tb_n0 trk_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN25 tb_n0 trk_trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP24 tb_n1 trk_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN26 tb_n1 trk_trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP25 tb_n2 trk_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds its capacitor channel against the tn edge
XMN27 tb_n2 trk_trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its capacitor channel against the tn edge
XMP26 tb_n3 trk_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds its capacitor channel against the tn edge
XMN28 tb_n3 trk_trim3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds its capacitor channel against the tn edge

* drive the sampler clock
XMP29 tx tn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of 3 into the driver
XMN31 tx tn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong fall, it starts the sampling edge
XMP27 trk_clk tx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sampler clock pin, about 20 fF
XMN29 trk_clk tx vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* add wire loads
Cw1 en_n vss 2f $ wire
Cw2 en vss 3f $ wire
Cw3 d1 vss 2f $ wire
Cw4 d2 vss 2f $ wire
Cw5 dly_n vss 2f $ wire
Cw6 pulse_n vss 2.5f $ wire
Cw7 ps1 vss 2f $ wire
Cw8 ps2 vss 2f $ wire
Cw9 inj vss 2f $ wire
Cw10 rep_n vss 2f $ wire
Cw11 rs1 vss 2f $ wire
Cw12 rs2 vss 2f $ wire
Cw13 rep_out vss 4f $ wire
Cw14 a vss 2f $ wire
Cw15 vbias vss 2f $ wire
Cw16 ia vss 2f $ wire
Cw17 r_n vss 2f $ wire
Cw18 rr1 vss 2f $ wire
Cw19 r vss 2.5f $ wire
Cw20 set_n vss 2f $ wire
Cw21 det vss 2f $ wire
Cw22 sr1 vss 2f $ wire
Cw23 q vss 2f $ wire
Cw24 q_n vss 2f $ wire
Cw25 qs1 vss 2f $ wire
Cw26 qs2 vss 2f $ wire
Cw27 tn vss 2.5f $ wire
Cw34 tn1 vss 2f $ wire
Cw28 tb_n0 vss 2f $ wire
Cw29 tb_n1 vss 2f $ wire
Cw30 tb_n2 vss 2f $ wire
Cw31 tb_n3 vss 2f $ wire
Cw32 trk_clk vss 2f $ wire
Cw33 tx vss 2f $ wire
.ends pulsegen
