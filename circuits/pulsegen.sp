* injection pulse generator
.include phasebuf.sp
.subckt pulsegen vdd vss vring ref_b inj_en trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk

* enable input
XMP1 en_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum input load
XMN1 en_n inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum

* pulse-width delay
XMP3 d1 ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * long, sets the pulse width
XMN3 d1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * long, sets the pulse width
XMP4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 * long, sets the pulse width
XMN4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * long, sets the pulse width
XMP5 dly_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * long, sets the pulse width
XMN5 dly_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * long, sets the pulse width

* pulse gate
XMP6 pulse_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * restores pulse_n after the pulse
XMP7 pulse_n dly_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * ends the pulse
XMP8 pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * holds pulse_n high while disabled
XMN6 pulse_n ref_b ps1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * last to arrive, so on top
XMN7 ps1 dly_n ps2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * three in series
XMN8 ps2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * three in series

* switch driver
XMP9 inj pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 * up to an 8 um switch gate
XMN9 inj pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * half the PMOS

* replica gate, always running
XMP10 rep_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * matches XMP6
XMN10 rep_n ref_b rs1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * matches XMN6
XMN11 rs1 vdd rs2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * matches XMN7
XMN12 rs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * matches XMN8

* phase buffer replica
XPB vring vss rep_n rep_out phasebuf

* input coupling
XC1 rep_out a sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 * same load on the replica as on buffer B
XR1 a vbias vss sky130_fd_pr__res_high_po w=0.35 l=80 * 75 kOhm, holds the kick for a few nanoseconds

* trip-point reference
XMP11 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * same ratio as the gain stage
XMN13 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * same ratio as the gain stage

* gain stage
XMP12 ia a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * little input load
XMN14 ia a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * half the PMOS

* reset, low while ref_b or the enable is low
XMP13 r_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMP14 r_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN15 r_n ref_b rr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMN16 rr1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMP15 r r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN17 r r_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum

* set detector, trips below the bias
XMP16 det ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN18 det ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 * strong, so ia must fall well below the bias
XMP17 set_n det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMP28 set_n r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN19 set_n det sr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMN30 sr1 r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair

* reset-dominant latch
XMP18 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMP19 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN20 q set_n qs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMN21 qs1 q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMP20 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMP21 q_n r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN22 q_n q qs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair
XMN23 qs2 r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * series pair

* trim stage, rising at the sampling edge
* Each capacitor channel is driven by its own trim input inverter, so a set bit inverts it and a clear bit leaves it depleted.
XMP22 tn q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 * weak, so each trim capacitor adds 5 ps
XMN24 tn q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMC0 tb_n0 tn tb_n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 * 1.7 fF, one trim step
XMC1 tb_n1 tn tb_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 * two steps
XMC2 tb_n2 tn tb_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 * four steps
XMC3 tb_n3 tn tb_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 * eight steps

* trim inputs
XMP23 tb_n0 trk_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum input load
XMN25 tb_n0 trk_trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP24 tb_n1 trk_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum input load
XMN26 tb_n1 trk_trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP25 tb_n2 trk_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 * holds its capacitor channel against the tn edge
XMN27 tb_n2 trk_trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * holds its capacitor channel against the tn edge
XMP26 tb_n3 trk_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 * holds its capacitor channel against the tn edge
XMN28 tb_n3 trk_trim3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 * holds its capacitor channel against the tn edge

* sampler clock driver
XMP29 tx tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 * minimum
XMN31 tx tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 * minimum
XMP27 trk_clk tx vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 * one sampler clock pin
XMN29 trk_clk tx vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 * half the PMOS

* wire loads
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
Cw14 rep_out vss 4f $ wire
Cw15 a vss 2f $ wire
Cw16 vbias vss 2f $ wire
Cw17 ia vss 2f $ wire
Cw18 r_n vss 2f $ wire
Cw19 rr1 vss 2f $ wire
Cw20 r vss 2.5f $ wire
Cw21 set_n vss 2f $ wire
Cw37 det vss 2f $ wire
Cw22 sr1 vss 2f $ wire
Cw23 q vss 2f $ wire
Cw24 q_n vss 2f $ wire
Cw25 qs1 vss 2f $ wire
Cw26 qs2 vss 2f $ wire
Cw27 tn vss 2.5f $ wire
Cw32 tb_n0 vss 2f $ wire
Cw33 tb_n1 vss 2f $ wire
Cw34 tb_n2 vss 2f $ wire
Cw35 tb_n3 vss 2f $ wire
Cw36 trk_clk vss 2f $ wire
Cw38 tx vss 2f $ wire
.ends pulsegen
