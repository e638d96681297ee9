# Spur read 2 dB high from aliasing

The reference spur of a known phase-modulated square wave came out about 2 dB above its analytic value at ratio 12.

Cause: the waveform was resampled at a fixed 128 points an output period. The edge harmonics of a clock carry the reference sidebands many times over, and on that grid they aliased onto the carrier's own sidebands.

Fix: spur_dbc resamples at 128 points an output period or 4 points a sample of the input waveform, whichever is more, and refuses input with fewer than 8 samples an output period.
