* injection pulse generator
.subckt pulsegen vdd vss vring ref_b inj_en trk_trim5 trk_trim4 trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk

* buffer the enable
XMP1 en_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN1 en_n inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* copy ring stages
* The stages are loaded like ring nodes, so the pulse follows the sampling edge by a delay that moves with the ring period.
* They switch on every ref_b edge whatever inj_en is, so they load vring the same with injection off and on.
XMPD1 rd1 ref_b vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only resets rd1 in the low phase, light load on ref_b
XMND1 rd1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ starts the chain from the reference edge
XMPD2 rd2 rd1 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND2 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMPD3 rd3 rd2 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND3 rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMPD4 rd4 rd3 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND4 rd4 rd3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMXD1 rd1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG1 vss rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD1 rd1 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMXD2 rd2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG2 vss rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD2 rd2 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMBP2 vring rd2 vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate of buffer A
XMBN2 vss rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate of buffer A
XMXD3 rd3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG3 vss rd3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD3 rd3 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMBP3 vring rd3 vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2 $ gates of buffers A and B
XMBN3 vss rd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ gates of buffers A and B
XMXD4 rd4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG4 vss rd4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD4 rd4 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMBP4 vring rd4 vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2 $ gates of buffers A and B
XMBN4 vss rd4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ gates of buffers A and B
XCD3 rd3 vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67 $ 27 fF, with the one on rd4 sets the gap from trk_clk to the pulse near the crossing half a ring period before the null
XCD4 rd4 vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67 $ 27 fF, as on rd3

* trim the sampler clock
* Each capacitor channel is driven by its own trim input inverter, so a set bit inverts it while sa2 falls and a clear bit leaves it depleted.
XMC0 tb_n0 sa2 tb_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the overlap is small against the switched channel, and about 1.2 ps a step at tt on a VDD swing
XMC1 tb_n1 sa2 tb_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 trim steps
XMC2 tb_n2 sa2 tb_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 trim steps
XMC3 tb_n3 sa2 tb_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 trim steps
XMC4 tb_n4 sa2 tb_n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 trim steps
XMC5 tb_n5 sa2 tb_n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 trim steps

* buffer the trim inputs
XMP23 tb_n0 trk_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN25 tb_n0 trk_trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP24 tb_n1 trk_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN26 tb_n1 trk_trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP25 tb_n2 trk_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN27 tb_n2 trk_trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP26 tb_n3 trk_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN28 tb_n3 trk_trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP34 tb_n4 trk_trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds its capacitor channel against the sa2 edge
XMN34 tb_n4 trk_trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its capacitor channel against the sa2 edge
XMP35 tb_n5 trk_trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds its capacitor channel against the sa2 edge
XMN35 tb_n5 trk_trim5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds its capacitor channel against the sa2 edge

* detect rd2 for the sampler clock
* set_n and late_n are dynamic: precharged while ref_b is low and held low by their stacks once the stage copy has risen.
XMP17 set_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMN19 set_n rd2 sr1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on top, so ref_b rising shares no charge with set_n; same as the pulse detect, so their delays cancel
XMN30 sr1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair

* delay and drive the sampler clock
XMP40 sa1 set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.54 ps=2.54 $ its delay into the 4.5 um gate places the untrimmed flip near mid-range
XMN40 sa1 set_n vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ half the PMOS
XMP41 sa2 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only restores sa2 in the low phase of ref_b
XMN41 sa2 sa1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ its current and the trim capacitors set the trim step
XMP27 trk_clk sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sampler clock pin, about 20 fF
XMN29 trk_clk sa2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* detect rd4 for the pulse
XMP42 late_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMN42 late_n rd4 lr1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the sampler clock detect
XMN43 lr1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair
XMP44 late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the pulse gate and delay line with an edge like ref_b
XMN44 late late_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the PMOS

* delay late by the pulse width
XMP3 d1 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the pulse width
XMN3 d1 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width
XMP4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the pulse width
XMN4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width
XMP5 dly_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the pulse width
XMN5 dly_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse width

* gate the pulse
XMP6 pulse_n late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores pulse_n after the pulse
XMP7 pulse_n dly_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the pulse
XMP8 pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pulse_n high while disabled
XMN6 pulse_n late ps1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ last to arrive, so on top
XMN7 ps1 dly_n ps2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMN8 ps2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* drive the injection switch
XMP9 inj pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an 8 um switch gate and the PMOS gate inverter
XMN9 inj pulse_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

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
Cw10 rd1 vss 5f $ wire
Cw11 rd2 vss 17f $ wire, as on a drawn ring node
Cw12 rd3 vss 17f $ wire, as on a drawn ring node
Cw13 rd4 vss 17f $ wire, as on a drawn ring node
Cw14 set_n vss 2f $ wire
Cw15 sr1 vss 2f $ wire
Cw16 tb_n0 vss 2f $ wire
Cw17 tb_n1 vss 2f $ wire
Cw18 tb_n2 vss 2f $ wire
Cw19 tb_n3 vss 2f $ wire
Cw20 tb_n4 vss 2.5f $ wire
Cw21 tb_n5 vss 3f $ wire
Cw22 trk_clk vss 2f $ wire
Cw23 sa1 vss 2f $ wire
Cw24 sa2 vss 3f $ wire
Cw25 late_n vss 2f $ wire
Cw26 lr1 vss 2f $ wire
Cw27 late vss 3f $ wire
.ends pulsegen
