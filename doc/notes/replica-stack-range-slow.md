# Stacked replica raises the bottom of the range at the slow corner

The regulator's replica NMOS was rebuilt as four ring-length devices in series by four in parallel, to lower its flicker noise on vring. The upper devices of the stack sit above ground, so their body effect raises the replica's voltage at low current, and with it vring at the lowest codes.

At the slow corner f(0,0) rose from 570 MHz (new DAC, single replica device) to 596 MHz (tuning bench, schematic), 4 MHz inside the specification's 600 MHz. The model's band map at slow starts at 628.6 MHz, so N = 12 is out of reach there and the model does not lock at N = 12 within 4000 reference cycles (copy of the model bench with the DAC's dump port on vring, `--corner slow`, schematic). N = 13 to 16 lock in 10.7 to 12.8 us, the bias settles in 3.7 us and the random jitter estimate is 5.58 ps rms. The model and the tuning bench disagree by 5% on the lowest frequency, and the cause of that was not examined.

Status: not fixed. A stack of two devices in series, which keeps a quarter of the flicker noise with less body effect, or a smaller base cell in the DAC, are the candidates. Neither was simulated.
