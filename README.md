# rx_frontend: a SKY130 optical receiver front end

A hard macro for chip-to-chip optical I/O on SKY130: one photodiode in, a
differential pair of source-follower outputs to a limiting amplifier, 56 dBohm
of differential transimpedance over 700 MHz for 1.25 Gb/s lanes, with a
production offset trim on six static pins. Supply 1.62 to 1.98 V, 0 to 100 C,
average photocurrent 30 to 300 uA.

The input core is a capacitor cross-coupled gm-boosted common-gate /
common-source pair with a modified floating bias (after Jalali, Nabavi,
Moravvej-Farshi and Fotowat-Ahmady, "Low-noise differential transimpedance
amplifier structure based on capacitor cross-coupled gm-boosting scheme",
Elsevier, 2008, Fig. 9 with the bias of Fig. 7): M1 is common-gate at the
photodiode with a source resistor Rs, M2 common-source (cascoded by Mc2) with
its gate driven from the input through the MIM capacitor Cc1; floating
mirrors (19:12 and 22:12) hold both currents, and subthreshold MOS resistors RB1, RB2 set the
low corner with Cc.

```
 bench side                    rx_frontend (hard macro)                        bench side
 Ipd || 300f           +--------------------------------------------------+
 || 100f pad --500pH---+-> in -- M1 (CG; Rs to vss) -- RD1 -- dp -- SF ---+--> outp --+
                       |    \-- Cc1 --> g2: M2 (CS) -- Mc2 -- RD2 -- dn -- SF ---+--> outn --+-- la_input
                       |    M0/M1 and M3/M2 floating mirrors, RB1 (pfet), RB2    |             (PMOS pair,
                       |    tia_core                      out_buffer (twice)     |              own supply)
 Iref 20 uA -----------+-> bias_tree: ib1 ib2 irb1 irb2 vcas vbn_buf vbn_dac     |
 trim pins m0..m4, s --+-> trim_dac: binary-weighted sinks at dp or dn           |
                       +--------------------------------------------------+
```

Leaf cells are xschem schematics in `cells/` (`tia_core`, `bias_tree`,
`out_buffer`, `trim_dac`); the top level `spice/rx_frontend.spice` is SPICE.
The bench library (`benchlib/`: the photodiode with its pad and bondwire, the
LA's input stage, the whole-circuit fixture) and the benches (`benches/`) are
plain ngspice decks.

## Results

The input core `tia_core` is drawn (`layout/tia_core.tcl`, `make layout`):
every figure below simulates its extracted netlist (Magic, capacitance only),
with the other cells (`bias_tree`, `out_buffer`, `trim_dac`) and the top
level from their schematics with estimated wire loads. The figures are from
the runs `signoff sim signoff/rx_frontend.toml BENCH --corner C` of
2026-12-22 on this tree, one bench at one corner each (`--samples 30` for the
mismatch rows), at the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss,
1.62 V, 0 / 100 C, res and cap high), ff_cold and ff_hot (ff, 1.98 V, 0 / 100
C, res and cap low). `ac` and `noise` run at 30 uA and at 300 uA average
photocurrent, each at trim code 0 and at full scale with either sign, and
every printed value is judged, so a row holds the worst of those cases. The
worst value is the one over all corners (and mismatch samples where the row
has them). CI runs the same benches in `signoff run` (see Use).

| row | limit | worst | where | best | state |
|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 56 dBohm | 58.03 dBohm | ff_cold | 61.71 | met, extracted core |
| ... in 30 mismatch samples, ss_cold and ss_hot | >= 56 dBohm | 60.72 dBohm | ss_cold sample 10 | 61.93 | met, extracted core |
| Upper -3 dB bandwidth | >= 700 MHz | 911 MHz | ss_hot, 300 uA, full-scale code | 1651 | met, extracted core |
| Lower -3 dB corner | <= 1000 kHz | 7.3 kHz | ff_hot | 3.7 | met, extracted core |
| Input-referred noise, 10 kHz to 1 GHz | <= 1.2 uArms | 0.81 uArms | ff_hot, full-scale code | 0.60 | met, extracted core |
| PRBS7 eye at 50 uA peak-to-peak (37.5 uA average) | >= 18 mV | 39.8 mV | ff_cold | 59.3 | met, extracted core |
| PRBS7 eye at 300 uA average | open | 321 mV | ff_cold | 468 | met, extracted core |
| PRBS7 eye at 30 uA average, typical (first milestone) | open | 38.6 mV | tt | | met, extracted core |
| Power, typical 1.8 V (dark, code 0 and both full-scale codes) | <= 12 mW | 5.54 mW | tt | 5.47 | met, extracted core |
| Output offset after trim | <= 5 mV | | | | pending: the trim procedure is not built |
| Model agrees with transistors at 10 MHz | <= 0.5 dB | | | | pending: the model is not built |
| Sensitivity at BER 1e-12 (stretch) | <= -18 dBm | | | | not measured: the model is not built |

At trim code 0 the noise is 0.60 to 0.75 uArms (tt 0.68); a full-scale code
adds up to 0.06 uArms (tt 0.73).

Extracted against schematic (the schematic of the core without its old wire
estimates; `signoff sim ... ac` and `noise` at tt and ss_hot, with and without
`--schematic`, 2026-12-22):

| figure | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic |
|---|---|---|---|---|
| Zt, worst case, dBohm | 59.72 | 59.72 | 61.53 | 61.53 |
| f_hi, worst case, MHz | 1284 | 1430 | 911 | 1007 |
| noise, worst case, uArms | 0.731 | 0.733 | 0.676 | 0.679 |

Extraction costs 9 to 10 % of bandwidth (node x under the cascode and `in`
carry most of the added capacitance: design notes, item 41) and moves Zt and
noise by under 1 %.

The drawn core (`signoff run signoff/tia_core.toml`, kind analog): 79.6 x
94.8 um (7545 um2), DRC clean in KLayout's and Magic's decks, LVS matched,
and the core's own transimpedance |v(dp,dn)/i_pd| at least 59.2 dBohm at every
corner (ff_cold; row `zt_core`, at least 58 dBohm). Layout picture:
`doc/tia_core_layout.png` (from `make layout-plot`).

The project's own rows (budgets that guard the design review's fixes), from
the same runs:

| row | limit | worst | where |
|---|---|---|---|
| random dark offset sigma, 30 samples (`dark`) | <= 20 mV | 15.7 mV, 14.6 mV | ss_cold, ss_hot |
| outputs' common mode (30 and 300 uA, code 0 and full scale) | 0.3 to 1.05 V | 0.321 V low, 0.901 V high | ss_hot full scale, ff_hot |
| M1 Vds (dark and 300 uA, code 0 and both full-scale codes) | >= 0.3 V | 0.530 V | ss_hot |
| M2 Vds | >= 0.2 V | 0.422 V | ss_hot |
| Mc2 Vds | >= 0.2 V | 0.469 V | ss_cold |
| follower tail Vds | >= 0.15 V | 0.242 V | ss_hot |
| ib1 source Vsd | >= 0.25 V | 0.370 V | ss_hot |
| ib2 source Vsd | >= 0.25 V | 0.836 V | ss_cold |
| irb1 sink Vds | >= 0.1 V | 0.263 V | ff_cold |
| irb2 source Vsd | >= 0.1 V | 0.222 V | ss_cold |
| trim LSB at the outputs | 3.5 to 6 mV | 4.82 to 5.56 mV | ss_hot, ff_cold |
| trim range at the outputs, each sign | >= 140 mV | 143.95 mV | ss_hot |
| ... at ff, 1.62 V, 100 C (a crossing) | >= 140 mV | 145.65 mV | ff_hot at 1.62 V |
| coupling Cc1/(Cc1 + Cp) at 10 MHz (`core_ac`) | >= 0.9 | 0.918 | ff_cold |
| follower gain into the LA (`buffer_ac`) | >= 0.8 | 0.862 | ss_hot |
| ib1 against ib2 (`bias_op`) | within 0.5 % | -0.27 % | ff_hot |
| trim reference loop's step, peak over settled change (`ref_step`) | <= 1.1 | 1.000 | every corner |

The untrimmed dark offset at code 0 is -12.3 to +12.6 mV over the five corners
without mismatch; over 30 mismatch samples its extremes are -25.5 to +34.6 mV
(ss_cold) and -11.8 to +42.7 mV (ss_hot), well inside the trim range. The
trim that removes it is not built yet. Tight points: the trim range at ss_hot
(4 mV over its floor) and the common mode at ss_hot with a full-scale code (21
mV inside the window). M1's current spans 0.55 to 0.67 mA over the corners in
the dark, a little over the plan's 0.55 to 0.65 mA; the rows that this window
guards (common mode, headroom) hold.

The crossings (`make crossings`, outside CI, 2026-12-22, extracted core): the
block benches `core_ac`, `buffer_ac`, `bias_op`, `dac_steps`, `dark` and
`ref_step` at ff 1.62 V 100 C, at ss 1.62 V 0 C with res and cap low, and at
ff 1.98 V 0 C with res and cap high. Every project row is met there: trim
range 145.65 mV worst and LSB 4.83 to 5.67 mV, coupling 0.917, follower gain
0.869, feeds -0.37 %, every headroom met (the follower tail 0.348 V worst),
the reference loop's peak 1.000. The trim DAC first missed there (range 124.2
mV, LSB 6.24 mV) and was mended (design notes, item 27).

Datasheet curves, same netlists: `doc/eye_tt.png` (PRBS7 eyes at 30 and 300
uA, tt, from `make eye`) and `doc/zt_corners.png` (|Zt| at tt, ss_hot and
ff_cold, 30 uA, code 0, from `make plots`).

What is not built yet (the trim procedure, the model, the trim register and
its flow, two of the four planted faults, the datasheet) is listed in
`signoff/pending`, which `make test` prints. Planted faults built: Cc1 on
M1's gate (fails `zt`) and a common-centroid drain swap in the layout script
(fails LVS). The one feedback amplifier is the loop that sets the trim unit's
reference in `bias_tree` (its step response is the row `ref_loop_settles`);
it runs from the bench's 20 uA reference, and no block is self-biased, so no
start-up row applies.

## Use

Two commands, from the project's root:

    make eye     # set up (a Python venv in build/), netlist the cells, and run the
                 # main job: PRBS7 eyes at typical for 30 and 300 uA, plotted to doc/eye_tt.png
    make test    # the tests: the project's own (pytest), then the core's layout
                 # (`make layout`) and `signoff run` on each configuration in
                 # signoff/, then the pending list

Other targets: `make layout` (the core's GDS into build/layout/),
`make layout-plot` (its picture, with `$PYTHON_EXE`), `make plots` (the
datasheet curves), `make crossings` (the block benches at the crossings, once,
outside CI).

`.ci/run` installs what is missing and runs `make test`; its last line is
its wall time: 158 s on a clean clone with an empty HOME on this 8-core
machine (2026-12-22, commit a6c170a; the sign-off's spec check took 117 s of
it, `tia_core`'s sign-off about 15 s).

The project needs `signoff`, the sign-off tool of this workplace (with
ngspice, xschem, Magic, netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Records

- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/design_review.rst`: the review table: each finding of the design
  review, its failing case, severity, fix, the test or run that covers it,
  and its state.
