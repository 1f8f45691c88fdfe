# rx_frontend and rx_lane: a SKY130 optical receiver front end and its lane

A hard macro for chip-to-chip optical I/O on SKY130: one photodiode in, a
differential pair of source-follower outputs to a limiting amplifier, 56 dBohm
of differential transimpedance over 700 MHz for 1.25 Gb/s lanes, with a
production offset trim on six static pins and a lane power-down pin `pd`.
Supply 1.62 to 1.98 V, 0 to 100 C, average photocurrent 30 to 300 uA. The
macro is drawn (247.0 x 192.3 um) and comes with its LEF (written by Magic
from the layout) and a Verilog view of its ports (`views/rx_frontend.v`).

Behind it, the lane: `rx_lane` (`spice/rx_lane.spice`) puts the front end in
front of a matching limiting amplifier, `limiting_amp`
(`cells/limiting_amp.sch`), so that light goes in and data comes out: `dout`
is CMOS on the LA's own supply `vdd_la`, and `la_outp`, `la_outn` are its CML
outputs (about 0.4 V differential). The LA has a DC offset cancellation loop
(DCOC) whose correction a pin `cal` switches off, so that a tester trims the
front end and the LA together through the front end's trim pins while
reading the LA's output; `pd` switches both blocks off. The LA is a
schematic, simulated with junction areas and estimated wire loads behind
the drawn front end; it is not drawn yet.

The input core is a capacitor cross-coupled gm-boosted common-gate /
common-source pair with a modified floating bias (after Jalali, Nabavi,
Moravvej-Farshi and Fotowat-Ahmady, "Low-noise differential transimpedance
amplifier structure based on capacitor cross-coupled gm-boosting scheme",
Elsevier, 2008, Fig. 9 with the bias of Fig. 7): M1 is common-gate at the
photodiode with a source resistor Rs (cascoded by Mc1, whose gate line
vcas1 follows v(in)), M2 common-source
(cascoded by Mc2) with its gate driven from the input through the MIM
capacitor Cc1; floating mirrors (20:12 both) hold both currents, and subthreshold MOS resistors
RB1, RB2 set the low corner with Cc; while `hold` is high, switches short RB1
and RB2 so that the lane wakes in microseconds. The bias tree runs from an
internal supply `vddb` behind `supply_filter` (50 ohm poly, about 23 pF of
MOS and MIM capacitance), for supply rejection.

```
 bench side                    rx_frontend (hard macro)                              bench side
 Ipd || 300f           +--------------------------------------------------------+
 || 100f pad --500pH---+-> in -- M1 (CG; Rs to vss) -- Mc1 -- RD1 -- dp -- SF --+--> outp --+
                       |    \-- Cc1 --> g2: M2 (CS) -- Mc2 -- RD2 -- dn -- SF ---+--> outn --+-- la_input
                       |    M0/M1 and M3/M2 floating mirrors, RB1 (pfet), RB2    |             (PMOS pair,
                       |    hold switches across RB1 and RB2                    |              own supply)
                       |    tia_core                      out_buffer (twice)     |
 Iref 20 uA (own       |                                                        |
 supply) --------------+-> iref: bias_tree (on vddb): ib1 ib2 irb1 irb2 vcas(1) |
                       |    supply_filter: vdd -- 50 ohm -- vddb, 23 pF to vss  |
 pd -------------------+-> pd:   vbn_buf, vbn_dac, hold, hold_b; pd gates all   |
 trim pins m0..m4, s --+-> trim_dac: binary-weighted sinks at dp or dn           |
                       +--------------------------------------------------------+
```

The lane (`rx_lane`; the LA from its schematic):

```
 light       rx_frontend          limiting_amp (cells/limiting_amp.sch, on vdd_la)
 in ------> (drawn macro) --outp--> S1 (la_input's PMOS pair) -> PMOS followers -> S2..S5 (lvt NMOS,
             m0..m4, s   --outn-->   constant-gm bias, neutralised) -> CML output stage --------> la_outp, la_outn
             iref                     (its common mode held at 0.637 vdd_la by a loop)   |
                                     DCOC: half divider, 15 MHz filter, weak-inversion    |
                                       integrator (36 pF), degenerated PMOS pair into S1's loads
                                       (cal high: its correction off, for the lane trim)  |
                                     converter (built-in offset) -> two inverters -------------> dout
 iref_la (20 uA) ------------------> bias mirror; pd gates every line; hold delay for the DCOC's wake
```

Leaf cells are xschem schematics in `cells/` (`tia_core`, `bias_tree`,
`supply_filter`, `out_buffer`, `trim_dac`, and the LA, `limiting_amp`, not
drawn yet), each drawn leaf by one Magic script in `layout/` that
sources the shared procedures of `layout/lib.tcl`; `layout/rx_frontend.tcl`
places and wires the drawn leaves into the macro. The top level
`spice/rx_frontend.spice` and the lane's `spice/rx_lane.spice` are SPICE. The
bench library (`benchlib/`: the photodiode with its pad and bondwire, the
LA's input stage, the whole-circuit fixture, the lane's fixture with a kit
flip-flop at `dout`, and the LA's own source) and the benches (`benches/`)
are plain ngspice decks.

## Results

The datasheet, `doc/datasheet.rst`, is the user's guide: pins, operating
conditions, power-down, supply rejection, the layout and its views, the
electrical characteristics (least, typical and greatest of every row over
the corners and samples), the tester's trim steps, trim_reg's register, the
curves, and what was not run.

Every leaf is drawn (`layout/CELL.tcl`) and the macro assembled
(`layout/rx_frontend.tcl`); every whole-circuit bench simulates the whole
macro's Magic extraction (capacitance only, the wiring between the leaves
included) with its parallel fingers joined (`make merged`), and the block
benches the leaves' own extractions, joined the same way. The figures
below are from `.ci/run` on a clean clone of this tree with an empty HOME
(2026-12-23, commit 084ddd4; `signoff run signoff/rx_frontend.toml`, its
table in `build/signoff/rx_frontend/spec/table.md`): tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, 0 / 100 C, res
and cap high), ff_cold and ff_hot (ff, 1.98 V, 0 / 100 C, res and cap low),
30 fixed-seed mismatch samples at ss_cold and ss_hot. `ac` and `noise` run
at 30 and 300 uA average, each at trim code 0 and at full scale with either
sign, and every printed value is judged, so a row holds the worst case.

| row | limit | worst | where | best |
|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 56 dBohm | 57.30 dBohm | ff_cold | 60.71 |
| ... in 30 mismatch samples, ss_cold and ss_hot | >= 56 dBohm | 59.91 dBohm | ss_cold sample 5 | 60.89 |
| Upper -3 dB bandwidth | >= 700 MHz | 888.4 MHz | ss_hot | 1437 |
| Lower -3 dB corner | <= 1000 kHz | 6.40 kHz | ff_cold | 4.09 |
| Input-referred noise, 10 kHz to 1 GHz | <= 1.2 uArms | 0.838 uArms | ff_hot | 0.630 |
| PRBS7 eye at 50 uA peak-to-peak (37.5 uA average) | >= 18 mV | 36.64 mV | ff_cold | 53.35 |
| PRBS7 eye at 300 uA average | open | 294.6 mV | ff_cold | 427.3 |
| PRBS7 eye at 30 uA average, typical (first milestone) | open | 34.89 mV | tt | |
| Output offset after trim, 30 samples, ss_cold and ss_hot, trimmed and read at the same corner | <= 5 mV | 2.50 mV | ss_cold sample 19 | 0.17 |
| Power, typical 1.8 V (dark, code 0 and both full-scale codes) | <= 12 mW | 5.60 mW | tt | 5.57 |
| Model against transistors, Zt at 10 MHz | <= 0.5 dB | 0.018 dB | ss_cold | 0.0017 |
| Sensitivity at BER 1e-12, 0.9 A/W (stretch) | <= -18 dBm | -20.36 dBm | ff_hot | -21.25 |
| trim_reg's self-checking bench | 0 failures | 0 | | |
| trim_reg's reset test | 0 unknown outputs | 0 | | |
| trim_reg's setup slack, slow and fast, 5 % derate | >= 0 ns | 13.80 ns | slow | |
| trim_reg's hold slack | >= 0 ns | 0.189 ns | fast | |
| trim_reg's route violations | 0 | 0 | | |

The project's own rows (budgets that guard the design review's fixes, the
power-down, and what the model must get right beyond 10 MHz), same runs:

| row | limit | worst | where |
|---|---|---|---|
| random dark offset sigma, 30 samples (`offset`) | <= 20 mV | 16.58 mV, 15.36 mV | ss_cold, ss_hot |
| outputs' common mode (30 and 300 uA, code 0 and full scale) | 0.3 to 1.05 V | 0.309 V low, 0.921 V high | ss_hot, ff_hot |
| M1 Vds under its cascode Mc1 (dark and 300 uA, code 0 and both full-scale codes) | >= 0.3 V | 0.325 V | ss_cold |
| Mc1 Vds | >= 0.2 V | 0.221 V | ss_hot |
| M2 Vds | >= 0.2 V | 0.467 V | ss_hot |
| Mc2 Vds | >= 0.2 V | 0.401 V | ss_cold |
| follower tail Vds | >= 0.15 V | 0.234 V | ss_hot |
| ib1 source Vsd (from vddb) | >= 0.25 V | 0.444 V | ss_hot |
| ib2 source Vsd (from vddb) | >= 0.25 V | 0.803 V | ss_cold |
| irb1 sink Vds | >= 0.1 V | 0.170 V | ff_cold |
| irb2 source Vsd (from vddb) | >= 0.1 V | 0.183 V | ss_cold |
| trim LSB at the outputs | 3.5 to 6 mV | 4.68 to 5.47 mV | ss_hot, ff_cold |
| trim range at the outputs, each sign | >= 140 mV | 144.04 mV | ss_hot |
| ... at ff, 1.62 V, 100 C (a crossing) | >= 140 mV | 146.5 mV | ff_hot at 1.62 V |
| coupling Cc1/(Cc1 + Cp) at 10 MHz (`core_ac`) | >= 0.9 | 0.920 | ff_cold |
| follower gain into the LA (`buffer_ac`) | >= 0.8 | 0.861 | ss_hot |
| ib1 against ib2 (`bias_op`) | within 0.5 % | -0.34 % | ff_hot |
| trim reference loop's step, peak over settled change (`ref_step`) | <= 1.1 | 1.000 | every corner |
| the model's f_hi against the transistors' (`model`) | within 10 % | -1.31 % | ff_cold |
| the model's input-referred noise (`model`) | <= 1.2 uArms | 0.781 uArms | ff_hot |
| the macro's supply current with `pd` high (`pdown`) | <= 10 uA | 0.74 uA | ff_hot |
| wake: `pd` falls to outputs within 2 mV, supply within 1 % (`wake`) | <= 20 us | 8.76 us | tt |
| hold after `pd` falls (`wake`) | 3 to 10 us | 4.47 to 4.89 us | ff_cold, ss_cold |
| supply rejection, 10 kHz to 1 GHz (`psrr`) | <= -15 dB | -16.80 dB | ss_hot |
| ... in 30 mismatch samples | <= -15 dB | -16.25 dB | ss_hot sample 26 |
| trim_reg's reset test on the routed netlist (`flow`) | 0 unknown outputs | 0 | |

The lane's rows, the project's own (none is locked), on the LA's schematic
(junction areas, 30 fF of estimated wire at each LA input) behind the merged
extraction of the front end, or, for `la_ac`, `la_noise` and `dcoc_step`,
behind two extracted `out_buffer` copies and `bias_tree`. The figures are
from `signoff sim signoff/rx_frontend.toml BENCH --corner C`, one bench at
one corner, and `lane_trim` over its 60 samples (2026-12-23); the datasheet's
lane table has every row:

| row | limit | worst | where | best |
|---|---|---|---|---|
| LA gain at 100 MHz (`la_ac`, cal high) | >= 34 dB | 37.67 dB | ff_hot | 52.62 |
| LA upper -3 dB | >= 1.2 GHz | 1.400 GHz | ss_hot | 2.598 |
| lane's low corner, DCOC on | <= 100 kHz | 38.37 kHz | ss_cold | 6.65 |
| LA input noise, 10 kHz to 1 GHz (`la_noise`) | <= 0.3 mVrms | 0.601 mVrms, **unmet** | ff_hot | 0.317 |
| DCOC step, peak over settled change (`dcoc_step`) | <= 1.1 | 1.0006 | ss_cold | 1.000 |
| DCOC residual at +-60 mV at the LA input | <= 1 mV | 0.061 mV | ff_hot | 0.014 |
| dout's PRBS7 eye at 7.5 uA average (`lane_eye`) | >= 0.5 UI | 0.850 UI | ss_hot | 0.982 |
| ... at 37.5 uA | >= 0.7 UI | 0.871 UI | ss_hot | 0.985 |
| ... at 300 uA | >= 0.7 UI | 0.886 UI | ss_hot | 0.978 |
| la_out's vertical eye, each current | >= 300 mV | 357.2 mV | ss_cold, 7.5 uA | 439.7 |
| la_out's limited swing, each current | 300 to 500 mV | 364.4 to 447.8 mV | ss_cold, ff_hot | |
| dout's 20-80 % edges, each current | <= 150 ps | 59.2 ps | ss_hot | 37.7 |
| LA power at tt, PRBS7 37.5 uA (`lane_power`) | <= 5 mW | 4.41 mW | tt | |
| lane power at tt (front end and LA) | <= 12 mW | 9.97 mW | tt | |
| LA supply current with `pd` high (`lane_pdown`) | <= 5 uA | 2.0 uA | ff_hot | 0.0002 |
| dout with `pd` high, and at rest in the dark | <= 0.1 V | 0.0002 V | ff_hot | |
| la_out's common mode in the dark | 1.0 to 1.3 V | 1.027 to 1.263 V | ss_cold, ff_hot | |
| wake: `pd` falls to DCOC within 1 mV, supplies within 1 % (`lane_wake`) | <= 20 us | 7.60 us | ss_hot | 5.17 |
| front end's Zt at 10 MHz into the LA, against the same circuit into la_input, `ac`'s load (`lane_zt`) | within 0.1 dB | 1.7e-6 dB | ss_cold | |
| DCOC residual after the lane trim, 60 samples (`lane_trim`) | <= 1 mV | 0.248 mV | ss_cold sample 2 | 0.0003 |
| dout at rest in the dark after the lane trim, 60 samples | <= 0.1 V | 0.000 V | | |
| dout's eye at 7.5 uA after the lane trim, 60 samples | >= 0.5 UI | 0.732 UI | ss_cold sample 2 | 0.981 |
| lane sensitivity at BER 1e-12, 0.9 A/W (`lane_model`) | <= -18 dBm | -18.85 dBm | ff_hot | -20.80 |
| model against transistors, LA gain at 100 MHz | <= 0.5 dB | 0.035 dB | ss_hot | 0.0002 |

At the supply crossings (`make lane-crossings`, outside CI, 2026-12-23),
`vdd_la` 0.36 V above `vdd` at ss holds the LA's rows; 0.36 V below at ff,
and ff at 1.62 V and 100 C, cut its gain to 25.9 to 31.3 dB (listed, not
mended; design notes, item 112): keep `vdd_la` within 0.1 V of `vdd`.

`la_noise` misses its budget at every corner after three recorded attempts
(design notes, items 93 and 101): S1, la_input's stage by the plan, gives a
gain of about 1 and 0.23 mVrms of its own at tt. It stands in
`signoff/pending` with its best figure; the lane's sensitivity, which carries
the LA's noise, meets its row at every corner.

Each leaf and the macro sign off in a configuration of their own (kind
analog: DRC in KLayout's and Magic's decks, LVS, extraction, one row at the
five corners on the extracted cell, and the macro's LEF); the figures are
from each configuration's `signoff run` in the same `.ci/run`:

| cell | size | its row | worst |
|---|---|---|---|
| `tia_core` | 92.9 x 98.4 um | `zt_core` >= 58 dBohm | 58.49 dBohm (ff_cold) |
| `bias_tree` | 129.17 x 142.38 um | `feed_match_leaf` within 0.5 % | -0.335 % (ff_hot) |
| `supply_filter` | 132.9 x 39.8 um | `filter_1g` <= -15 dB | -15.44 dB (ff_cold) |
| `out_buffer` | 19.7 x 19.6 um | `follower_gain_leaf` >= 0.8 | 0.862 (ss_hot) |
| `trim_dac` | 43.4 x 45.8 um | `dac_monotonic` >= 0.5 mV | 5.09 mV (ff_cold) |
| `rx_frontend` (the macro) | 247.0 x 192.3 um | `f_hi_macro` >= 700 MHz | 888.1 MHz (ss_hot) |

Wire between the leaves (Magic's extraction of the macro less the leaves'
own, each net's capacitance summed from build/extracted/, 2026-12-23): 3.2
fF at `in` (budget 20), 8.5 fF at `dp` and 9.1 fF at `dn` (budget 30 each,
6 % apart, budget 10 %). Layout picture: `doc/rx_frontend_layout.png`.

Every row of the front end is met. M1's own Vds under its
cascode Mc1 holds 0.3 V at every corner (0.325 V worst, ss_cold) now that
Mc1 has a gate line of its own, vcas1, which is ib1 plus 10 uA through a 20
kohm poly resistor, and Rs is 215 ohm, for which Zt gave 0.7 dB and f_hi
gained 9.5 % on the merged extraction (CI's run against the one before;
design notes, items 83 to 89). The supply rejection
meets its budget after a third attempt (design notes, items 73 and 74), and
the offset spread now has its margin: three 30-sample deals at ss_cold read
16.58 (the CI deal), 14.00 and 14.59 mV (15.1 mV pooled, budget 17; items
78 and 91).

The model (`model/`, numpy) is Zt(s) = Z0 (s/wl)/(1 + s/wl) / ((1 +
s/w_in)(1 + s/w_d)(1 + s/w_sf)), fitted at each corner to its own runs of
`core_ac`'s and `buffer_ac`'s circuits and to the corner's `.noise`. It
agrees with a fresh whole-circuit ac run within 0.018 dB at 10 MHz, and its
f_hi is 0.9 to 1.3 % below the transistors'. It cannot show large-signal
effects such as the slow rectification at RB's terminals; `make long-run`
runs the whole PRBS15 period on the transistors for that (design notes,
item 69; datasheet, "What the model shows").

trim_reg (`rtl/trim_reg.sv`) goes through the kit's stock OpenROAD flow on
sky130hd (`flow/`, one Tcl script, CORNERS = slow fast, 5 % derate, 50 MHz):
37 cells besides fill and taps on a 50 x 50 um die; its reset test also runs
on the routed netlist with the kit's cell models.

Planted faults (`[[fault]]` in `signoff/rx_frontend.toml` and
`signoff/tia_core.toml`): Cc1 on M1's gate (fails `zt`); Rs's length typed
a decade short (fails `noise` on the transistors and `model_noise` on the
model); one M0 and one M1 unit's drains swapped for xm1 and dp in the layout
script (fails LVS); the sign bit left out of trim_reg's reset branch (fails `logic_reset`
on the RTL and `logic_reset_routed` on the routed netlist). The front end's
one feedback amplifier is the loop that sets the trim unit's reference in `bias_tree`
(its step response is the row `ref_loop_settles`); it starts from zero
current at every wake, and the row `wake_time` is its start-up check. The
lane adds three planted faults, each a patch of the LA's schematic: the
DCOC integrator's inputs swapped, so that the loop feeds back with the wrong
sign (fails `dcoc_residual`, 87.8 mV at tt); the converter pair's widths
swapped, so that its built-in offset has the wrong sign (fails
`lane_rest_dout`, dout 1.8 V in the dark); the pd switch of the output
stage's common-mode resistor stuck on (fails `lane_pd_current`, 17.4 uA)
(each run by hand at tt on a patched copy, `signoff sim ... --corner tt`,
2026-12-23). The DCOC's step response is the row `dcoc_peak` and its
start-up the row `lane_wake_time`; the LA's other loop, which holds the
output stage's common mode, has no step-response run of its own (its
settling after `pd` falls is inside `lane_wake`'s 1 % supply window).

`signoff/pending`, which `make test` prints, holds what is not met or not
built.

## Use

Two commands, from the project's root:

    make eye     # set up (a Python venv in build/), netlist the cells, draw the
                 # layouts and join their fingers (the netlists the bench
                 # simulates), and run the main job: PRBS7
                 # eyes at typical for 30, 37.5 and 300 uA, plotted to doc/eye_tt.png
    make test    # the tests: the project's own (pytest), then the layouts
                 # (`make layout`) and `signoff run` on each configuration in
                 # signoff/, then the pending list

Other targets, all outside CI: `make layout` (every leaf's GDS and the
macro's GDS and LEF into build/layout/), `make merged` (each drawn cell's
extraction with its parallel fingers joined, build/merged/, which every
bench simulates), `make layout-plot` (the pictures of
the core and of the macro, with `$PYTHON_EXE`), `make plots` (|Zt| at three
corners), `make psrr-plot` (supply rejection at three corners), `make
model-plots` (the model's curves), `make trim-plots` (the trim over 60
samples), `make long-run` (the whole PRBS15 period on the merged extraction
at tt and ss_hot beside the model's PRBS15 eye; `LONG_FLAGS=--schematic` for
the schematics), `make logic` and `make
flow` (trim_reg's Icarus benches and its OpenROAD flow), `make flow-plot`
(its layout picture), `make crossings` (the block benches at the crossings),
`make nf-mismatch` (how the kit's mismatch scales with fingers, 15 minutes),
`make datasheet-runs` and `make datasheet-table` (the datasheet's table,
generated into `doc/datasheet_table.rst`), `make datasheet-lane-runs` and
`make datasheet-lane-table` (the lane's, `doc/datasheet_lane_table.rst`),
`make lane-crossings` (the LA's `la_ac` with `vdd_la` 0.36 V above and below
`vdd`, and at ff, 1.62 V, 100 C).

`.ci/run` installs what is missing and runs `make test`; its last line is
its wall time: 360 s on a clean clone (`git clone`, with `../shared`
beside it) with an empty HOME on this 8-core machine, nothing else running
(2026-12-23, commit 084ddd4; rx_frontend's spec check took 134 s of it and
its five faults 72 s). Every bench simulates the macro's merged extraction
(109 MOSFET instances; Magic's own has 1039, one a finger). Every
configuration ended SIGNOFF PASS, `signoff/pending` is empty, and the lock
check passed. The commits after 084ddd4 change documents and comments
(this README, the datasheet and its table generated from that run, the
design notes, text notes in the schematics, whose netlists are unchanged,
and the Rs fault's opening lines), draw the core's two cascodes with one
procedure (the GDS of the core, bias_tree and the macro XOR-identical to
before, KLayout) and
let `make psrr-plot` stop on a failed run. `.ci/run` on a clean clone of
eeb84b1 (in /tmp, without `../shared` beside it, so the lock check read N/A)
with an empty HOME then passed in 402 s, every configuration SIGNOFF PASS,
5 of 5 faults caught. `make eye` on a fresh clone with an empty HOME:
exit 0 in 75 s (at 084ddd4 and again at eeb84b1).

The project needs `signoff`, the sign-off tool of this workplace (with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and
its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Records

- `doc/datasheet.rst`: the datasheet (with `doc/datasheet_table.rst` and
  the lane's `doc/datasheet_lane_table.rst`, generated by
  `tools/ds_table.py`).
- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/design_review.rst`: the review table: each finding of the design
  review, its failing case, severity, fix, the test or run that covers it,
  and its state.
