# Logic power over its budget in the flow's power report

The routed logic reads 15.75 mW at the typical corner (tt_025C_1v80) against the plan's 1 mW for the logic, and with the 3.63 mW that the loop bench gives the transistors at tt the IP would draw about 19.4 mW against the specification's 7 mW. The flow's own report gives 12.5 mW at the slow corner and 17.9 mW at the fast one. All three come from OpenSTA's report_power on the routed design with its extracted parasitics and OpenSTA's default switching activity, because no simulation of the netlist is read.

| Group at tt | Power |
| --- | --- |
| Combinational | 12.35 mW |
| Sequential (562 flip-flops) | 1.85 mW |
| Clock tree | 1.55 mW |
| Total | 15.75 mW |

Cause: OpenSTA's default activity is set on the inputs and propagated through the adders of the band search, the phase detector and the loop filter, with no regard to which of them work in a given state. The combinational share comes from there. The activity that OpenSTA used was not printed. In the locked state most of that logic holds its value. The clock tree and the flip-flops are clocked every cycle, however, so 3.4 mW of the total does not depend on the activity. The tree uses 80 sky130_fd_sc_hd__clkbuf_16 cells.

Fix: none tried yet. A figure for a real workload needs activity from a simulation of the netlist (a VCD or SAIF of the locked state read before report_power). The clock share can only come down with fewer clocked registers or with clock gating of the blocks that are idle in the locked state, such as the band search and CAL, and a tree built from smaller buffers.

## Attempt: smaller clock buffers

The flow bench was run once with `CTS_BUF_LIST` set to clkbuf_2, clkbuf_4 and clkbuf_8 in the environment (`signoff sim signoff/ilcm.toml flow` on commit cc4bbe3, with the RTL before the ratio_error bit). The clock tree's share fell from 1.55 to 1.37 mW, and the total from 15.75 to 15.56 mW. Both runs used the same default activity. The slack stayed positive: setup 1.266 and hold 0.771 ns at slow, setup 3.740 and hold 0.202 ns at fast, with no route violations. The saving is 1% of the total, so the setting was not kept. The combinational share, 12.35 mW, dominates, and it rests on the assumed activity. A figure that can be held against the 1 mW budget needs activity from a simulation of the routed netlist in the locked state.
