Review table
============

Each finding of the design review of the plan ("Design review of the
rx_frontend plan", sections Serious findings and Lesser findings), of the
second review of the plan, of the reviews of the first landing and of
the drawn core (second landing), and of the review of the plan beyond the
specification (section "Review of the plan beyond the specification"), with the
failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its state. A state names the run that gave it and says
whether its figures come from the schematic or the extracted layout;
"planned" would mean that the part it guards is not built yet and the
finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 22 22 19

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - state
   * - R1
     - ff_cold (RD and Rs low, 0 C): with the reference paper's 40 fF Cp the
       coupling falls to 0.74 to 0.88 and ro2 shunts RD2; Zt 55.2 to 56.0
       dBohm
     - serious
     - Mc2 cascode so Cp is Cgs2 + 2 Cgd2; Cc about 2 pF with Cc1's bottom
       plate on ``in``; RD about 800 ohm; lvt follower with gain >= 0.8
     - rows ``zt`` (every corner) and ``zt_mismatch`` (30 samples, ss_cold
       and ss_hot) on ``ac``; ``coupling`` on ``core_ac``;
       ``follower_gain`` on ``buffer_ac``; ``zt_core`` of the drawn core
     - met: Zt 58.03 dBohm worst (ff_cold), 60.72 dBohm worst mismatch
       sample (ss_cold, sample 10); coupling 0.918 (ff_cold); follower gain
       0.862 (ss_hot)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - R2
     - ss_cold and ss_hot mismatch samples in the dark: a one-sign
       systematic offset of +35 to +75 mV, random sigma about 21 mV with 1:10
       mirrors; the search saturates
     - serious
     - vcas sets Vds2 - Vgs3 = Vds1 - Vgs0; ib1 and ib2 see matched drains;
       mirrors near 1:5; LSB 4.5 mV typical, range >= 140 mV each sign
     - ``dark`` prints the untrimmed offset at every corner; ``feed_match``
       on ``bias_op``; ``trim_lsb``, ``trim_range`` on ``dac_steps``;
       ``trim.raw_mv`` over the samples and the locked row ``offset_trimmed``
       on ``trim`` (30 samples, ss_cold and ss_hot); row
       ``offset_sigma`` (``dark``, 30 samples, ss_cold and ss_hot, sigma at
       most 20 mV)
     - systematic: dark offset -12.3 to +12.6 mV over the corners; random:
       sigma 15.7 mV (ss_cold, -25.5 to +34.6 mV) and 14.6 mV (ss_hot,
       -11.8 to +42.7 mV) over 30 samples, met (it was 26.8 and 28.2 mV on
       the first cut's schematic; three attempts in the design notes, item
       20); LSB 4.82 to 5.56 mV; range 143.95 mV worst (ss_hot); feed match
       -0.27 % worst; trimmed residual at most 2.69 mV over the 60 samples
       (``trim``, the same runs and ``make datasheet-runs`` of 2026-12-22)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - R3
     - ss_cold in the dark: an NMOS RB1 replica needs 1.84 V against 1.62 V
     - serious
     - RB1 a pfet in its own n-well on g0; each replica's current returns to
       its diode node; RB1 and RB2 not interdigitated
     - rows ``headroom_irb1``, ``headroom_irb2`` on ``dark``; ``f_lo`` on
       ``ac``
     - met: 0.263 V (ff_cold) and 0.222 V (ss_cold) worst; f_lo 7.3 kHz
       worst (ff_hot)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - R4
     - the planted logic fault (a wrong reset constant) could not fail its
       row
     - serious
     - plant the sign bit left out of the reset branch
     - the logic ``[[fault]]`` ``sign_out_of_reset``
       (tests/faults/sign_out_of_reset.patch, fails ``logic_reset``); the
       self-checking bench (tb/trim_reg_tb.sv) compares every output with
       its reset value; tests/test_logic.py runs both mutants
     - met: the fault is caught, ``logic_reset`` reads 1 unknown output
       (``signoff run signoff/rx_frontend.toml --only faults``, 2026-12-22);
       the same mutant gives failures = 10 in the self-checking bench; a
       wrong reset constant (a known 1) gives reset_unknowns = 0 and is
       caught by ``failures`` (tests/test_logic.py, RTL in Icarus)
   * - R5
     - the trim search as 480 separate launches would take 15 to 20 minutes
       of CI
     - serious
     - one ngspice session per sample
     - CI's wall time in the README; the ``trim`` bench (trim/session.py:
       one ``ngspice -p`` session for each corner and sample, each reading
       an ``alterparam``, ``reset`` and operating point)
     - met: 9 or 10 operating points a sample in one session; 44 s
       (ss_cold) and 38 s (ss_hot) for 30 samples at two workers
       (extracted input core, the other cells schematic; ``signoff sim signoff/rx_frontend.toml trim --corner ss_cold,ss_hot --samples 30 -j 2`` of 2026-12-22, operating points)
   * - R6
     - the output common-mode window (0.35 to 0.7 V) disagreed with the
       stack (0.3 to 1.05 V)
     - serious
     - I1 0.6 +- 0.05 mA; window 0.3 to 1.05 V; tail and la_input at both
       ends
     - rows ``out_common_mode`` on ``ac``, ``headroom_tail`` on ``dark``
     - met: 0.321 to 0.901 V; tail 0.242 V worst (ss_hot)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - R7
     - the one-LSB comparison wrapped at full scale (code 32)
     - serious
     - the comparison is clamped at full scale and never crosses the sign
     - tests/test_trim.py: ``test_beyond_full_scale_clamps_at_31`` (both
       signs) and ``test_just_inside_full_scale_compares_30_and_31``; row
       ``offset_trimmed`` on ``trim`` (30 samples, ss_cold and ss_hot)
     - met: the tests pass (pytest, 2026-12-22); residual at most 2.69 mV
       (ss_cold) and 2.32 mV (ss_hot), codes 0 to 5 and 32 to 42
       (extracted input core, the other cells schematic; ``signoff sim signoff/rx_frontend.toml trim --corner ss_cold,ss_hot --samples 30 -j 2`` of 2026-12-22, operating points)
   * - lesser 1
     - noise undercounted: about 0.75 to 0.85 uArms typical
     - lesser
     - noise terms from ``.noise``
     - row ``noise`` on ``noise`` (30 and 300 uA, code 0 and both
       full-scale codes)
     - met: 0.81 uArms worst (ff_hot, full-scale code)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - lesser 2
     - the offset moves with light (V(in) rises about 0.12 V at 300 uA)
     - lesser
     - the datasheet shows offset against average photocurrent
     - the ``trim`` bench prints the trimmed offset at 30, 100 and 300 uA
       (no row: the specification holds the trim in the dark);
       doc/offset_trim.png (``make trim-plots``) and the datasheet
     - shown, not a row: trimmed in the dark, the offset is -1.63 to +3.52
       mV at 30 uA, +0.85 to +6.15 mV at 100 uA and +7.96 to +15.72 mV at
       300 uA over the 60 samples
       (extracted input core, the other cells schematic; ``signoff sim signoff/rx_frontend.toml trim --corner ss_cold,ss_hot --samples 30 -j 2`` of 2026-12-22, operating points)
   * - lesser 3
     - signal at RB's terminals rectifies slowly (>= 1 us)
     - lesser
     - the model's long-run eye
     - the ``model`` bench's PRBS15 run (32767 bits, 26.2 us a period)
       prints ``wander_mv``: how much the fitted low corner closes the eye;
       the datasheet says what the linear model cannot show
     - shown in part: baseline wander closes the 40 to 60 mV PRBS15 eye by
       0.11 to 0.18 mV at the five corners (model, fitted to the extracted
       core's block runs; ``signoff sim signoff/rx_frontend.toml model
       --corner C``, 2026-12-22). Not shown: the rectification itself, a
       large-signal effect that the linear model cannot hold and that no
       transistor run of 1 us or longer has looked at
   * - second review, case 1
     - gain, bandwidth and noise were never held at 300 uA
     - serious
     - ``ac`` and ``noise`` at 30 and 300 uA, mismatch samples included;
       headroom at 300 uA, with ib1's source
     - rows ``zt``, ``zt_mismatch``, ``bw_hi``, ``f_lo``, ``noise``,
       ``headroom_*``
     - met at both photocurrents: f_hi 911 MHz worst (ss_hot, 300 uA,
       full-scale code); the ib1 source keeps 0.370 V (ss_hot, 300 uA)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - first landing 1
     - random dark offset sigma 26.8 to 28.2 mV against the 20 mV budget
     - serious
     - the largest shares (M3, M0, M2, RD, M1) found by weight times draw;
       mirror diodes and feeds tripled, RD four times the area, Rs 285 ohm;
       common-centroid mirrors in the drawn core
     - row ``offset_sigma`` on ``dark`` (30 samples, ss_cold and ss_hot)
     - met: 15.7 and 14.6 mV
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - first landing 2
     - thin margins: common mode 5 mV inside its window (ss_hot, full-scale
       code), coupling 0.903 against 0.9 (ff_cold); extraction adds
       capacitance at ``in``, g2, x, dp and dn
     - serious
     - Cc1 2.5 pF; the core drawn with g2 short and innermost; where the
       added capacitance went is in the design notes, item 41
     - rows ``coupling``, ``out_common_mode``, ``bw_hi`` on the extracted
       core; ``zt_core`` in the core's own configuration
     - met: coupling 0.918 (ff_cold); common mode 0.321 V low (ss_hot); f_hi
       911 MHz at ss_hot with a full-scale code (1007 MHz on the schematic
       without wire estimates)
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - first landing 3
     - noise with a full-scale trim code 0.81 uArms against 0.53 to 0.66 at
       code 0
     - lesser
     - ``.noise`` contributors: the DAC's gate line (the vbn_dac diode and
       its feed, 70 % of the added power); a 2 pF MOS capacitor on that line
       (design notes, item 19)
     - row ``noise``, both full-scale codes
     - met: 0.81 uArms worst at a full-scale code, 0.75 at code 0 (ff_hot),
       after the larger feeds of the offset fix
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - first landing 4
     - power was judged in the dark at code 0 only
     - lesser
     - ``dark`` prints power at both full-scale codes too
     - row ``power`` (tt)
     - met: 5.47 to 5.54 mW at tt
       (extracted input core, the other cells schematic; the runs ``signoff sim signoff/rx_frontend.toml BENCH --corner C``, one bench at one corner each, of 2026-12-22)
   * - crossings
     - the trim DAC at the crossings: range 124.2 mV (ss 1.62 V 0 C, res and
       cap low) and 139.6 mV (ff 1.62 V 100 C), LSB 6.24 mV (ff 1.98 V 0 C,
       res and cap high)
     - serious
     - the unit current follows 1/R of the load poly (a reference loop in
       bias_tree, design notes item 27)
     - ``make crossings`` (outside CI); rows ``trim_range_ff_low_supply``
       (ff_hot at 1.62 V) and ``ref_loop_settles`` (the new loop's step)
     - met at the three crossings (``make crossings`` of 2026-12-22, the
       extracted core: range 145.65 mV worst, LSB 4.83 to 5.67 mV, coupling
       0.917, every headroom and feed row met) and at the five corners
   * - drawn core 1
     - the RD dummy bars float: the extraction holds them as nets of their
       own (about 20 fF each, coupled to the dp and dn bars)
     - lesser
     - each dummy bar tied at its middle to its nearest rail (top to vss,
       bottom to vdd) in layout/tia_core.tcl (design notes, item 43)
     - DRC and LVS of ``signoff/tia_core.toml``; the extracted netlist
       read for floating nets
     - met: DRC and LVS pass (``signoff run signoff/tia_core.toml --only
       drc,lvs``, 2026-12-22); the extraction of ``signoff sim ... core_ac
       --corner tt`` holds no floating poly net
   * - drawn core 2
     - two offset sigmas, one unexplained: 15.7 and 14.6 mV extracted
       against 18.7 and 17.5 mV on the schematic (30 samples each)
     - lesser
     - a one-device check of how the kit scales mismatch with fingers; the
       design notes (item 44) say which sigma to plan with: the schematic's
       18.7 mV
     - ``make nf-mismatch`` (tools/nf_mismatch.py, its tests in
       tests/test_nf_mismatch.py)
     - shown: the split form has 4.5 % (M1) and 13.5 % (M2) more current
       mismatch than one multi-finger device (500 copies each, tt, seed 1);
       the lower extracted sigma is another draw of 30 samples, not an
       effect of the layout
   * - drawn core 3
     - trim steps under mismatch (measured, holding): monotonic steps of
       3.10 to 7.65 mV, range at least 136.6 mV against a largest untrimmed
       offset of 42.7 mV
     - lesser
     - none needed; the trim search's tests hold a carry step off by half an
       LSB either way to one LSB
     - tests/test_trim.py (the carry cases); row ``offset_trimmed``
     - met: residual at most 2.69 mV over 60 samples
       (extracted input core, the other cells schematic; ``signoff sim signoff/rx_frontend.toml trim --corner ss_cold,ss_hot --samples 30 -j 2`` of 2026-12-22, operating points)
   * - third milestone 1
     - the model's first fit put its f_hi 8.3 % above the transistors' at
       tt: the core rolls off slowly from 100 MHz and the follower droops
       0.28 dB by 1.4 GHz
     - lesser
     - the core's poles from its complex value at its own -3 dB frequency,
       the follower's pole from its droop there (design notes, item 51)
     - project row ``model_f_hi`` (within 10 %, every corner) on ``model``;
       locked row ``model_agrees``
     - met: f_hi 3.4 to 4.1 % above the transistors'; Zt within 0.032 dB
       at 10 MHz (model against a fresh whole-circuit ac run of the
       extracted core; ``signoff sim ... model --corner C``, 2026-12-22)
   * - third milestone 2
     - circuit fault B (Rs's length typed a decade short) must move the
       model's figure as well as the transistors'
     - lesser
     - two ``[[fault]]`` entries of tests/faults/rs_unit_slip.patch, planted
       in the schematic and the layout script: ``fails = "spec:noise"`` and
       ``fails = "spec:model_noise"`` (project row on ``model.in_rms_ua``)
     - ``signoff run signoff/rx_frontend.toml --only faults``
     - met: both caught; noise 1.69 to 2.74 uArms and the model's 1.72 to
       2.53 uArms under the fault (0.60 to 0.81 and 0.61 to 0.76 without),
       2026-12-22
   * - third milestone 3
     - the flow's hold slack at the fast corner was -0.714 ns before repair
       (inputs may arrive with the clock edge while the tree delays the clock
       about 0.42 ns)
     - serious
     - CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns, repair after the tree
       with the constraints read again (design notes, item 45)
     - locked rows ``flow_setup``, ``flow_hold``, ``flow_routed`` on
       ``flow``
     - met: setup 13.80 ns (slow), hold 0.189 ns (fast), 0 route
       violations (``signoff sim signoff/rx_frontend.toml flow``, 2026-12-22)
   * - R8
     - ss_cold and ss_hot: g0 sits at 1.13 to 1.25 V, where an NMOS hold
       switch with 1.62 V on its gate is off; g1 is left about 0.11 V low
       when hold falls and RB1 recharges Cc2 at its nA: wake about 29 us
     - serious
     - a transmission gate at RB1 (MSR1N on ``hold``, MSR1P on ``hold_b`` in
       an n-well joined to RB1's on g0); at RB2 an NMOS, made lvt (W 1) once
       a standard one was seen at its threshold passing g3 at ss_cold (design
       notes, item 55); the feed filter Rf shorted while ``hold`` is high
       (items 56, 57)
     - project row ``wake_time`` (at most 20 us, every corner) on ``wake``,
       and ``hold_time`` (3 to 10 us)
     - met: wake 7.0 to 10.8 us (tt worst), hold 4.0 to 6.1 us (extracted
       macro, ``.ci/run``, 2026-12-22); before that, with the top level from
       SPICE, wake 8.3 to 11.4 us
       (every leaf extracted, the top level from its SPICE; ``signoff sim signoff/rx_frontend.toml wake pdown psrr ac dark --samples 0``, 2026-12-22)
   * - R9
     - every corner: the fixture's 20 uA reference came from the macro's own
       supply source, and in pd the macro sinks it, so the pd current read
       20 uA plus leakage against a 10 uA budget
     - serious
     - the fixture feeds the reference from a supply of its own (``Vref``);
       the pd bench prints the reference pin's current beside the macro's;
       the datasheet tells the integrator to gate the reference at its
       origin; ``dark``'s power still counts the reference that the macro
       sinks
     - project row ``pd_supply_current`` (at most 10 uA, every corner) on
       ``pdown``, which also prints ``iref_pd_ua``
     - met: at most 0.99 uA (ff_hot, a full-scale code; at most 0.02 uA at
       the other corners); the reference pin sinks 20 uA in pd (every leaf extracted, the top level from its SPICE; ``signoff sim signoff/rx_frontend.toml wake pdown psrr ac dark --samples 0``, 2026-12-22)
   * - beyond the specification, lesser 1
     - charge injection of the hold switches when ``hold`` falls: about 0.8
       fC at ff_hot for W 1 um, 0.3 mV at g2, 1.6 mV at the outputs,
       decaying with RB Cc
     - lesser
     - switches at W 0.42 (RB1's pair, whose charges partly cancel) and W 1
       (RB2's); the outputs settle within the wake row's 2 mV
     - ``wake_time`` on ``wake`` (the settling is read after ``hold`` falls)
     - met, as R8; RB Cc is 20 to 43 us at the slow corners, not the plan's
       5 to 6 us, so a step left at g1 when hold falls costs time: the
       bias is settled before it falls (design notes, item 56)
   * - beyond the specification, lesser 2
     - in pd the gate lines were pulled but not the feeds ib1, ib2: the big
       PMOS feeds' leakage would be mirrored into M1 and M2
     - lesser
     - MSib1 and MSib2 pull ib1 and ib2 to vss in pd; the feeds' gate lines
       go to vdd (vbp by MPSvbp; vbpf through MSRf while ``hold`` is high)
     - ``pd_supply_current`` on ``pdown``
     - met: at most 0.99 uA (every leaf extracted, the top level from its SPICE; ``signoff sim signoff/rx_frontend.toml wake pdown psrr ac dark --samples 0``, 2026-12-22)
   * - beyond the specification, lesser 3
     - drawing the leaves and adding switches re-deals the fixed-seed
       mismatch draws: ``offset_sigma`` (at most 20 mV) may read above it
     - lesser
     - a miss is mended in the matching, never in the seeds or the row
     - project row ``offset_sigma`` (30 samples, ss_cold and ss_hot) on
       ``dark``; locked rows ``offset_trimmed`` and ``zt_mismatch``
     - met: 18.28 mV (ss_cold) and 16.34 mV (ss_hot) on the extracted
       macro (``.ci/run``, 2026-12-22); the same circuit with the top level
       from SPICE read 21.24 mV at ss_cold, so the margin is within the
       spread of a 30-sample estimate (design notes, item 67); trimmed
       residual at most 2.32 mV
   * - beyond the specification, supply rejection
     - the project's own budget: at most -15 dB from vdd to v(outp,outn), 10
       kHz to 1 GHz, every corner and 30 samples at the slow corners
     - serious for the budget, no locked row
     - two attempts (design notes, item 59): the feeds' cascodes in wells of
       their own and vpc held to vdd by 2 pF
     - project rows ``psrr`` and ``psrr_mismatch`` on ``psrr``
     - met after the third attempt (design notes, items 73 and 74): -18.5
       to -16.36 dB over the corners (ss_hot worst, 1 GHz), -16.01 dB in the
       worst of 60 mismatch samples (ss_hot sample 21) (merged extraction
       of the macro, ``signoff sim signoff/rx_frontend.toml psrr``,
       2026-12-23); the two attempts before: -10.8 to -6.0 dB, -4.3 dB in
       the worst sample
   * - R10
     - ss_hot, dark, a new deal of mismatch samples: the front end's offset
       (about 20 mV sigma, +13.6 mV systematic) and S1's (about 5.8 mV)
       against a +-60 mV DCOC range; the front end's outputs are no lane
       pins, so a tester could not read the offset to trim it
     - serious
     - a pin ``cal`` (the DCOC's integrator held at its balance point, its
       correction off); the trim procedure reads v(la_outp, la_outn) and
       runs the front end's search on it (``trim/lane.py``); the DCOC
       corrects what is left
     - project rows ``lane_residual`` (at most 1 mV at the LA's input),
       ``lane_dark_dout`` and ``lane_trim_eye_7u5`` on ``lane_trim``, 30
       samples at ss_cold and ss_hot; the range, ``dcoc_residual`` at +-60
       mV on ``dcoc_step`` (every corner); tests/test_lane_trim.py
     - met: residual at most 0.248 mV, dout 0.000 V, eye
       0.732 UI least (60 samples); dcoc_residual 0.061 mV worst
       (ff_hot) (LA schematic, extracted front end; ``signoff sim
       signoff/rx_frontend.toml lane_trim`` and ``dcoc_step --corner C``,
       2026-12-23)
   * - R11
     - every corner: a filtered supply for the feeds alone would cut their
       Vsg by the drop and halve ib1, and give the gate and the source
       different fractions of the 1 GHz ripple
     - serious
     - the whole of bias_tree (the vbp diode, the feeds, their cascodes, every
       PMOS gated by vbp, vbpf or vpc, MCf and Cvpc) on one local supply
       vddb behind supply_filter (50 ohm poly, about 23 pF)
     - rows ``psrr``, ``psrr_mismatch`` and ``headroom_ib1`` on the macro;
       ``filter_1g`` on supply_filter's own extraction
     - met: psrr -16.36 dB worst, -16.01 dB in the worst mismatch sample;
       headroom_ib1 0.343 V worst (ss_cold); filter_1g -15.4 dB worst
       (ff_cold) (merged extraction; ``signoff sim`` of the sign-off
       configuration and ``signoff run signoff/supply_filter.toml``,
       2026-12-23)
   * - R12
     - ``headroom_m1`` at ss_hot, 300 uA, full-scale code: a cascode on M1
       and a filter drop in RD's path together took more than M1's 0.524 V
     - serious
     - RD1 and RD2 stay on vdd; only bias_tree is filtered; Mc1 lvt and wide,
       first on vcas, then on a gate line of its own, vcas1 = v(ib1) plus 10
       uA through Rls, with Rs 285 to 215 ohm so that M1 and Mc1 both fit
       under dp at ss_hot, 300 uA, full-scale code (design notes, items 75
       and 83 to 85)
     - rows ``headroom_m1``, ``headroom_mc1`` (new), ``headroom_ib1``,
       ``trim_range``, ``feed_match``, ``wake_time`` and the psrr rows
     - met: headroom_m1 0.325 V worst (ss_cold), headroom_mc1 0.221 V worst
       (ss_hot), headroom_ib1 0.444 V, feed_match -0.33 % worst, wake_time
       8.8 us worst, psrr -16.80 dB worst (merged extraction, ``signoff
       sim`` dark, bias_op, wake and psrr, 2026-12-23). With Mc1 on vcas,
       M1 had 0.190 V at ss_hot (item 75)
   * - R13
     - the offset mend rested on a wrong share; merging re-deals
       ``offset_sigma`` with about a one-in-four chance of reading over 20 mV
     - serious
     - M0 to M3 at 1.44 times their gate area; the merge and the mend land
       together; three deals budgeted at 17 mV pooled
     - row ``offset_sigma`` on the merged extraction; two more deals outside
       CI (``signoff sim ... offset --samples 30 --seed 2``, ``--seed 3``)
     - met: 10.65 mV (the sign-off deal), 13.32 and 15.62 mV, about 13.4
       mV pooled, ss_cold; 9.67 mV at ss_hot (merged extraction, 2026-12-23;
       design notes, item 78)
   * - R14
     - tt: S1 (la_input's stage, fixed) and the DCOC's transconductor give
       about 0.21 mVrms before the later stages, against a 0.2 mVrms budget
     - serious
     - the budget is 0.3 mVrms, carried into the lane's sensitivity
     - project rows ``la_noise`` on ``la_noise`` (every corner) and
       ``lane_sensitivity`` on ``lane_model`` (every corner)
     - open: la_noise 0.317 (ss_cold) to 0.601 mVrms (ff_hot), 0.392 at tt,
       unmet after three recorded attempts (design notes, items 93 and
       101), in ``signoff/pending`` with its best figure; S1 was 35 % of the
       noise power at tt (0.23 mVrms; the design before the DCOC's redesign,
       design notes, item 101), since its gain is about 1, not the plan's
       1.8. lane_sensitivity met: -20.8 (ss_cold) to -18.85 dBm
       (ff_hot) against -18 dBm (LA schematic, extracted front end, the
       model's PRBS15 eye; ``signoff sim ... la_noise`` and ``lane_model
       --corner C``, 2026-12-23)
   * - speed and lane review, lesser 1
     - at 7.5 uA the eye is about 8 mVpp, so the 1 mV residual moves each
       crossing by about 58 ps
     - lesser
     - the 7.5 uA eye runs in every mismatch sample after the lane trim
     - project row ``lane_trim_eye_7u5`` (at least 0.5 UI) on ``lane_trim``,
       30 samples at ss_cold and ss_hot; ``lane_dout_eye_7u5`` on
       ``lane_eye`` (every corner, trim code 0)
     - met: 0.732 to 0.981 UI over the 60 samples; 0.850 to
       0.982 UI over the corners (LA schematic, extracted front end;
       ``signoff sim`` of lane_trim and lane_eye, 2026-12-23)
   * - speed and lane review, lesser 2
     - with the DCOC parking la_out at zero, a plain converter leaves dout at
       its threshold in the dark (mid-rail in ngspice, chatter on silicon)
     - lesser
     - the converter's built-in offset: its pair's width ratio (MNca a sixth
       of MNcb), so that xo rests low at la_out = 0 (design notes, item 106)
     - project rows ``lane_rest_dout`` and ``lane_pd_dout`` on
       ``lane_pdown`` (every corner) and ``lane_dark_dout`` on
       ``lane_trim`` (60 samples); planted fault ``conv_offset_swapped``
       (the pair's widths swapped) fails ``lane_rest_dout``
     - met: dout at most 0.0002 V in the dark and in pd (ff_hot), 0.000
       V in the 60 samples (LA schematic, extracted front end, 2026-12-23)
   * - speed and lane review, lesser 3
     - the merge's 5 % tolerance on times exceeded a tenth of
       ``hold_time``'s margin, and a delay set by a current ratio should not
       move when fingers are joined
     - lesser
     - the moved delay explained (the kit's width factors on the corner
       threshold shift) and the merge joined as m and mult, which keeps it
     - the per-finger against merged runs of every bench at tt and ss_cold
       (design notes, items 70 and 71)
     - met: hold identical (6.081 us at ss_cold), wake +0.005 us at tt,
       every row within a tenth of its margin (the leaves as drawn before
       this landing's redraw, 2026-12-23)
