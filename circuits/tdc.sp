* ring-phase time-to-digital converter
.include saff.sp

.subckt tdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0

* samplers, one for each stage
XS1 vdd vss ref_b pa1 na1 tdc0 qb1 saff
XS2 vdd vss ref_b pa2 na2 tdc1 qb2 saff
XS3 vdd vss ref_b pa3 na3 tdc2 qb3 saff
XS4 vdd vss ref_b pa4 na4 tdc3 qb4 saff

* wire
Cref ref_b vss 4f $ wire
.ends tdc
