* ring-phase time-to-digital converter
.include saff.sp

.subckt tdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0

* samplers, one for each stage
XS1 vdd vss clk1 pa1 na1 tdc0 qb1 saff
XS2 vdd vss ref_b pa2 na2 tdc1 qb2 saff
XS3 vdd vss ref_b pa3 na3 tdc2 qb3 saff
XS4 vdd vss ref_b pa4 na4 tdc3 qb4 saff

* delay the stage-1 clock
* The injection switch loads stage 1 alone, so stage 1 switches about 0.16 LSB
* late in the ring cycle. Its flop is clocked later to move both stage-1
* boundaries back by about 0.1 LSB. Remove this if the ring nodes get equal loads.
XRS1 ref_b clk1 vss sky130_fd_pr__res_high_po w=0.69 l=1.2 $ 1.1 kohm into about 17 fF of clock gates, 14 to 21 ps over the corners

* wire
Cref ref_b vss 4f $ wire
Cclk1 clk1 vss 2f $ wire
.ends tdc
