# Pass-gate follower pushed the amplifier's mirror into triode

With an NMOS source follower between the error amplifier and the pass gate, the loop gain at DC fell to 14 dB and vring sat 36 mV above vctl at mid band (tt, exploratory AC deck).

Cause: with its body on vss, the follower's threshold rose by about 0.2 V from the body effect. Its gate, the amplifier's output, then sat at 1.53 V, which left the PMOS mirror load 0.27 V and put it in triode.

Fix: the follower's body is tied to its source, which the layout must place in a deep n-well, and the follower is wider. Its gate now sits about 0.5 V above the pass gate.
