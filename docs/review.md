# Review table

Each finding of the design review of the plan ("Design review of the rx_frontend
plan", sections Serious findings and Lesser findings), and of the second review of
the plan, with the test or run that covers it and its state. A state names the run
that gave it; "planned" means the part it guards is not built yet and the finding
stands in `signoff/pending`.

| finding | what it guards | covered by | state |
|---|---|---|---|
| R1: the gain budget used a 40 fF Cp; ff_cold could miss 56 dBohm | Zt at every corner with the coupling A and ro2 written out; Mc2 cascode | rows `zt` (all corners) and `zt_mismatch` (30 samples, ss_cold and ss_hot) on `ac`; row `coupling` on `core_ac` (A >= 0.9); row `follower_gain` on `buffer_ac` | met on the schematic: Zt 58.61 dBohm worst (ff_cold, full-scale code), 61.35 dBohm worst mismatch sample; A 0.903 worst (ff_cold); follower gain 0.862 worst (`signoff run`, 2026-12-22) |
| R2: floating mirrors give a one-sign systematic offset | vcas sets Vds2 - Vgs3 = Vds1 - Vgs0; matched ib1, ib2; mirrors near 1:5; LSB and range | `dark` prints the untrimmed offset at every corner; row `feed_match` on `bias_op`; rows `trim_lsb`, `trim_range` on `dac_steps`; `trim.raw_mv` over the mismatch samples comes with the trim procedure | systematic: dark offset -14 to +15 mV over the corners (`signoff run`, schematic); random: sigma 26.8 to 28.2 mV over 30 samples at ss_cold and ss_hot (`signoff sim` outside CI), over the 20 mV budget and listed (offset_sigma); LSB 4.71 to 5.91 mV, range 140.6 mV worst: met; ib1 against ib2 -0.21 % worst; `offset_trimmed` pending |
| R3: an NMOS RB1 replica does not fit in 1.62 V | RB1 a pfet in its own n-well on g0; replica currents return to their diode nodes | rows `headroom_irb1`, `headroom_irb2` on `dark` (dark and 300 uA, both full-scale codes, every corner); row `f_lo` on `ac` | met on the schematic: 0.281 V and 0.224 V worst; f_lo 7.7 kHz worst (ff_hot) |
| R4: the planted logic fault could not fail its row | the sign bit left out of trim_reg's reset branch fails `logic_reset` | the logic `[[fault]]` | planned: comes with trim_reg (`signoff/pending`: fault_logic) |
| R5: the CI budget undercounted the trim search | one ngspice session per mismatch sample | CI's wall time in the README | planned: comes with the trim procedure; CI's wall time is recorded in the README for what is built |
| R6: the output common-mode window disagreed with the stack | I1 0.6 +- 0.05 mA; window 0.3 to 1.05 V; tail and la_input at both ends | row `out_common_mode` on `ac` (30 and 300 uA); row `headroom_tail` on `dark` | met on the schematic with trim code 0 and both full-scale codes: 0.305 to 0.919 V; tail 0.209 V worst (ss_hot); the full-scale case first failed at 0.289 V and was mended (design notes, item 17) |
| R7: the one-LSB comparison wrapped at full scale | the comparison is clamped at full scale and never crosses the sign | a trim test with known offsets beyond full scale, both signs | planned: comes with the trim procedure (`signoff/pending`: trim_procedure) |
| Lesser: noise undercounted (about 0.75 to 0.85 uArms) | noise terms from .noise | row `noise` on `noise`, 30 and 300 uA | met on the schematic: 0.66 uArms worst at code 0, 0.81 uArms worst at a full-scale code (ff_hot) |
| Lesser: the offset moves with light | the datasheet shows offset against average photocurrent | the datasheet | planned: comes with the datasheet (`signoff/pending`: datasheet) |
| Lesser: signal at RB's terminals rectifies slowly | the model's long-run eye | the model | planned: comes with the model (`signoff/pending`: model) |
| Second review, case 1: gain, bandwidth and noise never held at 300 uA | `ac` and `noise` at 30 and at 300 uA, mismatch samples included; headroom at 300 uA with ib1's | `ac` and `noise` print each figure at both photocurrents and every printed value is judged (rows `zt`, `zt_mismatch`, `bw_hi`, `f_lo`, `noise`); `dark` prints headroom dark and at 300 uA at code 0 and both full-scale codes (rows `headroom_*`, `headroom_ib1` new) | the case held in part: 300 uA costs bandwidth at the slow corners (ss_hot 1025 MHz at 30 uA, 947 MHz at 300 uA, code 0; 901 MHz at 300 uA with a full-scale code); gain moves under 0.1 dB and noise under 2 %; the ib1 source keeps 0.316 V (ss_hot, 300 uA); every row is met at both photocurrents (`signoff run`, schematic) |
