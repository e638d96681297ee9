* steered-current DAC for the ring supply regulator
* Written by circuits/make_dac.py (python3 circuits/make_dac.py 3 104 circuits/dac.sp 1 20 4); edit the script, not this file.
.subckt dac vdd vss vbp coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 idac dump

* base cell, always on
XMB idac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=104 mult=104 $ sets f(0,0) through the replica, same device as the coarse unit

* fine6
XMIfine6P fine6_n fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine6N fine6_n fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine6P fine6_d fine6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine6N fine6_d fine6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine6P fine6_o fine6_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine6N fine6_o fine6_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine6 fine6_s vbp fine6_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 fine units, bottom of the stack
XMTfine61 fine6_m1 vbp fine6_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ next device of the stack
XMTfine62 fine6_m2 vbp fine6_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ next device of the stack
XMTfine63 fine6_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ next device of the stack
XMOfine6 idac fine6_o fine6_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine6 dump fine6_d fine6_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine6_in fine6 vss 7f $ wire
Cfine6_n fine6_n vss 3f $ wire
Cfine6_d fine6_d vss 28.6f $ wire
Cfine6_o fine6_o vss 28.6f $ wire
Cfine6_s fine6_s vss 28.6f $ wire
Cfine6_m1 fine6_m1 vss 2.5f $ wire
Cfine6_m2 fine6_m2 vss 2.5f $ wire
Cfine6_m3 fine6_m3 vss 2.5f $ wire

* fine5
XMIfine5P fine5_n fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine5N fine5_n fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine5P fine5_d fine5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine5N fine5_d fine5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine5P fine5_o fine5_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine5N fine5_o fine5_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine5 fine5_s vbp fine5_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 fine units, bottom of the stack
XMTfine51 fine5_m1 vbp fine5_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ next device of the stack
XMTfine52 fine5_m2 vbp fine5_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ next device of the stack
XMTfine53 fine5_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ next device of the stack
XMOfine5 idac fine5_o fine5_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine5 dump fine5_d fine5_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine5_in fine5 vss 7f $ wire
Cfine5_n fine5_n vss 3f $ wire
Cfine5_d fine5_d vss 15.8f $ wire
Cfine5_o fine5_o vss 15.8f $ wire
Cfine5_s fine5_s vss 15.8f $ wire
Cfine5_m1 fine5_m1 vss 2.5f $ wire
Cfine5_m2 fine5_m2 vss 2.5f $ wire
Cfine5_m3 fine5_m3 vss 2.5f $ wire

* fine4
XMIfine4P fine4_n fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine4N fine4_n fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine4P fine4_d fine4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine4N fine4_d fine4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine4P fine4_o fine4_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine4N fine4_o fine4_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine4 fine4_s vbp fine4_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 fine units, bottom of the stack
XMTfine41 fine4_m1 vbp fine4_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ next device of the stack
XMTfine42 fine4_m2 vbp fine4_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ next device of the stack
XMTfine43 fine4_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ next device of the stack
XMOfine4 idac fine4_o fine4_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine4 dump fine4_d fine4_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine4_in fine4 vss 7f $ wire
Cfine4_n fine4_n vss 3f $ wire
Cfine4_d fine4_d vss 9.4f $ wire
Cfine4_o fine4_o vss 9.4f $ wire
Cfine4_s fine4_s vss 9.4f $ wire
Cfine4_m1 fine4_m1 vss 2.5f $ wire
Cfine4_m2 fine4_m2 vss 2.5f $ wire
Cfine4_m3 fine4_m3 vss 2.5f $ wire

* fine3
XMIfine3P fine3_n fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine3N fine3_n fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine3P fine3_d fine3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine3N fine3_d fine3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine3P fine3_o fine3_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine3N fine3_o fine3_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine3 fine3_s vbp fine3_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 fine units, bottom of the stack
XMTfine31 fine3_m1 vbp fine3_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ next device of the stack
XMTfine32 fine3_m2 vbp fine3_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ next device of the stack
XMTfine33 fine3_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ next device of the stack
XMOfine3 idac fine3_o fine3_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine3 dump fine3_d fine3_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine3_in fine3 vss 7f $ wire
Cfine3_n fine3_n vss 3f $ wire
Cfine3_d fine3_d vss 6.2f $ wire
Cfine3_o fine3_o vss 6.2f $ wire
Cfine3_s fine3_s vss 6.2f $ wire
Cfine3_m1 fine3_m1 vss 2.5f $ wire
Cfine3_m2 fine3_m2 vss 2.5f $ wire
Cfine3_m3 fine3_m3 vss 2.5f $ wire

* fine2
XMIfine2P fine2_n fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine2N fine2_n fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine2P fine2_d fine2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine2N fine2_d fine2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine2P fine2_o fine2_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine2N fine2_o fine2_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine2 fine2_s vbp fine2_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 fine units, bottom of the stack
XMTfine21 fine2_m1 vbp fine2_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ next device of the stack
XMTfine22 fine2_m2 vbp fine2_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ next device of the stack
XMTfine23 fine2_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ next device of the stack
XMOfine2 idac fine2_o fine2_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine2 dump fine2_d fine2_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine2_in fine2 vss 7f $ wire
Cfine2_n fine2_n vss 3f $ wire
Cfine2_d fine2_d vss 4.6f $ wire
Cfine2_o fine2_o vss 4.6f $ wire
Cfine2_s fine2_s vss 4.6f $ wire
Cfine2_m1 fine2_m1 vss 2.5f $ wire
Cfine2_m2 fine2_m2 vss 2.5f $ wire
Cfine2_m3 fine2_m3 vss 2.5f $ wire

* fine1
XMIfine1P fine1_n fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine1N fine1_n fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine1P fine1_d fine1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine1N fine1_d fine1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine1P fine1_o fine1_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine1N fine1_o fine1_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine1 fine1_s vbp fine1_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 fine units, bottom of the stack
XMTfine11 fine1_m1 vbp fine1_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ next device of the stack
XMTfine12 fine1_m2 vbp fine1_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ next device of the stack
XMTfine13 fine1_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ next device of the stack
XMOfine1 idac fine1_o fine1_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine1 dump fine1_d fine1_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine1_in fine1 vss 7f $ wire
Cfine1_n fine1_n vss 3f $ wire
Cfine1_d fine1_d vss 3.8f $ wire
Cfine1_o fine1_o vss 3.8f $ wire
Cfine1_s fine1_s vss 3.8f $ wire
Cfine1_m1 fine1_m1 vss 2.5f $ wire
Cfine1_m2 fine1_m2 vss 2.5f $ wire
Cfine1_m3 fine1_m3 vss 2.5f $ wire

* fine0
XMIfine0P fine0_n fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIfine0N fine0_n fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDfine0P fine0_d fine0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDfine0N fine0_d fine0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEfine0P fine0_o fine0_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEfine0N fine0_o fine0_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMSfine0 fine0_s vbp fine0_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine unit, 80 um2 of gate in the stack for the MSB DNL
XMTfine01 fine0_m1 vbp fine0_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next device of the stack
XMTfine02 fine0_m2 vbp fine0_m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next device of the stack
XMTfine03 fine0_m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next device of the stack
XMOfine0 idac fine0_o fine0_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 1 mV at 2 uA
XMXfine0 dump fine0_d fine0_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Cfine0_in fine0 vss 7f $ wire
Cfine0_n fine0_n vss 3f $ wire
Cfine0_d fine0_d vss 3.4f $ wire
Cfine0_o fine0_o vss 3.4f $ wire
Cfine0_s fine0_s vss 3.4f $ wire
Cfine0_m1 fine0_m1 vss 2.5f $ wire
Cfine0_m2 fine0_m2 vss 2.5f $ wire
Cfine0_m3 fine0_m3 vss 2.5f $ wire

* coarse5
XMIcoarse5P coarse5_n coarse5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse5N coarse5_n coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse5P coarse5_d coarse5_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 4x minimum for the switch gates
XMDcoarse5N coarse5_d coarse5_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x minimum for the switch gates
XMEcoarse5P coarse5_o coarse5_d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 4x minimum for the switch gates
XMEcoarse5N coarse5_o coarse5_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x minimum for the switch gates
XMScoarse5 coarse5_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=96 mult=96 $ 32 coarse units
XMOcoarse5 idac coarse5_o coarse5_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ output switch, drop under 10 mV at full current
XMXcoarse5 dump coarse5_d coarse5_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ dump switch, same as the output switch
Ccoarse5_in coarse5 vss 7f $ wire
Ccoarse5_n coarse5_n vss 3f $ wire
Ccoarse5_d coarse5_d vss 16f $ wire
Ccoarse5_o coarse5_o vss 16f $ wire
Ccoarse5_s coarse5_s vss 16f $ wire

* coarse4
XMIcoarse4P coarse4_n coarse4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse4N coarse4_n coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse4P coarse4_d coarse4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x minimum for the switch gates
XMDcoarse4N coarse4_d coarse4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum for the switch gates
XMEcoarse4P coarse4_o coarse4_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x minimum for the switch gates
XMEcoarse4N coarse4_o coarse4_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum for the switch gates
XMScoarse4 coarse4_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=48 mult=48 $ 16 coarse units
XMOcoarse4 idac coarse4_o coarse4_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ output switch, drop under 10 mV at full current
XMXcoarse4 dump coarse4_d coarse4_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ dump switch, same as the output switch
Ccoarse4_in coarse4 vss 7f $ wire
Ccoarse4_n coarse4_n vss 3f $ wire
Ccoarse4_d coarse4_d vss 9.6f $ wire
Ccoarse4_o coarse4_o vss 9.6f $ wire
Ccoarse4_s coarse4_s vss 9.6f $ wire

* coarse3
XMIcoarse3P coarse3_n coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse3N coarse3_n coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse3P coarse3_d coarse3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDcoarse3N coarse3_d coarse3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEcoarse3P coarse3_o coarse3_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEcoarse3N coarse3_o coarse3_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMScoarse3 coarse3_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24 mult=24 $ 8 coarse units
XMOcoarse3 idac coarse3_o coarse3_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ output switch, drop under 10 mV at full current
XMXcoarse3 dump coarse3_d coarse3_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ dump switch, same as the output switch
Ccoarse3_in coarse3 vss 7f $ wire
Ccoarse3_n coarse3_n vss 3f $ wire
Ccoarse3_d coarse3_d vss 6.4f $ wire
Ccoarse3_o coarse3_o vss 6.4f $ wire
Ccoarse3_s coarse3_s vss 6.4f $ wire

* coarse2
XMIcoarse2P coarse2_n coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse2N coarse2_n coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse2P coarse2_d coarse2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDcoarse2N coarse2_d coarse2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEcoarse2P coarse2_o coarse2_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEcoarse2N coarse2_o coarse2_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMScoarse2 coarse2_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12 mult=12 $ 4 coarse units
XMOcoarse2 idac coarse2_o coarse2_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 10 mV at full current
XMXcoarse2 dump coarse2_d coarse2_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Ccoarse2_in coarse2 vss 7f $ wire
Ccoarse2_n coarse2_n vss 3f $ wire
Ccoarse2_d coarse2_d vss 4.8f $ wire
Ccoarse2_o coarse2_o vss 4.8f $ wire
Ccoarse2_s coarse2_s vss 4.8f $ wire

* coarse1
XMIcoarse1P coarse1_n coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse1N coarse1_n coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse1P coarse1_d coarse1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDcoarse1N coarse1_d coarse1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEcoarse1P coarse1_o coarse1_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEcoarse1N coarse1_o coarse1_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMScoarse1 coarse1_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6 mult=6 $ 2 coarse units
XMOcoarse1 idac coarse1_o coarse1_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 10 mV at full current
XMXcoarse1 dump coarse1_d coarse1_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Ccoarse1_in coarse1 vss 7f $ wire
Ccoarse1_n coarse1_n vss 3f $ wire
Ccoarse1_d coarse1_d vss 4f $ wire
Ccoarse1_o coarse1_o vss 4f $ wire
Ccoarse1_s coarse1_s vss 4f $ wire

* coarse0
XMIcoarse0P coarse0_n coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum load on the logic
XMIcoarse0N coarse0_n coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter
XMDcoarse0P coarse0_d coarse0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMDcoarse0N coarse0_d coarse0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMEcoarse0P coarse0_o coarse0_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the switches are small
XMEcoarse0N coarse0_o coarse0_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches are small
XMScoarse0 coarse0_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3 $ coarse unit, 3 devices make 65.9 to 66.2 fine units at the corners, the logic's band step of 66
XMOcoarse0 idac coarse0_o coarse0_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch, drop under 10 mV at full current
XMXcoarse0 dump coarse0_d coarse0_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, same as the output switch
Ccoarse0_in coarse0 vss 7f $ wire
Ccoarse0_n coarse0_n vss 3f $ wire
Ccoarse0_d coarse0_d vss 3.6f $ wire
Ccoarse0_o coarse0_o vss 3.6f $ wire
Ccoarse0_s coarse0_s vss 3.6f $ wire

* shared routes
Cdump dump vss 20f $ wire
Cvbp vbp vss 40f $ wire
Cidac idac vss 20f $ wire
.ends dac
