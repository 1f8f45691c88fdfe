rx_frontend: optical receiver front end, SKY130
===============================================

A hard macro for chip-to-chip optical I/O. You connect one photodiode to
``in``; the macro gives you a differential voltage on ``outp`` and ``outn``
for a limiting amplifier: at least 56 dBohm of differential transimpedance
over at least 700 MHz, for 1.25 Gb/s lanes, from 30 to 300 uA of average
photocurrent. Six static pins trim the differential output offset in
production; ``trim_reg``, a small register in standard cells, holds them. A
seventh static pin, ``pd``, switches a lane that an array does not use off
(under 1 uA) and wakes it in under 20 us. The macro is drawn: 239.3 x 168.3
um, with a LEF from its layout and a Verilog view of its ports.

The input stage is a common-gate / common-source pair whose gains add through
a capacitor cross-coupling (gm-boosting), with a modified floating bias: after
Jalali, Nabavi, Moravvej-Farshi and Fotowat-Ahmady, "Low-noise differential
transimpedance amplifier structure based on capacitor cross-coupled
gm-boosting scheme", Elsevier, 2008, Fig. 9 with the bias of Fig. 7.

.. contents::
   :local:
   :depth: 1

Where the figures come from
---------------------------

Every figure names its run and says where it comes from:

extracted
    ngspice on the transistors of the drawn macro: ``layout/rx_frontend.tcl``
    places and wires the four drawn leaves (``tia_core``, ``bias_tree``,
    ``out_buffer`` twice, ``trim_dac``), and every whole-circuit bench
    simulates the whole macro's Magic extraction (capacitance only, the
    wiring between the leaves included); the block benches simulate the
    leaves' own extractions. SKY130 models of the kit in ``$PDK_ROOT``, one
    ngspice thread a run, fixed mismatch seeds.
schematic
    the same benches on the schematics (``signoff sim ... --schematic``),
    where a figure says so.
model
    the numpy model of ``model/``, whose gain, poles and noise are fitted at
    each corner to block runs of the same extracted netlists.
RTL, Icarus / routed, OpenROAD
    ``trim_reg``'s SystemVerilog in Icarus Verilog, and its layout from the
    kit's stock OpenROAD flow (sky130hd), timed after routing.

The tables come from ``make datasheet-runs`` (every bench once with its
rows' corners and samples, ``signoff sim signoff/rx_frontend.toml BENCH``, one
bench a run) of 2026-12-22, on the tree that holds this page. Corners: tt
(1.8 V, 27 C), ss_cold and ss_hot (slow process, 1.62 V, 0 and 100 C,
resistors and capacitors high), ff_cold and ff_hot (fast process, 1.98 V, 0
and 100 C, resistors and capacitors low). Mismatch: 30 fixed-seed samples at
ss_cold and ss_hot. Only ``signoff run``'s verdict SIGNOFF PASS signs the
macro off; this page reports figures, it does not sign them off.

Block diagram
-------------

::

   photodiode              rx_frontend (hard macro)                         to the LA
   ---------       +---------------------------------------------------+
   300 fF + 100 fF |  tia_core                                         |
   pad, 500 pH  ---+-> in -- M1 (CG, Rs to vss) -- RD1 -- dp -- SF ----+--> outp
                   |    \                                              |
                   |     Cc1 -> g2: M2 (CS) -- Mc2 -- RD2 -- dn -- SF -+--> outn
                   |    M0:M1 19:12, M3:M2 12:22 floating mirrors;     |
                   |    RB1 (pfet), RB2 (nfet) set the low corner      |
   20 uA ----------+-> iref: bias_tree (ib1 ib2 irb1 irb2 vcas ...)    |
   trim_reg -------+-> m0..m4, s: trim_dac, binary sinks at dp or dn   |
                   +---------------------------------------------------+

More light raises ``in``, lowers M1's current (``dp`` rises) and, through
Cc1, raises M2's gate (``dn`` falls): v(outp, outn) rises with light.

Pins
----

rx_frontend (the macro; ports in this order in ``spice/rx_frontend.spice``):

.. list-table::
   :header-rows: 1
   :widths: 10 9 12 25 44

   * - name
     - direction
     - type
     - level
     - description
   * - ``in``
     - input
     - analog current
     - 0.25 to 0.32 V dark, 0.32 to 0.42 V at 300 uA (operating points, tt,
       ss_hot, ff_cold)
     - the photodiode's anode current flows into ``in``; about 80 ohm input
       impedance at 10 MHz (``core_ac.zin_ohm`` at tt, 69 to 99 ohm over the
       corners)
   * - ``outp``, ``outn``
     - output
     - analog voltage
     - common mode 0.32 to 0.90 V over corners, photocurrents and trim codes
       (row ``out_common_mode``)
     - source-follower outputs; the benches load each with the LA's input:
       a PMOS pair of 20/0.15 um and 30 fF of wire
   * - ``iref``
     - input
     - analog current
     - 0.65 to 0.67 V (operating points, tt, ss_hot, ff_cold)
     - 20 uA into the pin from your reference (an NMOS diode to ``vss``
       inside); in power-down the macro still sinks it, through a switch to
       ``vss``, so gate the reference at its origin for the full saving
   * - ``m0`` .. ``m4``
     - input
     - static logic
     - 0 or ``vdd``
     - trim magnitude, ``m0`` the LSB; drive from ``trim_reg``'s
       ``trim[4:0]``; gates only
   * - ``s``
     - input
     - static logic
     - 0 or ``vdd``
     - trim sign: 1 moves ``outp`` down against ``outn``; drive from
       ``trim[5]``
   * - ``pd``
     - input
     - static logic
     - 0 or ``vdd``
     - power-down, high = off (see Power-down); gates only; tie low for a
       lane in use
   * - ``vdd``
     - supply
     - power
     - 1.62 to 1.98 V
     - the macro's supply; 5.5 mW at tt, under 1 uA in power-down
   * - ``vss``
     - supply
     - ground
     - 0 V
     - ground and substrate (one ``vss`` for both)

The operating points of the ``in`` and ``iref`` levels were read once with
``op`` on the ``dark`` bench's deck of the datasheet runs (trim code 0, dark
and 300 uA), at tt, ss_hot and ff_cold only.

trim_reg (``rtl/trim_reg.sv``, standard cells):

.. list-table::
   :header-rows: 1
   :widths: 10 9 12 25 44

   * - name
     - direction
     - type
     - level
     - description
   * - ``clk``
     - input
     - clock
     - CMOS, 1.8 V cells
     - timed at 50 MHz; loads ``code`` on a rising edge
   * - ``rst_n``
     - input
     - reset
     - CMOS, active low
     - asynchronous: clears ``trim`` to 0 (no trim current) at once
   * - ``load``
     - input
     - control
     - CMOS
     - synchronous: 1 at a rising ``clk`` takes ``code`` into ``trim``; 0
       holds it
   * - ``code[5:0]``
     - input
     - data
     - CMOS
     - the code to load: bit 5 the sign, bits 4..0 the magnitude
   * - ``trim[5:0]``
     - output
     - data
     - CMOS, static
     - to the macro: ``trim[5]`` to ``s``, ``trim[4:0]`` to ``m4`` .. ``m0``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - condition
     - range
     - note
   * - supply ``vdd``
     - 1.62 to 1.98 V
     - the corners run 1.62 (slow) and 1.98 V (fast)
   * - temperature
     - 0 to 100 C
     -
   * - average photocurrent
     - 30 to 300 uA
     - extinction ratio 5 in the eye benches
   * - bit rate
     - 1.25 Gb/s
     - NRZ, 80 ps 20-80 % optical edges in the benches
   * - photodiode
     - 300 fF, 100 fF pad, 500 pH bondwire (Q 10 at 1 GHz)
     - the benches' source (``benchlib/photodiode.spice``)
   * - reference current into ``iref``
     - 20 uA
     - an ideal source in the benches
   * - output load
     - the LA's input stage
     - PMOS pair 20/0.15 um, 300 uA tail, 1 kohm poly loads, 30 fF wire per
       input, on its own supply (``benchlib/la_input.spice``)

Electrical characteristics
--------------------------

Every row of the sign-off configuration (the specification's rows and the
project's own budgets), over every corner, photocurrent, trim code and
mismatch sample that its bench runs: ``ac`` and ``noise`` at 30 and 300 uA
average, each at trim code 0 and at full scale with either sign; ``dark`` in
the dark at code 0 and both full-scale codes, and its headroom figures also at
300 uA; the eyes at the photocurrent that the row names. "least" and
"greatest" span all of those; "typical" is tt (a range where tt has several
cases). A row with a statistic (a sigma over samples) has one value for each
corner; its least and greatest span those. The source column uses the words
of the first section. ``make datasheet-table`` (``tools/ds_table.py``) writes
the table from the runs' values, and fails on a row with no value and on a
value that is not a finite number.

.. include:: datasheet_table.rst

More figures of the same runs:

- **Offset before trim** (``dark.offset_mv``, code 0, dark, extracted):
  -6.6 mV at tt, +2.1 (ss_cold), +12.6 (ss_hot), -12.3 (ff_cold) and -9.9 mV
  (ff_hot); over 30 samples -25.5 to +34.6 mV (ss_cold, sigma 15.7 mV) and
  -11.8 to +42.7 mV (ss_hot, sigma 14.6 mV). Plan with a random sigma of
  about 19 mV: the schematic's 30 samples gave 18.7 mV, and a check of how
  the kit scales mismatch with fingers (design notes, item 44) shows that
  the extracted netlist's lower figure is another draw, not a smaller spread.
- **Offset after trim** (``trim``, 30 samples each at ss_cold and ss_hot,
  extracted): 0.04 to 2.69 mV (ss_cold) and 0.27 to 2.32 mV (ss_hot);
  codes 0 to 42; 9 or 10 operating points a sample.
- **Power** (``dark``): 5.47 to 5.54 mW at tt (code 0 and both full-scale
  codes); 4.50 to 4.66 mW at the slow corners and 6.49 to 6.58 mW at the
  fast ones.
- **The core alone** (``core_ac``, \|v(dp, dn)/i_pd\| before the followers):
  60.9 dBohm and 1464 MHz at tt; 59.2 to 62.9 dBohm over the corners.
- **Model parameters at tt** (``model``): Z0 59.79 dBohm; f_l 4.84 kHz; the
  core's two poles a complex pair of 1950 MHz, Q 0.56; follower gain 0.878
  and pole 5.55 GHz; the model's f_hi 1400 MHz against the transistors'
  1345 MHz.

Typical curves
--------------

.. figure:: zt_corners.png
   :width: 90 %

   \|Zt\| at tt, ss_hot and ff_cold, 30 uA, trim code 0 (extracted; ``make
   plots``, ``ac`` bench).

.. figure:: zt_model_tt.png
   :width: 80 %

   \|Zt\| of the model over the transistors' at tt (model and extracted;
   ``make model-plots``, ``model`` bench). Below 1 kHz the transistors keep
   a path to DC that the model's one-pole high-pass does not hold.

.. figure:: noise_density.png
   :width: 80 %

   Input-referred noise density at tt, 30 uA, code 0 (``.noise`` of the
   whole circuit over \|Zt(f)\|, extracted; ``make model-plots``). It rises
   towards 10 kHz as Zt falls through its low corner.

.. figure:: eye_tt.png
   :width: 100 %

   PRBS7 eyes at tt, 1.25 Gb/s, extinction ratio 5: 30 uA (38.6 mV), 37.5 uA
   (50 uA peak-to-peak, 48.3 mV) and 300 uA (390.2 mV) average (extracted;
   ``make eye``, ``eye`` bench; the third pattern period of three, at the
   best sampling phase). The opening is the lowest '1' less the highest '0',
   each bit sampled at its middle plus a delay, at the best of 256 delays
   over 4 UI (``benches/eye.py``); an inverted output reads negative. PRBS7
   is x^7 + x^6 + 1 (ITU-T O.150) from all ones, 127 bits.

.. figure:: eye_prbs15.png
   :width: 80 %

   The model's PRBS15 eye (x^15 + x^14 + 1 from all ones, 32767 bits) at
   37.5 uA average, tt: 48.7 mV (model; ``make model-plots``).

.. figure:: offset_trim.png
   :width: 100 %

   Left: the dark offset of the 60 mismatch samples before and after trim.
   Right: the trimmed offset against average photocurrent. The grey band is
   the +-5 mV limit in the dark (extracted; ``make trim-plots``, ``trim``
   bench).

.. figure:: tia_core_layout.png
   :width: 50 %

   The input core as drawn, with its hold switches: 79.6 x 94.8 um (``make
   layout-plot``).

.. figure:: trim_reg_layout.png
   :width: 40 %

   trim_reg after the stock flow: 50 x 50 um die (``make flow-plot``).

Offset trim
-----------

The trim DAC sinks binary-weighted currents at ``dp`` or ``dn``: one LSB is
4.82 to 5.56 mV at the outputs over the corners (row ``trim_lsb``), and
magnitude 31 reaches at least 144 mV of either sign (row ``trim_range``; at
least 145.6 mV at ff, 1.62 V, 100 C). The trim holds in the dark.

The tester's steps (``trim/``, the ``trim`` bench runs them on the
transistors):

#. Reset ``trim_reg`` (``rst_n`` low, then high): code 0, no trim current.
   Keep ``in`` dark.
#. Read v(outp, outn) with a voltmeter: the untrimmed offset.
#. Load the sign that opposes it: ``s`` = 1 if the offset is positive or 0,
   else ``s`` = 0.
#. For ``m4`` down to ``m0``: set the bit, load, read; keep the bit unless
   the offset's sign has flipped against the untrimmed one (a reading of
   exactly 0 is no flip).
#. Compare \|offset\| at the result and at the magnitude one above it; keep
   the smaller (a tie keeps the result). At magnitude 31 there is nothing
   above: keep 31; the sign is never changed by this step.
#. Load the result. The register holds it until the next reset or load.

A search takes 6 to 8 readings (a setting already read is not read again).
The ``trim`` bench (``python3 -m trim``) runs these steps at one corner and
mismatch sample in one ngspice session and prints ``raw_mv`` (the signed
offset at code 0), ``code`` (sign in bit 5), ``residual_mv`` (\|offset\| at
that code), ``trimmed_30u_mv``, ``trimmed_100u_mv`` and ``trimmed_300u_mv``
(the signed offset at that code with light; no row) and ``readings`` (the
operating points read). It writes the same, with the dark
``trimmed_0u_mv``, to ``trim.csv``, the session's deck to
``trim_session.sp`` and every command with ngspice's answer to
``trim_session.log``; it exits 1 on any failed simulation or reading.
On the 60 samples it left at most 2.69 mV
(limit 5 mV). With light the offset moves: trimmed in the dark, the 60
samples read -1.6 to +3.5 mV at 30 uA, +0.8 to +6.2 mV at 100 uA and +8.0 to
+15.7 mV at 300 uA average. The specification holds the trimmed offset in
the dark only; DC photocurrent cancellation is later work. At 300 uA those
8 to 16 mV stand against PRBS7 eyes of 458 mV (ss_cold) and 468 mV (ss_hot).

trim_reg
--------

Six flip-flops with an asynchronous active-low reset and a synchronous load.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - bits
     - reset
     - meaning
   * - ``trim[5]``
     - 0
     - sign ``s``: 1 moves ``outp`` down against ``outn``
   * - ``trim[4:0]``
     - 0
     - magnitude ``m4`` .. ``m0``, in trim LSBs

Behaviour: ``rst_n`` low clears all six bits at once, with no clock edge;
with ``rst_n`` high, a rising ``clk`` with ``load`` = 1 takes ``code``, and
with ``load`` = 0 keeps ``trim``. Load the code once: the pins are static,
and nothing in ``trim_reg`` switches during an analog measurement.

Figures (rows ``logic_bench``, ``logic_reset``, ``flow_setup``,
``flow_hold``, ``flow_routed``):

- The self-checking bench (``tb/trim_reg_tb.sv``, Icarus): every code 0 to
  63 loaded and read back, ``load`` held low over eight edges while ``code``
  changes, reset asserted mid-run and released between edges, every output
  compared with its reset value: 0 failures.
- The reset test (``tb/trim_reg_reset_tb.sv``), with ``code`` undriven and
  ``load`` unknown during reset and the clock running: every bit checked
  right after ``rst_n`` falls, on every edge while it is held, right after
  release and on the edges that follow with ``load`` low: no output X or Z
  after reset.
- The stock OpenROAD flow on sky130hd (``flow/``), 50 MHz, 5 % derate,
  timed after routing with the flow's parasitics at the slow (ss, 100 C,
  1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty: worst setup slack
  13.80 ns (slow), worst hold slack 0.189 ns (fast), no route violation;
  37 cells besides fill and taps, 50 x 50 um. The kit has no fast Liberty at
  1.98 V, so the fast corner is 1.95 V at -40 C. The inputs are timed as
  arriving up to 4 ns after the clock edge.

The ``logic`` bench (``tb/run_logic.sh [RTL files ...]``, by default
``rtl/trim_reg.sv``; run by hand it works in ``build/logic``) runs both
benches in Icarus and prints ``failures = N`` and ``reset_unknowns = N``. It
exits non-zero when a bench does not compile or run, stops before its end or
prints no single figure line.

Power-down
----------

``pd`` high switches the lane off. ``bias_tree`` sinks the reference at
``iref`` to ``vss`` and pulls every bias line to its off rail (the NMOS gate
lines and the feeds ``ib1``, ``ib2`` to ``vss``, the PMOS gate lines to
``vdd``, the ``vcas`` divider opened), so every current of the macro stops;
no line is left floating. In ``tia_core`` the hold switches short RB1 and
RB2. What the pins do in power-down (``pdown`` bench, extracted, dark, trim
code 0 and both full-scale codes):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - in power-down
   * - ``vdd``
     - the macro's own supply current: at most 0.99 uA (ff_hot, a full-scale
       code); 0.0005 to 0.02 uA at the other corners (row
       ``pd_supply_current``, at most 10 uA; ``signoff sim
       signoff/rx_frontend.toml pdown``, 2026-12-22)
   * - ``iref``
     - still sinks the whole 20 uA of your reference (``pdown.iref_pd_ua``),
       at about 8 mV (``pdown.iref_pin_pd_v``): a reference shared by several lanes sees no pin pushed
       out of compliance. Gate the reference at its origin for the full
       saving.
   * - ``in``
     - Rs (about 285 ohm) to ``vss``; the photocurrent flows to ``vss``
       through it
   * - ``outp``, ``outn``
     - the followers' tails are off and their gates sit at ``vdd`` through
       RD: both outputs float up together, to 1.62 V at tt and 1.93 V at
       ff_hot (``pdown.outp_pd_v``), so the LA sees no differential signal
       (its input pair is then off)
   * - ``m0`` .. ``m4``, ``s``
     - gates only; keep them as they are: the trim code holds across
       power-down

Wake: ``pd`` falls, the bias comes up, and ``hold`` keeps RB1 and RB2
shorted for 4.0 to 6.1 us (a tenth of a microamp of the reference charging a
0.6 pF capacitor to an inverter's threshold; row ``hold_time``, 3 to 10 us),
so the coupling capacitors' gates follow the bias instead of charging
through RB's nanoamps (about 1.75 ms). The ``wake`` bench releases ``pd``
and reads the time until v(outp, outn) is within 2 mV and the supply current
within 1 % of an operating point with ``pd`` low: 8.3 (ff_hot) to 11.4 us
(ss_cold) (row ``wake_time``, at most 20 us; ``signoff sim
signoff/rx_frontend.toml wake pdown``, 2026-12-22, every leaf extracted). The
reference loop that sets the trim unit's current starts from zero current
each time; the wake row is its start-up check.

Supply rejection
----------------

The ``psrr`` bench puts 1 V ac on ``vdd`` only (the LA and the reference on
their own supplies), dark, code 0, and reads \|v(outp, outn) / v(vdd)\| from
10 kHz to 1 GHz. It does not meet the project's budget of -15 dB (rows
``psrr`` and ``psrr_mismatch``, listed as unmet in ``signoff/pending``):
the largest value is -10.8 dB (ff_cold) to -6.0 dB (ss_hot) over the
corners, at 1 GHz, and -4.3 dB in the worst mismatch sample; at 10 kHz it is
-15.0 dB at tt and -10.6 dB at ss_cold (extracted macro; ``.ci/run`` and
``signoff sim ... psrr``, 2026-12-22).
Ripple on ``vdd`` reaches the input through the feed ``ib1`` (its current
moves with the supply, and at high frequency its cascode's capacitance
couples it), and through M1's output conductance; once at ``in`` it is
amplified like the signal (design notes, item 59). Filter the macro's
supply: 10 mVpp of ripple at 1 GHz gives up to 5 mVpp at the outputs at
ss_hot, against an eye of at least 18 mV at 50 uA peak-to-peak.

.. figure:: psrr.png
   :width: 80 %

   \|v(outp, outn) / v(vdd)\| at tt, ss_cold and ff_hot, dark, code 0
   (extracted macro; ``make psrr-plot``, ``psrr`` bench).

Layout and views
----------------

.. figure:: rx_frontend_layout.png
   :width: 100 %

   The macro as drawn: 239.3 x 168.3 um (``make layout-plot``). West to
   east: ``tia_core`` (its coupling capacitors at the top), the two
   followers and ``trim_dac`` under it, ``bias_tree``, the supply spines.

- Outline 239.26 x 168.285 um (LEF ``SIZE``), origin at the lower left.
- ``in``: west edge, metal 2, y = 123.0 um, the shortest wire to the core
  (3.0 fF of wire).
- ``outp``, ``outn``: east edge, metal 5, side by side at y = 54.6 and 58.0
  um.
- ``m0`` .. ``m4``, ``s``: south edge, metal 3, x = 39.1 to 57.1 um;
  ``iref`` and ``pd``: south edge, metal 3, x = 109.8 and 116.8 um.
- ``vdd``, ``vss``: metal-5 straps across the macro and metal-4 spines on the
  east edge, with pins at x = 234.3 and 237.3 um on the south edge.
- Wire between the leaves (the macro's extraction less the leaves' own):
  3.0 fF at ``in``, 8.7 fF at ``dp`` and 9.2 fF at ``dn`` (5 % apart).
- Views: ``make layout`` writes ``build/layout/rx_frontend.gds`` and the LEF
  ``build/layout/rx_frontend.lef`` (Magic's ``lef write``, checked by the
  macro's sign-off: pins on their own net's metal, all metal under a pin or
  an obstruction); ``views/rx_frontend.v`` gives the ports and their
  directions for a Verilog netlist (no behaviour), in the SPICE top's order.

What the model shows, and what it cannot
----------------------------------------

The model is Zt(s) = Z0 (s/wl)/(1 + s/wl) / ((1 + s/w_in)(1 + s/w_d)(1 +
s/w_sf)), fitted at each corner to the ``core_ac`` and ``buffer_ac`` block
runs, with the input-referred noise density of the corner's ``.noise``.
Frequencies are in Hz: s = j 2 pi f, so s/wl = j f/f_l. It agrees with a fresh whole-circuit ac run within 0.034 dB at 10 MHz, and its
f_hi is 3.5 to 4.1 % above the transistors'. Its sensitivity at BER 1e-12,
0.9 A/W and extinction ratio 5, from its noise and its PRBS15 eye, is -20.49
dBm at worst (ff_hot) against the -18 dBm stretch goal.

The ``model`` bench (``python3 -m model``) runs four blocks on the
transistors at its corner: ``core_ac`` (Z0's core part, f_l, f_in, f_d),
``buffer_ac`` (one follower's gain at 10 MHz, which multiplies Z0, and
f_sf), the whole circuit's ``.noise`` (the input-referred density) and the
whole circuit's ac at 30 uA and code 0 (the comparison). It prints, each as
``name = number``: ``zt_err_db`` (\|Zt\| of the model against the
transistors' at 10 MHz), ``f_hi_mhz`` (the model's upper -3 dB frequency,
relative to 10 MHz), ``f_hi_err_pct`` (its difference from the
transistors'), ``in_rms_ua`` (input-referred noise over 10 kHz to 1 GHz),
``eye_mv`` (the PRBS15 eye at 37.5 uA average, extinction ratio 5, so 62.5
and 12.5 uA, 1.25 Gb/s, the PRBS7 bench's 80 ps edges) and ``sens_dbm``
(raised by the ISI penalty 10 log10(Z0 x 50 uA / eye)); then, for the
record, the fitted parameters, the transistors' own ``zt_tr_db`` and
``f_hi_tr_mhz``, and ``wander_mv``. It writes ``zt_curves.txt``,
``noise_density.txt`` and ``eye_traces.txt`` for ``make model-plots``, and
exits non-zero with no figure when a run, a fit or a reading fails.

The long run: the PRBS15 period is 26.2 us, so its lines start at 38 kHz,
and its longest runs pass through the fitted low corner (3.2 to 6.9 kHz).
The baseline wander that the high-pass gives closes the eye by 0.11 to 0.18
mV out of 40 to 60 mV (``model.wander_mv``: the eye with f_l taken to 1 mHz
less the eye with the fitted f_l). The model is linear: it cannot
show the slow rectification at RB's terminals (a shift of their operating
point by the signal's own swing, with a time constant of 1 us or more) or
any other large-signal effect. No transistor run longer than the eye bench's
three PRBS7 periods (305 ns) has been made; that rectification is not
measured.

What was not run
----------------

- Mismatch runs cover ``ac`` (transimpedance), ``offset`` (untrimmed dark
  offset), ``psrr`` and ``trim`` at ss_cold and ss_hot only; bandwidth,
  noise, eyes, power-down and wake are run without mismatch.
- The crossings (ff 1.62 V 100 C; ss with resistors and capacitors low; ff
  with them high) ran the block benches only (``make crossings``), not the
  eyes, noise, power-down, wake, supply rejection or the model; they were
  last run before the leaves were drawn.
- The model was run at the five corners without mismatch.
- The flow used one nominal parasitic extraction for both timing corners;
  the reset test ran on the routed netlist with functional cell models (a
  unit delay a cell), not with the flow's timing.
- Extraction is of capacitance only: no wire resistance, no inductance.
- No substrate coupling, ESD or package model beyond the photodiode's pad
  and bondwire was run; supply rejection was run as a small-signal ac
  analysis only.
- Two rows of the project's own are not met and stand in
  ``signoff/pending``: supply rejection and its mismatch samples (see
  Supply rejection). The random dark offset sigma is met (18.3 mV at
  ss_cold against 20 mV) with a margin inside the spread of a 30-sample
  estimate (design notes, item 67).
