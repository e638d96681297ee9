# Phase buffer outputs crossed too low at the fast corner

With a 2:1 PMOS to NMOS ratio, the phase buffer outputs crossed at 0.32 of vring at the fast corner, below the samplers' common-mode range, and after the sampler input grew to about 31 fF they swung only to 0.54 of vring.

Cause: the buffer's trip point and drive were set for the first, smaller sampler input.

Fix: the buffer is 2.5 um over 0.84 um (3:1). This costs about a third more ring current and leaves 35 mV of vring margin at the slow corner, so a smaller sampler input would give both back.
