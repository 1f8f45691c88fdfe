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

The datasheet, `doc/datasheet.rst`, is the user's guide: pins, operating
conditions, the electrical characteristics (least, typical and greatest of
every row over the corners and samples), the tester's trim steps, trim_reg's
register, the curves, and what was not run.

The input core `tia_core` is drawn (`layout/tia_core.tcl`, `make layout`):
every transistor figure below simulates its extracted netlist (Magic,
capacitance only), with the other cells (`bias_tree`, `out_buffer`,
`trim_dac`) and the top level from their schematics with estimated wire
loads. The figures are from `make datasheet-runs` of 2026-12-22 on this tree:
every bench once, `signoff sim signoff/rx_frontend.toml BENCH`, one bench a
run, at its rows' corners and samples: tt (1.8 V, 27 C), ss_cold and ss_hot
(ss, 1.62 V, 0 / 100 C, res and cap high), ff_cold and ff_hot (ff, 1.98 V,
0 / 100 C, res and cap low), 30 fixed-seed mismatch samples at ss_cold and
ss_hot. `ac` and `noise` run at 30 uA and at 300 uA average photocurrent,
each at trim code 0 and at full scale with either sign, and every printed
value is judged, so a row holds the worst of those cases. CI runs the same
benches in `signoff run` (see Use).

| row | limit | worst | where | best | source |
|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 56 dBohm | 58.03 dBohm | ff_cold | 61.71 | extracted core |
| ... in 30 mismatch samples, ss_cold and ss_hot | >= 56 dBohm | 60.72 dBohm | ss_cold sample 10 | 61.93 | extracted core |
| Upper -3 dB bandwidth | >= 700 MHz | 911.5 MHz | ss_hot, 300 uA, full-scale code | 1649 | extracted core |
| Lower -3 dB corner | <= 1000 kHz | 7.34 kHz | ff_hot | 3.73 | extracted core |
| Input-referred noise, 10 kHz to 1 GHz | <= 1.2 uArms | 0.813 uArms | ff_hot, full-scale code | 0.604 | extracted core |
| PRBS7 eye at 50 uA peak-to-peak (37.5 uA average) | >= 18 mV | 39.79 mV | ff_cold | 59.26 | extracted core |
| PRBS7 eye at 300 uA average | open | 320.8 mV | ff_cold | 468.3 | extracted core |
| PRBS7 eye at 30 uA average, typical (first milestone) | open | 38.61 mV | tt | | extracted core |
| Output offset after trim, 30 samples, ss_cold and ss_hot | <= 5 mV | 2.69 mV | ss_cold sample 10 | 0.04 | extracted core |
| Power, typical 1.8 V (dark, code 0 and both full-scale codes) | <= 12 mW | 5.54 mW | tt | 5.47 | extracted core |
| Model against transistors, Zt at 10 MHz | <= 0.5 dB | 0.034 dB | ss_cold | 0.0006 | model |
| Sensitivity at BER 1e-12, 0.9 A/W (stretch) | <= -18 dBm | -20.49 dBm | ff_hot | -21.41 | model |
| trim_reg's self-checking bench | 0 failures | 0 | | | RTL, Icarus |
| trim_reg's reset test | 0 unknown outputs | 0 | | | RTL, Icarus |
| trim_reg's setup slack, slow and fast, 5 % derate | >= 0 ns | 13.80 ns | slow | | routed, OpenROAD |
| trim_reg's hold slack | >= 0 ns | 0.189 ns | fast | | routed, OpenROAD |
| trim_reg's route violations | 0 | 0 | | | routed, OpenROAD |

At trim code 0 the noise is 0.60 to 0.75 uArms (tt 0.68); a full-scale code
adds up to 0.06 uArms (tt 0.73).

The project's own rows (budgets that guard the design review's fixes, and
what the model must get right beyond 10 MHz), from the same runs:

| row | limit | worst | where |
|---|---|---|---|
| random dark offset sigma, 30 samples (`dark`) | <= 20 mV | 15.68 mV, 14.63 mV | ss_cold, ss_hot |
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
| trim range at the outputs, each sign | >= 140 mV | 144.0 mV | ss_hot |
| ... at ff, 1.62 V, 100 C (a crossing) | >= 140 mV | 145.6 mV | ff_hot at 1.62 V |
| coupling Cc1/(Cc1 + Cp) at 10 MHz (`core_ac`) | >= 0.9 | 0.918 | ff_cold |
| follower gain into the LA (`buffer_ac`) | >= 0.8 | 0.862 | ss_hot |
| ib1 against ib2 (`bias_op`) | within 0.5 % | -0.27 % | ff_hot |
| trim reference loop's step, peak over settled change (`ref_step`) | <= 1.1 | 1.000 | every corner |
| the model's f_hi against the transistors' (`model`) | within 10 % | +4.09 % | tt |
| the model's input-referred noise (`model`) | <= 1.2 uArms | 0.757 uArms | ff_hot |

The untrimmed dark offset at code 0 is -12.3 to +12.6 mV over the five
corners without mismatch; over 30 mismatch samples it spans -25.5 to +34.6 mV
(ss_cold) and -11.8 to +42.7 mV (ss_hot). The tester's trim (`trim/`, design
review R5 and R7) takes 9 or 10 operating points a sample in one ngspice
session and leaves at most 2.69 mV; trimmed in the dark, the offset moves to
+8.0 to +15.7 mV at 300 uA average (`doc/offset_trim.png`). Of the two
offset sigmas (extracted 15.7 mV, schematic 18.7 mV), plan with the larger:
the kit gives split fingers 5 to 13 % more mismatch, not less (`make
nf-mismatch`, design notes, item 44). Tight points: the trim range at ss_hot
(4 mV over its floor) and the common mode at ss_hot with a full-scale code
(21 mV inside the window). M1's current spans 0.55 to 0.67 mA over the
corners in the dark, a little over the plan's 0.55 to 0.65 mA; the rows that
this window guards (common mode, headroom) hold.

The model (`model/`, numpy) is Zt(s) = Z0 (s/wl)/(1 + s/wl) / ((1 +
s/w_in)(1 + s/w_d)(1 + s/w_sf)), fitted at each corner to its own runs of
`core_ac`'s and `buffer_ac`'s circuits and to the corner's `.noise`. It
agrees with a fresh whole-circuit ac run within 0.034 dB at 10 MHz; its f_hi
is 3.5 to 4.1 % above the transistors'; its PRBS15 eye at 50 uApp is 40.1
(ff_cold) to 60.2 mV (ss_hot); baseline wander costs 0.11 to 0.18 mV of it.
It cannot show large-signal effects such as the slow rectification at RB's
terminals (the datasheet says what it shows).

Extracted against schematic (the schematic of the core without its old wire
estimates; `signoff sim ... ac` and `noise` at tt and ss_hot, with and without
`--schematic`, 2026-12-22; the extracted columns agree with the datasheet
runs of this tree):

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

trim_reg (`rtl/trim_reg.sv`) goes through the kit's stock OpenROAD flow on
sky130hd (`flow/`, one Tcl script, CORNERS = slow fast, 5 % derate, 50 MHz):
37 cells besides fill and taps on a 50 x 50 um die; the flow took 65 s in
the datasheet runs.

The crossings (`make crossings`, outside CI, 2026-12-22, extracted core): the
block benches `core_ac`, `buffer_ac`, `bias_op`, `dac_steps`, `dark` and
`ref_step` at ff 1.62 V 100 C, at ss 1.62 V 0 C with res and cap low, and at
ff 1.98 V 0 C with res and cap high. Every project row is met there: trim
range 145.65 mV worst and LSB 4.83 to 5.67 mV, coupling 0.917, follower gain
0.869, feeds -0.37 %, every headroom met (the follower tail 0.348 V worst),
the reference loop's peak 1.000. The trim DAC first missed there (range 124.2
mV, LSB 6.24 mV) and was mended (design notes, item 27). Rerun on this tree
(after the RD dummy bars were tied): the same figures, 37 s.

Planted faults (`[[fault]]` in `signoff/rx_frontend.toml` and
`signoff/tia_core.toml`): Cc1 on M1's gate (fails `zt`); Rs's length typed
a decade short (fails `noise` on the transistors and `model_noise` on the
model); one M0 and one M1 unit's drains swapped in the layout script (fails
LVS); the sign bit left out of trim_reg's reset branch (fails
`logic_reset`). The one feedback amplifier is the loop that sets the trim
unit's reference in `bias_tree` (its step response is the row
`ref_loop_settles`); it runs from the bench's 20 uA reference, and no block
is self-biased, so no start-up row applies.

`signoff/pending`, which `make test` prints, holds what is not met or not
built.

## Use

Two commands, from the project's root:

    make eye     # set up (a Python venv in build/), netlist the cells, and run the
                 # main job: PRBS7 eyes at typical for 30, 37.5 and 300 uA, plotted to doc/eye_tt.png
    make test    # the tests: the project's own (pytest), then the core's layout
                 # (`make layout`) and `signoff run` on each configuration in
                 # signoff/, then the pending list

Other targets, all outside CI: `make layout` (the core's GDS into
build/layout/), `make layout-plot` (its picture, with `$PYTHON_EXE`), `make
plots` (|Zt| at three corners), `make model-plots` (the model's curves),
`make trim-plots` (the trim over 60 samples), `make logic` and `make flow`
(trim_reg's Icarus benches and its OpenROAD flow), `make flow-plot` (its
layout picture), `make crossings` (the block benches at the crossings), `make
nf-mismatch` (how the kit's mismatch scales with fingers, 15 minutes),
`make datasheet-runs` and `make datasheet-table` (the datasheet's table,
generated into `doc/datasheet_table.rst`).

`.ci/run` installs what is missing and runs `make test`; its last line is
its wall time: 192 s on a clean clone (`git clone . /tmp/x`) with an empty
HOME on this 8-core machine (2026-12-22, commit 5b99d11; rx_frontend's spec
check took 144 s of it, with the trim's 60 sessions, the model at five
corners and trim_reg's flow; its four faults 14 s; `tia_core`'s sign-off
about 10 s). Both configurations ended SIGNOFF PASS. With no `../shared`
beside that clone, signoff's lock check had nothing to compare (N/A); an
earlier run on a clone with it beside (commit b992c5e, 203 s) passed the
lock check too.

The project needs `signoff`, the sign-off tool of this workplace (with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and
its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Records

- `doc/datasheet.rst`: the datasheet (with `doc/datasheet_table.rst`,
  generated by `tools/ds_table.py`).
- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/design_review.rst`: the review table: each finding of the design
  review, its failing case, severity, fix, the test or run that covers it,
  and its state.
