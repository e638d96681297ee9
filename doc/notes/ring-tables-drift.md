# Ring frequency tables drifted as the sampler changed

The ring's frequency-current tables moved by 2 to 4% each time the sense-amplifier flop's input changed, because the phase buffers that drive it run from vring.

Cause: the sampler input load is part of the ring's load, and it grew from about 13 to 31 fF during design.

Fix: the tables were made again after each change, and the tuning and loop benches now simulate the real TDC, output buffer and top-level wire loads instead of stand-in loads, so their figures follow the circuits as they are.
