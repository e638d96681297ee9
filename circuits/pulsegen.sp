* injection pulse generator
.subckt pulsegen vdd vss vchain ref_b inj_en trk_trim5 trk_trim4 trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk

* buffer the enable
XMP1 en_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMN1 en_n inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* copy ring stages
* rd2 is loaded like a ring node. The later copies carry only their own loads, so that rd2 to rd6 spans about two and a half
* ring stages and rd4 to rd6, the pulse width, about one and a quarter.
* They switch on every ref_b edge whatever inj_en is, and run from vchain, so their charge never reaches vring.
XMPD1 rd1 ref_b vchain vchain sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only resets rd1 in the low phase, light load on ref_b
XMND1 rd1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ starts the chain from the reference edge
XMPD2 rd2 rd1 vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND2 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMPD3 rd3 rd2 vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ two ring stages in parallel
XMND3 rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ two ring stages in parallel
XMPD4 rd4 rd3 vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ two ring stages in parallel
XMND4 rd4 rd3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ two ring stages in parallel
XMXD1 rd1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG1 vss rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD1 rd1 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMXD2 rd2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG2 vss rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMHD2 rd2 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hold drain of a ring node
XMBP2 vchain rd2 vchain vchain sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate of buffer A
XMBN2 vss rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate of buffer A
XMPD5 rd5 rd4 vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND5 rd5 rd4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMPD6 rd6 rd5 vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMND6 rd6 rd5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMXD5 rd5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG5 vss rd5 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node
XMXD6 rd6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled drain of a ring node
XMXG6 vss rd6 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cross-coupled gate of a ring node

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
* set_n, late_n and end_n are dynamic: precharged while ref_b is low and held low by their stacks once the stage copy has risen.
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

* detect rd6 for the pulse end
XMP45 end_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMN45 end_n rd6 er1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the start detect
XMN46 er1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair

* delay both pulse edges as the sampler clock
* Each edge passes a copy of the sampler clock's VDD stages, with the trim node loaded as at mid code, so that those stages'
* delay cancels against the sampler clock's at every corner. The flip also needs part of the gap from trk_clk not to scale
* with the ring period, and eb1 and eb2 add it. lb1 and lb2 are twice as wide, which starts the pulse earlier and widens it
* most at the slow corner, where the copies alone made it shortest.
XMP51 lb1 late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice eb1
XMN51 lb1 late_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the PMOS
XMP52 lb2 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as XMP51
XMN52 lb2 lb1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the PMOS
XMP53 eb1 end_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fixed part of the gap
XMN53 eb1 end_n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the PMOS
XMP54 eb2 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fixed part of the gap
XMN54 eb2 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the PMOS
XMP47 la1 lb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.54 ps=2.54 $ as XMP40
XMN47 la1 lb2 vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ as XMN40
XMP48 la2 la1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP41
XMN48 la2 la1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMN41
XMCS1 vss la2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set trim bits at mid code
XMCS0 vdd la2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear trim bits at mid code
XMP44 late la2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP27
XMN44 late la2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN29
XMP49 ea1 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.54 ps=2.54 $ as XMP40
XMN49 ea1 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ as XMN40
XMP50 ea2 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP41
XMN50 ea2 ea1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMN41
XMCE1 vss ea2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set trim bits at mid code
XMCE0 vdd ea2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear trim bits at mid code
XMPE ea3 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP27
XMNE ea3 ea2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN29
* The end takes one more inverter than the start. Driving the pulse gate's PMOS from the slow ea2 ramp
* ended the pulse early at the slow corner, where it shrank to a fifth of a ring stage at N = 16.
XMPF end_d ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the 3 um and 1.5 um gates
XMNF end_d ea3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the PMOS

* gate the pulse
XMP6 pulse_n late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores pulse_n after the pulse
XMP7 pulse_n end_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the pulse, wide so that the end path takes as long as the start path
XMP8 pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pulse_n high while disabled
XMN6 pulse_n late ps1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ last to arrive, so on top
XMN7 ps1 end_d ps2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMN8 ps2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* drive the injection switch
XMP9 inj pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an 8 um switch gate and the PMOS gate inverter
XMN9 inj pulse_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* add wire loads
Cw1 en_n vss 2f $ wire
Cw2 en vss 3f $ wire
Cw3 end_n vss 2f $ wire
Cw4 er1 vss 2f $ wire
Cw6 pulse_n vss 2.5f $ wire
Cw7 ps1 vss 2f $ wire
Cw8 ps2 vss 2f $ wire
Cw9 inj vss 2f $ wire
Cw10 rd1 vss 5f $ wire
Cw11 rd2 vss 17f $ wire, as on a drawn ring node
Cw12 rd3 vss 1f $ wire
Cw13 rd4 vss 1f $ wire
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
Cw28 rd5 vss 4f $ wire
Cw29 rd6 vss 4f $ wire
Cw30 la1 vss 2f $ wire
Cw31 la2 vss 3f $ wire
Cw32 ea1 vss 2f $ wire
Cw33 ea2 vss 3f $ wire
Cw34 ea3 vss 2f $ wire
Cw35 end_d vss 2f $ wire
Cw36 lb1 vss 2f $ wire
Cw37 lb2 vss 2f $ wire
Cw38 eb1 vss 2f $ wire
Cw39 eb2 vss 2f $ wire
.ends pulsegen
