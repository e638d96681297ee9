* ring-rate counter with reference capture
.include tspc.sp

.subckt counter vdd vss clk_int ref_b count4 count3 count2 count1 count0

* clock buffers
XIB1P clkn clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimer and the next inverter
XIB1N clkn clk_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
XIB2P ck clkn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the five count flops
XIB2N ck clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* count flops
XF0 vdd vss ck d0 q0 tspc
XF1 vdd vss ck d1 q1 tspc
XF2 vdd vss ck d2 q2 tspc
XF3 vdd vss ck d3 q3 tspc
XF4 vdd vss ck d4 q4 tspc

* complements
XIQ0P q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the carry and sum gates
XIQ0N q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XIQ1P q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the carry and sum gates
XIQ1N q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XIQ2P q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the carry and sum gates
XIQ2N q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XIQ3P q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the carry and sum gates
XIQ3N q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XIQ4P q4b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the carry and sum gates
XIQ4N q4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

* carry lookahead
XNC01PA c2b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XNC01PB c2b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XNC01NA c2b q0 nc01_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, 2x a single NMOS
XNC01NB nc01_n q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, 2x a single NMOS
XIC2P c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XIC2N c2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XNC23PA n23 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XNC23PB n23 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XNC23NA n23 q2 nc23_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, 2x a single NMOS
XNC23NB nc23_n q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, 2x a single NMOS
XOC3PA oc3_p c2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 4x the NMOS
XOC3PB c3 q2b oc3_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 4x the NMOS
XOC3NA c3 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XOC3NB c3 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XIC3P c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XIC3N c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XOC4PA oc4_p c2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 4x the NMOS
XOC4PB c4 n23 oc4_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 4x the NMOS
XOC4NA c4 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XOC4NB c4 n23 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XIC4P c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XIC4N c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

* next count
XID0P d0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ toggle of bit 0
XID0N d0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XXS1P1 xs1_p1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS1P2 d1 q0b xs1_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS1P3 xs1_p2 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS1P4 d1 q0 xs1_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS1N1 d1 q1 xs1_n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS1N2 xs1_n1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS1N3 d1 q1b xs1_n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS1N4 xs1_n2 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS2P1 xs2_p1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS2P2 d2 c2b xs2_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS2P3 xs2_p2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS2P4 d2 c2 xs2_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS2N1 d2 q2 xs2_n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS2N2 xs2_n1 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS2N3 d2 q2b xs2_n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS2N4 xs2_n2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS3P1 xs3_p1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS3P2 d3 c3b xs3_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS3P3 xs3_p2 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS3P4 d3 c3 xs3_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS3N1 d3 q3 xs3_n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS3N2 xs3_n1 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS3N3 d3 q3b xs3_n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS3N4 xs3_n2 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS4P1 xs4_p1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS4P2 d4 c4b xs4_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS4P3 xs4_p2 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS4P4 d4 c4 xs4_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up, 2x the single PMOS
XXS4N1 d4 q4 xs4_n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS4N2 xs4_n1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS4N3 d4 q4b xs4_n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS
XXS4N4 xs4_n2 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stacked, 2x a single NMOS

* reference retimer, on the falling edge of clk_int
XR1 vdd vss clkn ref_b r1 tspc
XR2 vdd vss clkn r1 ckr tspc

* capture clock
XIK1P cn ckr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ten gates of the capture flops
XIK1N cn ckr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
XIK2P cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ten gates of the capture flops
XIK2N cp cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS

* capture flop 0
XTM0N q0 cn m0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTM0P q0 cp m0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIM0P mb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate and the keeper
XIM0N mb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKM0PA km0_u mb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM0PE m0 cn km0_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM0NE m0 cp km0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKM0NA km0_d mb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XTS0N mb0 cp s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTS0P mb0 cn s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIS0P count0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output route
XIS0N count0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKS0PA ks0_u count0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS0PE s0 cp ks0_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS0NE s0 cn ks0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKS0NA ks0_d count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* capture flop 1
XTM1N q1 cn m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTM1P q1 cp m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIM1P mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate and the keeper
XIM1N mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKM1PA km1_u mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM1PE m1 cn km1_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM1NE m1 cp km1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKM1NA km1_d mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XTS1N mb1 cp s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTS1P mb1 cn s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIS1P count1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output route
XIS1N count1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKS1PA ks1_u count1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS1PE s1 cp ks1_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS1NE s1 cn ks1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKS1NA ks1_d count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* capture flop 2
XTM2N q2 cn m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTM2P q2 cp m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIM2P mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate and the keeper
XIM2N mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKM2PA km2_u mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM2PE m2 cn km2_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM2NE m2 cp km2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKM2NA km2_d mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XTS2N mb2 cp s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTS2P mb2 cn s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIS2P count2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output route
XIS2N count2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKS2PA ks2_u count2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS2PE s2 cp ks2_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS2NE s2 cn ks2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKS2NA ks2_d count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* capture flop 3
XTM3N q3 cn m3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTM3P q3 cp m3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIM3P mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate and the keeper
XIM3N mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKM3PA km3_u mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM3PE m3 cn km3_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM3NE m3 cp km3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKM3NA km3_d mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XTS3N mb3 cp s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTS3P mb3 cn s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIS3P count3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output route
XIS3N count3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKS3PA ks3_u count3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS3PE s3 cp ks3_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS3NE s3 cn ks3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKS3NA ks3_d count3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* capture flop 4
XTM4N q4 cn m4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTM4P q4 cp m4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIM4P mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate and the keeper
XIM4N mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKM4PA km4_u mb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM4PE m4 cn km4_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKM4NE m4 cp km4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKM4NA km4_d mb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XTS4N mb4 cp s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XTS4P mb4 cn s4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light clock load
XIS4P count4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output route
XIS4N count4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKS4PA ks4_u count4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS4PE s4 cp ks4_u vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds the node
XKS4NE s4 cn ks4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XKS4NA ks4_d count4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* wire
Cclkn clkn vss 4f $ wire
Cck ck vss 6f $ wire
Cq0 q0 vss 3.5f $ wire
Cq1 q1 vss 3.5f $ wire
Cq2 q2 vss 3.5f $ wire
Cq3 q3 vss 3.5f $ wire
Cq4 q4 vss 3.5f $ wire
Cq0b q0b vss 3f $ wire
Cq1b q1b vss 3f $ wire
Cq2b q2b vss 3f $ wire
Cq3b q3b vss 3f $ wire
Cq4b q4b vss 3f $ wire
Cd0 d0 vss 3f $ wire
Cd1 d1 vss 3f $ wire
Cd2 d2 vss 3f $ wire
Cd3 d3 vss 3f $ wire
Cd4 d4 vss 3f $ wire
Cc2b c2b vss 2.8f $ wire
Cc2 c2 vss 2.8f $ wire
Cn23 n23 vss 2.8f $ wire
Cc3 c3 vss 2.8f $ wire
Cc3b c3b vss 2.8f $ wire
Cc4 c4 vss 2.8f $ wire
Cc4b c4b vss 2.8f $ wire
Cr1 r1 vss 2.5f $ wire
Cckr ckr vss 3f $ wire
Ccn cn vss 5f $ wire
Ccp cp vss 5f $ wire
Cm0 m0 vss 2.3f $ wire
Cmb0 mb0 vss 2.3f $ wire
Cs0 s0 vss 2.3f $ wire
Ccount0 count0 vss 2.5f $ wire
Cm1 m1 vss 2.3f $ wire
Cmb1 mb1 vss 2.3f $ wire
Cs1 s1 vss 2.3f $ wire
Ccount1 count1 vss 2.5f $ wire
Cm2 m2 vss 2.3f $ wire
Cmb2 mb2 vss 2.3f $ wire
Cs2 s2 vss 2.3f $ wire
Ccount2 count2 vss 2.5f $ wire
Cm3 m3 vss 2.3f $ wire
Cmb3 mb3 vss 2.3f $ wire
Cs3 s3 vss 2.3f $ wire
Ccount3 count3 vss 2.5f $ wire
Cm4 m4 vss 2.3f $ wire
Cmb4 mb4 vss 2.3f $ wire
Cs4 s4 vss 2.3f $ wire
Ccount4 count4 vss 2.5f $ wire
Cnc01_n nc01_n vss 2f $ wire
Cnc23_n nc23_n vss 2f $ wire
Coc3_p oc3_p vss 2f $ wire
Coc4_p oc4_p vss 2f $ wire
Cxs1_p1 xs1_p1 vss 2f $ wire
Cxs1_p2 xs1_p2 vss 2f $ wire
Cxs1_n1 xs1_n1 vss 2f $ wire
Cxs1_n2 xs1_n2 vss 2f $ wire
Cxs2_p1 xs2_p1 vss 2f $ wire
Cxs2_p2 xs2_p2 vss 2f $ wire
Cxs2_n1 xs2_n1 vss 2f $ wire
Cxs2_n2 xs2_n2 vss 2f $ wire
Cxs3_p1 xs3_p1 vss 2f $ wire
Cxs3_p2 xs3_p2 vss 2f $ wire
Cxs3_n1 xs3_n1 vss 2f $ wire
Cxs3_n2 xs3_n2 vss 2f $ wire
Cxs4_p1 xs4_p1 vss 2f $ wire
Cxs4_p2 xs4_p2 vss 2f $ wire
Cxs4_n1 xs4_n1 vss 2f $ wire
Cxs4_n2 xs4_n2 vss 2f $ wire
Ckm0_u km0_u vss 2f $ wire
Ckm0_d km0_d vss 2f $ wire
Cks0_u ks0_u vss 2f $ wire
Cks0_d ks0_d vss 2f $ wire
Ckm1_u km1_u vss 2f $ wire
Ckm1_d km1_d vss 2f $ wire
Cks1_u ks1_u vss 2f $ wire
Cks1_d ks1_d vss 2f $ wire
Ckm2_u km2_u vss 2f $ wire
Ckm2_d km2_d vss 2f $ wire
Cks2_u ks2_u vss 2f $ wire
Cks2_d ks2_d vss 2f $ wire
Ckm3_u km3_u vss 2f $ wire
Ckm3_d km3_d vss 2f $ wire
Cks3_u ks3_u vss 2f $ wire
Cks3_d ks3_d vss 2f $ wire
Ckm4_u km4_u vss 2f $ wire
Ckm4_d km4_d vss 2f $ wire
Cks4_u ks4_u vss 2f $ wire
Cks4_d ks4_d vss 2f $ wire
.ends counter
