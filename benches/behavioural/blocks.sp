* Behavioural ring, injection, TDC, counter and sampler

* Phase-domain model of the analog loop around ilcm_ctrl. Node th holds the
* ring's excess phase in ring cycles against ratio x fref, and the ring phase
* is phi = ratio x fref x (time - edge) + phase0 + th, where edge is the
* first reference edge. Injection pulls th to the nearest whole cycle.
.subckt ilcm_behavioural ref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 inj_en
+ tdc0 tdc1 tdc2 tdc3 count0 count1 count2 count3 count4 bb th
+ params: ratio=16 fref=50e6 fine_center=64 coarse_center=32 edge=5.05e-9
+ phase0=0.0625 fine_gain=0.00035 band_gain=0.028 beta=0.9 window_area=120e-12
+ count_offset=3 vdd=1.8

* codes as numbers
bfine code 0 v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6)) / vdd
bband band 0 v = (v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3)
+ + 16*v(coarse4) + 32*v(coarse5)) / vdd

* injection window, after the sampling edge
vwindow window 0 PULSE(0 1 {edge + 50e-12} 20p 20p 100p {1/fref})

* excess phase held from the window's start, so that one window removes
* beta of the phase that it found; a beta above 1 overshoots, as a strong
* pulse does on the ring (the hold follows th within 1 ns between windows)
chold held 0 1p
bhold 0 held i = 1e-3 * (v(th) - v(held)) * (1 - v(window))

* excess phase: detuning, plus the injection pull during the window
cth th 0 1n
rth th 0 1e12
bth 0 th i = 1e-9 * ratio * fref * (fine_gain * (v(code) - fine_center)
+ + band_gain * (v(band) - coarse_center))
+ - 1e-9 * beta / window_area * v(window) * v(inj_en) / vdd
+ * (v(held) - floor(v(held) + 0.5))

* ring phase and its Johnson code, tdc[k-1] high when stage k is low
bphi phi 0 v = ratio * fref * (time - edge) + phase0 + v(th)
bt0 t0 0 v = -sin(2 * pi * v(phi))
bt1 t1 0 v = sin(2 * pi * (v(phi) - 0.125))
bt2 t2 0 v = -sin(2 * pi * (v(phi) - 0.25))
bt3 t3 0 v = sin(2 * pi * (v(phi) - 0.375))

* ring cycles, count_offset edges past the reference
bc0 c0 0 v = -sin(2 * pi * (v(phi) + count_offset) / 2)
bc1 c1 0 v = -sin(2 * pi * (v(phi) + count_offset) / 4)
bc2 c2 0 v = -sin(2 * pi * (v(phi) + count_offset) / 8)
bc3 c3 0 v = -sin(2 * pi * (v(phi) + count_offset) / 16)
bc4 c4 0 v = -sin(2 * pi * (v(phi) + count_offset) / 32)

* sign of the phase error at the injection, high when the ring is slow
bsign sign 0 v = -(v(th) - floor(v(th) + 0.5))

* sample on the reference edge and hold for the logic
aref [ref] [dref] behavioural_reference
.model behavioural_reference adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asample [t0 t1 t2 t3 c0 c1 c2 c3 c4 sign] [dt0 dt1 dt2 dt3 dc0 dc1 dc2 dc3 dc4 dsign] behavioural_sign
.model behavioural_sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
ahold1 dt0 dref NULL NULL qt0 NULL behavioural_flop
ahold2 dt1 dref NULL NULL qt1 NULL behavioural_flop
ahold3 dt2 dref NULL NULL qt2 NULL behavioural_flop
ahold4 dt3 dref NULL NULL qt3 NULL behavioural_flop
ahold5 dc0 dref NULL NULL qc0 NULL behavioural_flop
ahold6 dc1 dref NULL NULL qc1 NULL behavioural_flop
ahold7 dc2 dref NULL NULL qc2 NULL behavioural_flop
ahold8 dc3 dref NULL NULL qc3 NULL behavioural_flop
ahold9 dc4 dref NULL NULL qc4 NULL behavioural_flop
ahold10 dsign dref NULL NULL qsign NULL behavioural_flop
.model behavioural_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p
+ rise_delay=50p fall_delay=50p ic=0)
adrive [qt0 qt1 qt2 qt3 qc0 qc1 qc2 qc3 qc4 qsign]
+ [tdc0 tdc1 tdc2 tdc3 count0 count1 count2 count3 count4 bb] behavioural_drive
.model behavioural_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)
.ends ilcm_behavioural
