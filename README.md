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
its gate driven from the input through the MIM capacitor Cc1; floating 1:5
mirrors hold both currents, and subthreshold MOS resistors RB1, RB2 set the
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

Every figure below is from the schematic (no layout is drawn yet), from the
run `signoff run signoff/rx_frontend.toml` of 2026-12-22 on this tree, at the
five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, 0 / 100 C, res
and cap high), ff_cold and ff_hot (ff, 1.98 V, 0 / 100 C, res and cap low).
`ac` and `noise` run at 30 uA and at 300 uA average photocurrent, each at trim
code 0 and at full scale with either sign, and every printed value is judged,
so a row holds the worst of those cases. The worst value is the one over all
corners (and mismatch samples where the row has them).

| row | limit | worst | where | best | state |
|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 56 dBohm | 58.61 dBohm | ff_cold | 62.53 | met, schematic |
| ... in 30 mismatch samples, ss_cold and ss_hot | >= 56 dBohm | 61.35 dBohm | ss_cold sample 10 | 62.91 | met, schematic |
| Upper -3 dB bandwidth | >= 700 MHz | 901 MHz | ss_hot, 300 uA, full-scale code | 1633 | met, schematic |
| Lower -3 dB corner | <= 1000 kHz | 7.7 kHz | ff_hot | 3.8 | met, schematic |
| Input-referred noise, 10 kHz to 1 GHz | <= 1.2 uArms | 0.81 uArms | ff_hot, full-scale code | 0.53 | met, schematic |
| PRBS7 eye at 50 uA peak-to-peak (37.5 uA average) | >= 18 mV | 42.5 mV | ff_cold | 64.4 | met, schematic |
| PRBS7 eye at 300 uA average | open | 344 mV | ff_cold | 504 | met, schematic |
| PRBS7 eye at 30 uA average, typical (first milestone) | open | 41.6 mV | tt | | met, schematic |
| Power, typical 1.8 V | <= 12 mW | 4.58 mW | tt | | met, schematic |
| Output offset after trim | <= 5 mV | | | | pending: the trim procedure is not built |
| Model agrees with transistors at 10 MHz | <= 0.5 dB | | | | pending: the model is not built |
| Sensitivity at BER 1e-12 (stretch) | <= -18 dBm | | | | not measured: the model is not built |

At trim code 0 the noise is 0.53 to 0.66 uArms; the trim units switched onto a
load node add up to 0.15 uArms (tt 0.60 at code 0, 0.73 at full scale).

The project's own rows (budgets that guard the design review's fixes), from
the same run:

| row | limit | worst | where |
|---|---|---|---|
| outputs' common mode (30 and 300 uA, code 0 and full scale) | 0.3 to 1.05 V | 0.305 V low, 0.919 V high | ss_hot full scale, ff_hot |
| M1 Vds (dark and 300 uA, code 0 and both full-scale codes) | >= 0.3 V | 0.461 V | ss_hot |
| M2 Vds | >= 0.2 V | 0.422 V | ss_hot |
| Mc2 Vds | >= 0.2 V | 0.439 V | ss_hot |
| follower tail Vds | >= 0.15 V | 0.209 V | ss_hot |
| ib1 source Vsd | >= 0.25 V | 0.316 V | ss_hot |
| ib2 source Vsd | >= 0.25 V | 0.838 V | ss_cold |
| irb1 sink Vds | >= 0.1 V | 0.281 V | ff_cold |
| irb2 source Vsd | >= 0.1 V | 0.224 V | ss_cold |
| trim LSB at the outputs | 3.5 to 6 mV | 4.71 to 5.91 mV | ff_cold, ss_hot |
| trim range at the outputs, each sign | >= 140 mV | 140.6 mV | ff_cold |
| coupling Cc1/(Cc1 + Cp) at 10 MHz (`core_ac`) | >= 0.9 | 0.903 | ff_cold |
| follower gain into the LA (`buffer_ac`) | >= 0.8 | 0.862 | ss_hot |
| ib1 against ib2 (`bias_op`) | within 0.5 % | -0.21 % | ff_hot |

Tight points of this first cut: the common mode at ss_hot with a full-scale
code (5 mV inside the window), the trim range at ff_cold (0.6 mV over) and the
trim LSB at ss_hot (0.09 mV under its ceiling), and the coupling at ff_cold.
The untrimmed dark offset (`dark`, trim code 0) is -14 to +15 mV over the five
corners without mismatch; over 30 mismatch samples (`signoff sim
signoff/rx_frontend.toml dark --samples 30`, outside CI) its sigma is 28.2 mV
at ss_cold and 26.8 mV at ss_hot, and its extremes are -70 and +76 mV, inside
the trim range. The trim that removes it is not built yet.
Datasheet curves, same netlists: `doc/eye_tt.png` (PRBS7 eyes at 30 and 300
uA, tt, from `make eye`) and `doc/zt_corners.png` (|Zt| at tt, ss_hot and
ff_cold, 30 uA, code 0, from `make plots`).

What is not built yet (the trim procedure, the model, the trim register and
its flow, the input core's layout, three of the four planted faults) is listed
in `signoff/pending`, which `make test` prints. The design has no feedback
amplifier and no self-biased block (every bias mirrors the bench's 20 uA
reference), so no stability or start-up row applies to it yet.

## Use

Two commands, from the project's root:

    make eye     # set up (a Python venv in build/), netlist the cells, and run the
                 # main job: PRBS7 eyes at typical for 30 and 300 uA, plotted to doc/eye_tt.png
    make test    # the tests: the project's own (pytest), then `signoff run` on each
                 # configuration in signoff/, then the pending list

`.ci/run` installs what is missing and runs `make test`. CI's wall time: 62 s
for `.ci/run` on a clean clone with an empty HOME on this 8-core machine
(2026-12-22; the sign-off's spec check took 43 s of it).

The project needs `signoff`, the sign-off tool of this workplace (with
ngspice, xschem and the SKY130 kit under `$PDK_ROOT`). Its last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Records

- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/design_review.rst`: the review table: each finding of the design
  review, its failing case, severity, fix, the test or run that covers it,
  and its state.
