* sense-amplifier flop, PMOS input
.subckt saff_core vdd vss clk inp inn q qb clkb tail xn xp outn outp setb resetb nq nqb

* clock inverter
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the reset switches within the low phase
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 80 fF of tail and compensation gates, and its fall starts the decision

* tail and input pair
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drops little at the full pair current
XMP1 xn inp tail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ near Lmin for overdrive, 1.8 um2 for 6.2 mV pair offset sigma
XMP2 xp inn tail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ near Lmin for overdrive, 1.8 um2 for 6.2 mV pair offset sigma

* input load compensation
XMK1 clkb inp clkb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ inverted while the pair is off, so the input charge stays put
XMK2 clkb inn clkb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ inverted while the pair is off, so the input charge stays put

* cross-coupled latch
XML1 outn outp xn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong regeneration from the pair drains
XML2 outp outn xp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong regeneration from the pair drains
XML3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast regeneration, area for offset
XML4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast regeneration, area for offset

* reset to ground while clk is low
XMR1 xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, resets within the low phase
XMR2 xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, resets within the low phase
XMR3 outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, resets within the low phase
XMR4 outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, resets within the low phase

* output inverters, equal loads on both sides
XMIP1 setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the latch nodes
XMIN1 setb outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low trip point, follows the rising node early
XMIP2 resetb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the latch nodes
XMIN2 resetb outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low trip point, follows the rising node early

* NAND set-reset latch
XMQP1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output wire
XMQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output wire
XMQN1 q setb nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, set input first
XMQN2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
XMBP1 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output wire
XMBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output wire
XMBN1 qb resetb nqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, reset input first
XMBN2 nqb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
.ends saff_core

* flop with estimated wire loads, for blocks not yet drawn
.subckt saff vdd vss clk inp inn q qb
XCORE vdd vss clk inp inn q qb clkb tail xn xp outn outp setb resetb nq nqb saff_core

* wire
Cclkb clkb vss 2.5f $ wire
Ctail tail vss 2.3f $ wire
Cxn xn vss 2.2f $ wire
Cxp xp vss 2.2f $ wire
Coutn outn vss 2.3f $ wire
Coutp outp vss 2.3f $ wire
Csetb setb vss 2.2f $ wire
Cresetb resetb vss 2.2f $ wire
Cnq nq vss 2f $ wire
Cnqb nqb vss 2f $ wire
Cq q vss 2.5f $ wire
Cqb qb vss 2.5f $ wire
.ends saff
