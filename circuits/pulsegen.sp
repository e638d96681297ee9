* injection pulse generator
.subckt pulsegen vdd vss vchain ref_b inj_en trk_trim5 trk_trim4 trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk

* buffer the enable
XMPEN1 en_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum input load
XMNEN1 en_n inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPEN2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMNEN2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* split the reference into true and complement
* The n side of stage 1 starts one inverter earlier, because its rising output waits for the p side's
* falling one through the cross-coupled pair. Started from ref_b and one inverter, the two sides stayed
* 80 to 240 ps apart up to stage 5.
XMPRB rbn ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the n side of stage 1
XMNRB rbn ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
XMPRT1 rbt1 ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on ref_b
XMNRT1 rbt1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS
XMPRT2 rbt rbt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one inverter behind rbn
XMNRT2 rbt rbt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS

* copy the ring stages
* Each stage is a ring stage on vchain, so a chain edge takes a fixed number of ring stage delays at every
* corner and temperature. Every stage has one rising and one falling output, as in the ring, and the detects
* all read rising outputs with equal loads. The sampler clock is taken from stage 3, the pulse start from
* stage 4 and the pulse end from stage 5.
* stage 1
XMP1P c1p rbt vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN1P c1p rbt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMP1N c1n rbn vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN1N c1n rbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMX1P c1p c1n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMX1N c1n c1p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMH1P c1p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
XMH1N c1n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
* stage 2
XMP2P c2p c1p vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN2P c2p c1p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMP2N c2n c1n vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN2N c2n c1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMX2P c2p c2n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMX2N c2n c2p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMH2P c2p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
XMH2N c2n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
* stage 3
XMP3P c3p c2p vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN3P c3p c2p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMP3N c3n c2n vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN3N c3n c2n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMX3P c3p c3n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMX3N c3n c3p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMH3P c3p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
XMH3N c3n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
* stage 4
XMP4P c4p c3p vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN4P c4p c3p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMP4N c4n c3n vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN4N c4n c3n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMX4P c4p c4n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMX4N c4n c4p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMH4P c4p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
XMH4N c4n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
* stage 5
XMP5P c5p c4p vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN5P c5p c4p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMP5N c5n c4n vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring stage PMOS
XMN5N c5n c4n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage NMOS
XMX5P c5p c5n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMX5N c5n c5p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ring cross-coupled pair
XMH5P c5p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold
XMH5N c5n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain of a ring node's hold

* load the last stage as a ring stage loads it
XMLPP vchain c5p vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate of a ring stage PMOS
XMLNP vss c5p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate of a ring stage NMOS
XMLPN vchain c5n vchain vchain sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate of a ring stage PMOS
XMLNN vss c5n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate of a ring stage NMOS

* load the untapped outputs as the detects load the tapped ones
XMG1P vss c1p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG1N vss c1n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG2P vss c2p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG2N vss c2n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG3P vss c3p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG4N vss c4n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output
XMG5P vss c5p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the detect on a tapped output

* detect c3n for the sampler clock
XMDSP set_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMDS1 set_n c3n sr1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on top, so ref_b rising shares no charge with the output
XMDS2 sr1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair

* detect c4p for the pulse start
XMDLP late_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMDL1 late_n c4p lr1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on top, so ref_b rising shares no charge with the output
XMDL2 lr1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair

* detect c5n for the pulse end
XMDEP end_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, precharges in the low phase
XMDE1 end_n c5n er1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on top, so ref_b rising shares no charge with the output
XMDE2 er1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair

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

* delay and drive the sampler clock
XMPS1 sa1 set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ light load on the detect
XMNS1 sa1 set_n vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ half the PMOS
XMPS2 sa2 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only restores sa2 in the low phase of ref_b
XMNS2 sa2 sa1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ its current and the trim capacitors set the trim step
XMPS3 trk_clk sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sampler clock pin, about 20 fF
XMNS3 trk_clk sa2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* copy the sampler clock path for the pulse start
* Both pulse edges pass copies of the sampler clock's VDD stages, with the trim node loaded as at mid code
* through replicas of the trim inverters, so that those stages' delays cancel.
XMPL1 la1 late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ as XMPS1
XMNL1 la1 late_n vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ as XMNS1
XMPL2 la2 la1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPS2
XMNL2 la2 la1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMNS2
XMCL0 lt0 la2 lt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC0
XMCL1 lt1 la2 lt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC1
XMCL2 lt2 la2 lt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC2
XMCL3 lt3 la2 lt3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC3
XMCL4 lt4 la2 lt4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC4
XMCL5 lt5 la2 lt5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC5
XMTL0 lt0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTL1 lt1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTL2 lt2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTL3 lt3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTL4 lt4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds a clear bit as its trim inverter does
XMTL5 lt5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the set bit as its trim inverter does
XMPL3 la3 la2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMPS3
XMNL3 la3 la2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMNS3
* copy the sampler's clock inverter and its load
XMPL4 la4 la3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the sampler's XMCP
XMNL4 la4 la3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the sampler's XMCN
XMTL vdd la4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate of the sampler's tail
XMKL la4 vss la4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the sampler's input compensation devices
XMRL vss la4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gates of the sampler's resets

* copy the sampler clock path for the pulse end
XMPE1 ea1 end_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ as XMPS1
XMNE1 ea1 end_n vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ as XMNS1
XMPE2 ea2 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPS2
XMNE2 ea2 ea1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMNS2
XMCE0 et0 ea2 et0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC0
XMCE1 et1 ea2 et1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC1
XMCE2 et2 ea2 et2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC2
XMCE3 et3 ea2 et3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC3
XMCE4 et4 ea2 et4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC4
XMCE5 et5 ea2 et5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMC5
XMTE0 et0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTE1 et1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTE2 et2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTE3 et3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a clear bit as its trim inverter does
XMTE4 et4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds a clear bit as its trim inverter does
XMTE5 et5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the set bit as its trim inverter does
XMPE3 ea3 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMPS3
XMNE3 ea3 ea2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMNS3

* delay both pulse edges
* ed1 to end_d set the part of the gap from trk_clk to the pulse end that does not scale with the ring.
* The weak rising stage and the low-threshold end_d get faster when hot, which cancels the falling stages
* and the sampler's own decision time, so that the flip holds over temperature.
XMPLD1 late la4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the pulse gate
XMNLD1 late la4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the PMOS
XMPED1 ed1 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, only restores ed1
XMNED1 ed1 ea3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong, so ed1 falls as soon as ea3 rises
XMPED2 ed2 ed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, its slow ramp is the fixed part of the gap
XMNED2 ed2 ed1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ restores ed2
Ced2 ed2 vss 1.5f $ sets the fixed part of the gap
XMPED3 end_d ed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, only restores end_d
XMNED3 end_d ed2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong, so end_d falls low on the ed2 ramp and ends the pulse earlier when hot

* gate the pulse
XMP6 pulse_n late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores pulse_n after the pulse
XMP7 pulse_n end_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the pulse
XMP8 pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pulse_n high while disabled
XMN6 pulse_n late ps1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ last to arrive, so on top
XMN7 ps1 end_d ps2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMN8 ps2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* drive the injection switch
XMP9 inj pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an 8 um switch gate and the PMOS gate inverter
XMN9 inj pulse_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* add wire loads
Cw1 c1p vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw2 c1n vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw3 c2p vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw4 c2n vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw5 c3p vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw6 c3n vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw7 c4p vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw8 c4n vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw9 c5p vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw10 c5n vss 13.5f $ wire; with the chain supply copying vring, 10.5 fF put the flip at code 14 and 17 fF at 53 (tt, N = 12)
Cw11 rbn vss 3f $ wire
Cw12 rbt vss 3f $ wire
Cw13 en_n vss 2f $ wire
Cw14 en vss 3f $ wire
Cw15 set_n vss 2f $ wire
Cw16 sr1 vss 2f $ wire
Cw17 late_n vss 2f $ wire
Cw18 lr1 vss 2f $ wire
Cw19 end_n vss 2f $ wire
Cw20 er1 vss 2f $ wire
Cw21 tb_n0 vss 2f $ wire
Cw22 tb_n1 vss 2f $ wire
Cw23 tb_n2 vss 2f $ wire
Cw24 tb_n3 vss 2f $ wire
Cw25 tb_n4 vss 2.5f $ wire
Cw26 tb_n5 vss 3f $ wire
Cw27 sa1 vss 2f $ wire
Cw28 sa2 vss 3f $ wire
Cw29 trk_clk vss 2f $ wire
Cw30 la1 vss 2f $ wire
Cw31 la2 vss 3f $ wire
Cw32 la3 vss 7f $ wire, as trk_clk at the top level
Cw33 la4 vss 2.5f $ wire, as the sampler's clkb
Cw34 lt0 vss 2f $ wire, as tb_n0
Cw35 lt1 vss 2f $ wire, as tb_n1
Cw36 lt2 vss 2f $ wire, as tb_n2
Cw37 lt3 vss 2f $ wire, as tb_n3
Cw38 lt4 vss 2.5f $ wire, as tb_n4
Cw39 lt5 vss 3f $ wire, as tb_n5
Cw40 ea1 vss 2f $ wire
Cw41 ea2 vss 3f $ wire
Cw42 ea3 vss 7f $ wire, as trk_clk at the top level
Cw43 et0 vss 2f $ wire, as tb_n0
Cw44 et1 vss 2f $ wire, as tb_n1
Cw45 et2 vss 2f $ wire, as tb_n2
Cw46 et3 vss 2f $ wire, as tb_n3
Cw47 et4 vss 2.5f $ wire, as tb_n4
Cw48 et5 vss 3f $ wire, as tb_n5
Cw49 ed1 vss 2f $ wire
Cw50 ed2 vss 2f $ wire
Cw51 late vss 3f $ wire
Cw52 end_d vss 2f $ wire
Cw53 pulse_n vss 2.5f $ wire
Cw54 ps1 vss 2f $ wire
Cw55 ps2 vss 2f $ wire
Cw56 inj vss 2f $ wire
.ends pulsegen
