* ring reach from a 1.36 V ring supply

* supplies
* The ring supply is the highest that the regulator reaches at the slow corner
* (VDD - 0.35 V), held at every corner.
vdd vdd 0 {vdd}
vring vring 0 1.36

* ring, free-running, with injection and the tracking clock held off
vinj inj 0 0
vtrk trk_clk 0 0
ven ring_en 0 {vdd}
xring vdd 0 vring ring_en inj trk_clk bb pa1 na1 pa2 na2 pa3 na3 pa4 na4 pbo nbo ring

* tdc inputs: one PMOS-input flop on each buffer A, its pair and its compensation device
xla1 vdd pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xlb1 vdd na1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xla2 vdd pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xlb2 vdd na2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xla3 vdd pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xlb3 vdd na3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xla4 vdd pa4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4
xlb4 vdd na4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=4

* wires to the tdc, 2 fF and 0.1 fF a micron over about 40 um
cwa1 pa1 0 6f
cwb1 na1 0 6f
cwa2 pa2 0 6f
cwb2 na2 0 6f
cwa3 pa3 0 6f
cwb3 na3 0 6f
cwa4 pa4 0 6f
cwb4 na4 0 6f

* output buffer inputs: coupling capacitors into the first inverters, biased at their trip point
xcp pbo oa sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn nbo ob sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xpa ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna ia oa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpb ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnb ib ob 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xra oa trip 0 sky130_fd_pr__res_high_po w=0.35 l=40
xrb ob trip 0 sky130_fd_pr__res_high_po w=0.35 l=40
xpt trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnt trip trip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cwpo pbo 0 4f
cwno nbo 0 4f

* bb into the logic's input inverter over its wire
xpbb bbi bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnbb bbi bb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cwbb bb 0 12f

* start in the differential mode
.ic v(xring.p1)=0 v(xring.n1)=1.36

.options method=trap
.control
tran 20p 60n
let diff = v(xring.p1) - v(xring.n1)
meas tran t_first when diff=0 rise=10
meas tran t_last when diff=0 rise=30
if t_last > t_first
  let f_mhz = 20 / (t_last - t_first) / 1e6
  echo "f_mhz = $&f_mhz"
else
  echo "reach: the ring made fewer than 30 cycles in 60 ns"
  quit 1
end
quit
.endc
.end
