# Benches timed for the sampler clocked after the pulse

With the pulse generator that clocks the sampler ahead of the pulse, the loop and the injection bench hold the rising crossing of stage 1 in the pulse. The model bench still started its probe and its correction sweep at the injection bench's fixed first edge (12 ns), and at N = 16 the pulse then held the falling crossing at every corner (rising at N = 12), so the model's N = 16 curve was not the one that the loop holds.

The model bench now places its first reference edge from a short timing run of the same deck, as the injection bench and the loop do (`ringdeck.first_edge_time`). The loop's agreement_pct was not affected, because the loop bench measures its own curve.

| Corner | beta_n12 | beta_n16 | rj_ps | lock_time_us | Run |
| --- | --- | --- | --- | --- | --- |
| tt, fixed first edge | 0.8678 | 0.8977 | 7.13 | 14.459 | `signoff sim signoff/ilcm.toml model --corner tt` on commit 5f56a88 |
| tt, placed first edge | 0.8683 | 0.9459 | 7.06 | 14.459 | `signoff sim signoff/ilcm.toml model --corner tt --out build/model-tt` |
| fast, placed first edge | 1.3093 | 1.2224 | 7.30 | 12.999 | `signoff sim signoff/ilcm.toml model --corner fast --out build/model-fast` |

All figures are from the schematic. The first row is the same bench on the revised pulse generator before this change.

The dnl bench had the same kind of fault. It looked for the tracking clock's edge after each pulse, and on the revised pulse generator it stopped with "no single tracking clock edge after an injection pulse" (`signoff sim signoff/ilcm.toml dnl --corner tt`, commit 3515a59, the merge of the TDC change). It now looks for the edge in the 1.5 ns before each pulse (commit edde422).
