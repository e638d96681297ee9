* true single-phase clock flop
.subckt tspc vdd vss clk d q

* input stage, x follows d while clk is low
XM1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up, 2x the NMOS
XM2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up, 2x the NMOS
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on d

* precharged stage, evaluates on the rising edge
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y within half a period
XM5 y x b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast discharge of y keeps the output glitch small
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast discharge of y keeps the output glitch small

* output stage
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives z up within half a period
XM8 z clk c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the y discharge, limits the glitch on z
XM9 c y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the y discharge, limits the glitch on z

* output inverter
XM10 q z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 20 fF of gates and route
XM11 q z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS, centred trip point

* wire
Ca a vss 2f $ wire
Cx x vss 2.1f $ wire
Cy y vss 2.1f $ wire
Cb b vss 2f $ wire
Cz z vss 2.1f $ wire
Cc c vss 2f $ wire
Cq q vss 2.3f $ wire
.ends tspc
