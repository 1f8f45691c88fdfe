# Design notes

Each design failure met while building the first cut on transistors: what
failed, its cause, its fix. Figures are from the schematic (no layout exists
yet), from the block's own working bench unless a sign-off bench is named.

## tia_core (input core)

1. **Offset-zeroing cascode gate sat 36 mV under vdd with plain 1:5 mirrors.**
   M1 works at a Vds about 0.25 V above Vgs0 and DIBL raises I1; Mc2's Vgs is
   0.8 to 0.9 V with body effect, so M2's drain could not rise far enough to
   match. Fix: finger ratios 19:4 (M1:M0) and 22:4 (M2:M3) with 5 um fingers;
   the offset-zeroing vdd - vcas is then 0.25 to 0.66 V over the corners.
2. **I1 reached 0.69 mA at ff 1.98 V 0 C.** DIBL at L 0.18 with Vds1 following
   vdd. Fix: L 0.25 on M1 and M0; I1 is 0.56 to 0.64 mA at every corner and
   photocurrent.
3. **f_hi of the core was 1.34 GHz at tt (budget 1.5).** The dp pole (RD 850
   ohm) and node x carrying 345 fF, mostly Mc2's Cgs and Csb at 100 um. Fix: RD
   780 ohm and Mc2 60 um: 1.56 GHz for about 0.5 dB less Zt.
4. **f_lo was 4.9 kHz with 10 nA in RB.** The low corner is not one pole: as
   the boost fades, the input impedance rises toward Rs and holds v(in) up, so
   the -3 dB point sits about 4 times below 1/(2 pi RB Cc). Accepted: the limit
   is an upper one (1 MHz); the bias tree's 10 to 16 nA gives 3.8 to 7.7 kHz
   (sign-off `ac`, schematic).
5. **irb1 sat only 0.2 V above vss with a narrow RB1.** Narrow pfet_01v8 have a
   |Vt| near 0.9 V at 20 nA. Fix: RB devices and replicas 3/0.5.
6. **Cp was 0.201 pF with M2 at L 0.18.** Fix: L 0.17 on M2 and M3: Cp 0.193
   pF, A = 0.91.

## bias_tree and out_buffer

7. **A mirror ratio came out 50 % off (follower tail 0.745 mA, not 0.5).**
   The kit's model picks its parameter bin by total width: devices under about
   7 um land in other bins, and nf 2 or 3 devices carry one finger's current.
   Fix: every ratioed MOSFET at least 8 um in total with equal finger widths,
   so that a ratio is an nf ratio.
8. **PMOS reference out of headroom.** At L 1 with 2 um fingers its Vsg was
   1.17 V (1.22 V at ss 0 C), leaving the cascode gate about 0.2 V. Fix: L 0.5
   with 4 um fingers: Vsg about 1.03 V.
9. **Follower output under 0.3 V at ss 100 C.** The lvt follower at 32 um
   needs Vgs 0.70 V at 0.5 mA. Fix: 48 um; wider breaks the 25 fF input budget.
10. **The nA current could not be set by width.** Narrow-width effect: PMOS at
    L 16 carries 16 to 17 nA for W from 0.5 to 2 um. Fix: unit outputs 1/16;
    the current is set by L (about 1/L above 8 um) or by repeating the unit.
11. **vcas = vdd - 0.16 V gave +40 mV of dark offset** (sign-off `dark` at tt,
    schematic). The offset-zeroing vcas is 1.20 to 1.47 V, falls 1.6 mV/C and
    rises about 0.3 V per V of vdd; a fixed drop from vdd cannot follow it.
    Fix: vcas is the top of two stacked NMOS diodes (16/0.5) fed by a 40 kohm
    poly resistor from vdd. Dark offset is now -14 to +15 mV over the five
    corners (sign-off `dark`, schematic).

## trim_dac

12. **Too much capacitance at dp and dn (24 fF at full code, budget 15).** With
    its gate at vdd and dp under about 1.2 V the sign switch is in triode, so
    the on switches' channels and the 31 sink drains show at dp. Fix: smaller
    signal-path switches (sign 2/0.15, bits 0.42 to 2 um): 14.5 fF worst.
13. **A saturated (cascode) sign switch does not fit:** at 217 uA it needs
    about 1.1 V Vgs, so its gate would sit near 1.5 V with no room for a
    current source under 1.62 V. Rejected.
14. **Trim range 125 mV at ff_cold (budget >= 140 mV each sign)** with 2.8/1
    units (sign-off `dac_steps`, schematic). The LSB scales with RD (res
    corner) and the follower gain: 4.19 mV at ff_cold against 5.28 mV at
    ss_hot, and the two signs differ by 8 %. Fix: units 3.15/1: range 140.5 mV
    at ff_cold, LSB 5.88 mV at ss_hot (limit 6); with the 0.4 mA follower tails of item 17, 140.6 and 5.91 mV. Both ends are tight; a unit
    current that follows 1/RD would relieve them.

## Benches

15. **The eye bench's optical source was inverted and a quarter of its size.**
    Braces inside a B-source expression are substituted as text, so
    `(1 + {er-1} * v(pat))` read as `1 + er - 1*v(pat)`. Fix: the expression
    names the parameters directly, `(1 + (er-1)*v(pat))`. Found because the
    eye measurement gave a negative eye while a current step through the same
    netlist gave the right sign.
16. **`meas` in a control section takes neither `vdb(a,b)` nor `par(...)`.**
    Fix: derived vectors (`let zdb = db(v(outp) - v(outn))`) measured by name.

## Integration (whole circuit, sign-off benches, schematic)

17. **The outputs' common mode fell to 0.289 V at ss_hot with a full-scale
    trim code** (`ac` with the trim cases, schematic; window 0.3 to 1.05 V).
    The DAC sinks its whole current (about 240 uA) at one load node, which
    drops that side by about 0.19 V, on top of the slow corner's low dp
    (about 1.06 V) and the follower's 0.685 V Vgs at 0.5 mA. Fix: follower
    tails 0.4 mA (10 times the tree's diode, not 13): Vgs about 25 mV lower;
    worst common mode 0.305 V, highest 0.919 V (ff_hot); power 4.58 mW at tt.
    Still tight: a DAC that sources into one side while it sinks from the
    other would hold the common mode whatever the code.
18. **Random dark offset sigma 26.8 to 28.2 mV against the 20 mV budget**
    (30 mismatch samples at ss_cold and ss_hot, `signoff sim ... dark
    --samples 30`, outside CI). The floating mirrors (M0/M1 at 20/0.25 and
    M3/M2 at 20/0.17 diodes) and the RB replicas set it. Not mended in this
    first cut: the extremes (-70 and +76 mV) sit inside the 140.6 mV trim
    range, so the trim covers them; the budget miss stays in
    `signoff/pending` (offset_sigma) until the layout's common-centroid
    mirrors and longer mirror devices are weighed against Cp and bandwidth.
    Mended in the second milestone: item 20.

## Second milestone (corners, mismatch, the drawn core)

19. **A full-scale trim code added 0.15 uArms of noise** (0.81 uArms at ff_hot
    against 0.66 at code 0; sign-off `noise`, schematic). The `.noise`
    contributors (a scratch copy of the `noise` deck at ff_hot, 30 uA, s = 1,
    with per-device summaries) put 70 % of the added output noise power in the
    DAC's gate line: the vbn_dac diode MNd (6.5e-8 V^2 of 9.6e-8 V^2 added)
    and its PMOS feed MPd (1.8e-8 V^2). All 31 units copy that line's noise
    coherently onto one load node, and the line (about 0.1 pF) passed it to
    1 GHz. The units' own channel noise is the rest (31 x 1.1e-9 V^2). Fix, the
    cheap part: a 30/8 MOS capacitor (about 2 pF) on the units' gate line puts
    the diode's gm/C corner near 10 MHz; an ideal 5 pF would have given only
    0.01 uArms more. Worst noise 0.76 uArms (`signoff sim ... noise --corner
    ff_hot`, schematic); trim LSB and range unchanged (`dac_steps` at ss_hot
    and ff_cold). The units' own noise would need longer, wider units: not
    cheap, left. After the resizing of item 20 (larger ib1, ib2 feeds) and
    with the drawn core, the worst is 0.81 uArms (ff_hot, full-scale code;
    0.75 at code 0): see item 23.

### Random offset (design review R2)

20. **Random dark offset sigma 26.8 mV (ss_hot) and 28.2 mV (ss_cold) against
    the 20 mV budget.** Analysis: each device's DC weight on v(outp,outn) (a
    1 mV step on its gate, or 1 ohm in series with a resistor, in scratch
    copies of the `dark` deck) times its own Vt or R draw in each of the 30
    fixed-seed samples (read from signoff's sample decks) gives back the
    simulated sigma (26.76 against 26.79 mV at ss_hot, 28.82 against 28.24 at
    ss_cold). Shares at ss_cold, mV: M3 13.8, M0 12.5, M2 7.4, RD1 6.6, RD2
    6.2, M1 5.6, MP1 3.0, MP2 2.5, the followers 1.9 each, MPr 1.9, MN0 and
    MNp 1.0 each, Rs 0.75; the RB devices and replicas 0.01 or less. The kit's
    mismatch: nfet Avt 3.356 mV um (times its L and W factors), pfet 5.856,
    lvt 5.456; res_generic_po 12 %/sqrt(WL). Three recorded attempts
    (schematic, `signoff sim ... dark --corner C --samples 30`):
    - attempt 1: M0 and M3 60 um (12 fingers of 5 um; mirrors 19:12 and
      22:12), feeds ib1 = ib2 = 0.36 mA (MP1, MPc1, MP2, MPc2 at 576/0.5),
      Rs 2/12.7, RD 4/63: sigma 18.5 / 17.3 mV (ss_cold / ss_hot), but f_hi
      742 MHz at ss_hot (item 21) and Zt 0.8 dB lower;
    - attempt 2: as 1 with cascodes MPc1, MPc2 192/0.25, Rs 2/11.5, RD 4/63.9
      (the old value): 18.8 / 17.6 mV, extremes -50.2 to +41.0 and -36.7 to
      +49.5 mV; f_hi 926 MHz; noise 1.01 uArms (item 23); power +0.9 mW;
      (2b, PMOS mirrors at L 1 and twice the width: noise 0.93 but f_hi 845
      MHz, rejected);
    - final: 2 with Cc1 35.2 um square (item 26) and a low-pass on the feeds'
      gate line (item 23): 18.7 / 17.5 mV on the schematic.
    On the extracted core (item 27) sigma is 15.7 mV (ss_cold, -25.5 to +34.6
    mV) and 14.6 mV (ss_hot, -11.8 to +42.7 mV); the extracted netlist holds
    each 5 um finger as a device with a draw of its own, and the difference
    from the schematic was not analysed further. The row `offset_sigma` now
    holds it at 20 mV in every sign-off run.
21. **f_hi fell to 742 MHz with 576/0.5 feed cascodes.** ib1 follows `in`
    through the M0 diode, so the cascode's drain capacitance loads the input.
    Fix: cascodes 192/0.25 (a third of the width at half the L) and Rs 285
    ohm: 918 to 926 MHz (schematic).
22. **Narrow feed cascodes broke feed_match:** -1.02 % at 192/0.5, -0.62 % at
    288/0.5, -0.84 % at 192/0.15. Fix: L 0.25: -0.27 %.
23. **Noise rose from 0.81 to 1.00 uArms with the larger feeds.** ib1's noise
    enters the input directly through M0, and the reference chain (MN0, MNp,
    MPr) is mirrored 18 times into it. Fix: a low-pass on the MP1, MP2 gate
    line (Rf, 110 kohm of poly, and MCf, a 3 pF MOS capacitor): 0.91 uArms
    worst on the schematic before the DAC line capacitor of item 19; 0.81
    with it, on the extracted core.
24. **A MOS resistor for that filter (nfet 0.42/20, gate at vdd) broke the
    operating point at the ss corners.** Fix: the poly resistor Rf.
25. **A sign-off deck run in plain ngspice gave another operating point**
    (19.7 against 15.2 mV dark offset at ss_hot): signoff's runs read its
    start-up settings (ngbehavior and others), a bare `ngspice -b` does not.
    Scratch analyses are only compared with runs made the same way.
26. **Coupling margin for extraction.** Cc1 35.2 um square (2.5 pF): the
    coupling is 0.920 at ff_cold on the schematic (0.902 at 31.5 um), room
    for the Cp that extraction adds at g2. Cc2 is made the same size, so the
    layout draws one MIM cell twice; more Cc2 only lowers f_lo.

### Crossings (`make crossings`)

27. **The trim DAC missed both of its rows at the crossings** (`make
    crossings`, schematic): range 124.2 mV at ss 1.62 V 0 C with res and cap
    low, 139.6 mV at ff 1.62 V 100 C, LSB 6.24 mV at ff 1.98 V 0 C with res
    and cap high. The step at the outputs is the unit current x RD x the
    follower's gain, and the unit current was fixed: RD alone spans 1.29:1
    between the two crossings of passives against transistors and 1.35:1
    between ff 1.62 V 100 C and ss_hot, while the LSB window (4.52 mV for 140
    mV over 31 steps, up to 6 mV) allows 1.33:1 less the 3 to 6 % between the
    signs; the unit current also rose with supply (6.9 to 8.0 uA). Fix: the
    vbn_dac diode is fed I_R = Vgs(MNa)/Rdac, Rdac of the same poly as RD
    (1/1400, about 71 kohm), through a follower loop (MNa 4/1 on the tree's
    10 uA, MNf lvt 8/0.5, Cga 8x8 MIM) and an lvt PMOS mirror 32/4. The loop
    is a new feedback amplifier: the bench `ref_step` and the row
    `ref_loop_settles` show its step response (peak 1.000 of the settled
    change at the five corners and the crossings). The crossing ff 1.62 V
    100 C is kept as the row `trim_range_ff_low_supply`.
28. **The first cut of that fix was not good enough** (scratch benches): the
    PMOS mirror at L 1 had a gain of 1.02 to 1.14 with its sides' Vsd
    difference (fix: L 4); Rdac 0.5 um wide tracked RD (2 um) only within
    about 4 % over the res corners (fix: 1 um).

### The drawn core (layout/tia_core.tcl)

29. **LVS: MRB1's drain open, then M2/M3's sources floating.** The g1 bar
    began at the cell's centre and missed the drain column; the source and
    dummy-gate bars stopped 0.5 um short of the vss riser. Fix: the bar starts
    at column 0; the bars reach the riser.
30. **Fingers misplaced.** The generator stretches short gates to a 0.48 um
    pitch, and some of its cells are written in whole lambda. Fix: positions
    and scale are read from the drawn cells.
31. **Devices drawn twice on a rerun** (old .mag cells reloaded). Fix: the
    script starts from an empty build/layout.
32. **DRC capm.2b and capm.11:** metal 3 within 1.2 and 1.34 um of a MIM.
    Fix: the MIMs turned 180 degrees with their plates joined on metal 4, the
    risers stopped 1.6 um below the plates, the MIMs 3.5 um apart.
33. **DRC m1.2:** the kit's via1 grows metal 1 sideways, leaving 0.12 um
    between columns at a 0.48 um pitch. Fix: a via1 whose metal 1 runs along
    the column.
34. **DRC LU.2:** transistors more than 15 um from a substrate tap with the
    guard ring alone. Fix: a tap strip under the device row.
35. **LVS: Rs cut in two by that strip.** Fix: the strip stops short of Rs.
36. **DRC m1.6 on gates of 0.26 um or longer,** whose generator puts
    contacts at both ends: the unused one was a metal-1 island. Fix: a stub
    on every contact.
37. **Coupling 0.9002 at ff_cold on the first extraction** with g2's bars in
    the middle of the M2 row's gate bars. Fix: g2's bars innermost: 0.9015
    (then 0.918 with Cc1 at 2.5 pF, item 26).
38. **The core's row was judged on the schematic** when bias_tree and
    out_buffer were listed as cells with no layout: signoff then simulated
    every cell from its schematic. Fix: in the core's configuration they are
    the bench's fixture, included as netlists (signoff notes the decks' kit
    devices that are in no layout).
39. **Fault A was no longer caught** once every bench simulated the drawn
    core: a fault in the schematic alone changes nothing that is simulated.
    Fix: the patch plants it in both views (the schematic's Cc1 pin and the
    layout script's feed of Cc1's top plate); its build is `make netlists
    layout`.
40. **The resized core overlapped the guard ring** (DRC poly.9, licon.1 and
    others at the bottom edge): the vdd rail sat at a fixed y under RD, and RD
    4/63.9 is taller. Fix: the rail is placed under the resistor stack's last
    dummy bar.
41. **Where extraction put its capacitance** (`signoff extract
    signoff/tia_core.toml tia_core`, C only, 472 fF in all): `in` 178 fF (108
    to g2, in parallel with Cc1's 2.5 pF and harmless; 29 to vss; 17 to dp;
    14 to ib1); g2 131 fF (108 to in; 22 beyond it, mostly to vss and ib2,
    against the 10 fF estimate: the coupling is 0.918 at ff_cold); x 37 fF
    (21 to vss, 10 to dn across Mc2; the estimate was 10 fF); dp 25 fF and dn
    18 fF; g1 136 fF (116 to vss, in parallel with Cc2). The bandwidth at
    ss_hot (300 uA, full-scale code) is 911 MHz extracted against 1007 MHz on
    the schematic without wire estimates (`signoff sim ... ac --corner ss_hot`
    with and without `--schematic`): mostly x and `in`. Zt moves by 0.01 dB
    and noise by under 1 %.

### The trim procedure (trim/, the command bench `trim`)

The search (trim/search.py) is pure Python behind a `read(sign, magnitude)`
callable; trim/session.py drives one `ngspice -p` session per corner and
sample (alterparam, reset, a fresh operating point for each reading); the
bench prints raw_mv, code, residual_mv and the trimmed offset at 30, 100 and
300 uA average photocurrent.

Checks made once on the circuit (not failures):
- The DAC's sign, read on ss_cold sample 1 in one session before the search
  relied on it: from -20.04 mV at code 0, s = 1 with magnitude 31 gave
  -159.16 mV and s = 0 with 31 gave +134.45 mV: s = 1 moves outp down
  against outn, as the trim_dac's port table says.
- The operating point at code 0 against `dark`'s 2 us transient average
  (`signoff sim ... dark --corner ss_cold --samples 2` and `--corner tt`
  against the trim bench's raw_mv for the same corner and seed): ss_cold
  sample 1 -20.0434 and -20.0434 mV, sample 2 -15.4015 and -15.4015 mV, tt
  -6.5948 and -6.5948 mV: equal to the printed 0.1 uV.
- The sample keeps its mismatch across alterparam and reset: in one session
  on ss_cold sample 1, code 0 read -20.04341679 mV before and after four
  parameter changes and resets.
- Every operating point of the circuit starts dynamic gmin stepping, which
  completes; the session accepts a stepping that completes and rejects one
  that fails with nothing completing, any error and any transient operating
  point.

42. **The first session's offsets disagreed with `dark`** (ss_cold sample 1:
    -3.27 mV at code 0 against dark's -20.04 mV). Cause: the session was run
    by hand, where ngspice reads no init file; signoff's runs read its
    `.spiceinit` (SPICE_USERINIT_DIR), which selects the HSPICE compatibility
    mode (`ngbehavior=hsa`), and the kit's models and mismatch come out
    differently without it. (In the same plain run, `benches/dark.sp`'s own
    `.param vdd=1.8`, which follows the header's 1.62 V, took over; under
    signoff the header's value holds, and dark reads vsup = 1.62 V.) Fix: the
    bench runs only as a sign-off command bench, whose environment carries
    that init; a hand run sets SPICE_USERINIT_DIR to a sign-off run's
    `spice/` folder. With it the figures agree (above).

Figures of `make trim-plots` (one `signoff sim ... trim --corner
ss_cold,ss_hot --samples 30 -j 2`, 82 s; extracted input core, other cells
schematic; operating points): untrimmed raw_mv -25.51 to +34.62 mV (sigma
15.7, 30 samples) at ss_cold and -11.83 to +42.74 mV (sigma 14.6) at ss_hot;
codes 0 to 5 and 32 to 42; residual at most 2.69 mV (ss_cold) and 2.32 mV
(ss_hot) against the 5 mV row; 6 or 7 readings for the search and 3 lit
ones, 9 or 10 operating points per sample. Trimmed in the dark and then lit,
the offset is -1.63 to +3.52 mV at 30 uA, +0.85 to +6.15 mV at 100 uA and
+7.96 to +15.72 mV at 300 uA (both corners): the light moves it (Design
review of the rx_frontend plan, lesser finding 2); the row holds it in the
dark only. Plot: doc/offset_trim.png.

### Review of the drawn core

43. **The RD dummy bars floated.** The two plain poly bars at the ends of the
    RD1/RD2 array were nets of their own in the extraction (about 20 fF each,
    coupled to the dp and dn bars), held by nothing. Fix: layout/tia_core.tcl
    ties each at its middle by a poly contact and metal 1 to its nearest rail
    (the top bar to vss, the bottom bar to vdd). `signoff run
    signoff/tia_core.toml --only drc,lvs` passes; the extraction now holds no
    net but the ports, the inner nets and the two RD mid-points.
44. **Two offset sigmas: which to trust.** The extracted core gave 15.7 and
    14.6 mV (ss_cold, ss_hot, 30 samples) and the schematic 18.7 and 17.5 mV.
    The extracted netlist holds each multi-finger device as one device per
    finger, each with its own mismatch draw. The kit's threshold mismatch
    (libs.tech/combined/continuous/models_fet.spice, sky130_fd_pr__nfet_01v8)
    is AGAUSS/sqrt(l w mult), with w the device's whole width, times width-
    and area-dependent factors near 1, so one draw over 95 um and the mean of
    19 draws over 5 um have the same sigma to first order, and those factors
    give the narrow fingers slightly more. `make nf-mismatch`
    (tools/nf_mismatch.py: 500 copies of each form side by side, tt, seed 1,
    sign-off's HSPICE-compatibility init; 14 min 46 s) gave: M1 (95/0.25)
    drain current sigma 1.245 % as one device of 19 fingers and 1.300 % as
    19 devices of 5 um (ratio 1.045); M2 (110/0.17) 1.528 % and 1.734 %
    (ratio 1.135); means within 0.3 %. So the split form does not lower the
    mismatch; it raises it by 5 to 13 %. The lower extracted sigma is a
    different draw of 30 samples (the extracted netlist has more devices, so
    each device takes other numbers of the seeded sequence), and a sigma
    taken from 30 samples is itself uncertain by about +-20 % (90 %
    interval). A user should plan with the larger figure, 18.7 mV
    (schematic, ss_cold), as the random dark offset sigma; the trim range
    (at least 140 mV each sign) covers the systematic offset plus four times
    that. The first try of the check, run without sign-off's init file, gave
    means 7 to 16 % apart between the forms and is void (item 42 names the
    cause).

### The trim register (rtl/trim_reg.sv, tb/, flow/)
45. **Hold at the fast corner before repair: -0.714 ns**, worst on the sign
    bit's RESET_B (removal), 12 endpoints in all (the flow's post-tree
    repair log, `tclsh flow/run_flow.tcl`). Cause: the constraints let load,
    code and rst_n arrive as early as the clock edge (input delay -min 0),
    while the built tree brings the clock to the flip-flops about 0.42 ns
    later. Fix: repair after the tree with the constraints read again once
    the tree is built (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl as
    POST_CTS_TCL), CORNERS = slow fast and HOLD_SLACK_MARGIN = 0.1: the
    repair put in 8 hold buffers, and the final timing gives 0.189 ns of
    hold slack at the fast corner (0.779 at the slow one).
46. **An infinite slack read as a number.** The first reader of the timing
    report took `INF` as a double (Tcl's `string is double` accepts it), so
    an unconstrained design would have passed with infinite slack. Fix: a
    slack must be a plain decimal (tests/test_flow_reports.py has the case),
    and flow/final_sta.tcl also refuses a slack beyond 1000 ns.
47. **Test harness: tclsh on a pipe goes on after an error** and exits 0, so
    the first report tests saw an empty answer instead of the error. Fix: the
    tests wrap each script in `catch` and exit 1 on an error.
48. **Test harness: Icarus lives in /usr/bin as well as /usr/local/bin**, so
    the test that took Icarus off PATH still found it. Fix: that test gives
    the bench a PATH of links to the shell's tools alone.

### The model (model/, the command bench `model`)

49. **The model's noise run stopped with "no data saved for Noise
    analysis".** Its deck saved only outp and outn before `noise`, and
    ngspice then keeps nothing for the noise plots. The runner failed the
    bench as it must (ngspice's exit status and its "Error" line). Fix: the
    noise deck saves nothing explicitly.
50. **The whole-circuit decks did not load: "Cannot read environmental
    variable ROOT".** benchlib/frontend.spice includes `$ROOT/...`, which
    signoff fills in for its own decks but which ngspice reads from the
    environment in a deck of the model's. Fix: the runner sets ROOT for
    ngspice (and replaces $ROOT in the lines that it copies).
51. **The model's f_hi came out 8.3 % above the transistors' at tt** (1457
    against 1345 MHz; limit of the row model_f_hi 10 %) with the first fit: a
    least-squares fit of two poles to the core's complex response from
    10 MHz to its -6 dB point, and the follower's pole fitted to its own
    response up to its -3 dB point (11.7 GHz). Cause, read from the block
    runs: the core rolls off slowly from 100 MHz on (0.06 dB down at 100 MHz,
    0.2 dB at 300 MHz), which two poles can't follow, so the fit traded the
    -3 dB region for the phase further up; and the follower droops 0.28 dB
    by 1.4 GHz where a pole at 11.7 GHz gives 0.03 dB. Fix: the parameters
    are taken where the bandwidth is decided: the core's two poles from its
    10 MHz magnitude and its complex value at its own -3 dB frequency, the
    follower's pole from its droop at that same frequency. The model's f_hi
    is then 3.4 to 4.1 % above the transistors' at the five corners; most of
    what remains (2.5 % at tt) is the trim DAC and the wire estimates at dp
    and dn, which the whole circuit has and core_ac does not.
52. **The model's low corner came out at 2.4 kHz against the core's 5.2 kHz
    at tt** with f_l fitted from 100 Hz to 1 MHz. The core is not a one-pole
    high-pass down there: a path to DC remains (32 dBohm and 28 degrees of
    lead at 100 Hz; see item 4). Fix: f_l is fitted over 10 kHz to 1 MHz,
    the band of the noise figure and of the PRBS15 pattern's lines (38 kHz
    and up): 4.8 kHz at tt.
53. **A double pole came back 2.6 % apart in the model's own test.** The
    quadratic's roots move as the square root of an error in its
    coefficients, and the value at the -3 dB frequency was interpolated
    between points. Fix: the fit uses the ac point nearest that frequency
    (40 points a decade), not an interpolated value; the test's poles come
    back within 1 %.
54. **Fault B's first patch gave a core that could not be extracted** ("the
    ports in and ib1 are shorted"): with RS_L at 1.15 um the layout script
    puts the metal-2 wire from Rs's top end at RS_L/2 + 1.1 um, across the
    M1/M0 row's ib1 bar. Such a catch would show nothing about the model.
    First fix, in the patch: it kept that wire at the height that 11.5 um
    gives and joined it to the shorter bar by a metal-1 lead. That mended
    the script's fault in the planted bug instead of in the script, whose
    header says that a size is one edit. Fix at its depth: the script runs
    the wire from Rs' top end to the in riser at least 0.5 um above the
    M1/M0 row's outermost bars, and a shorter Rs reaches it by a metal-1
    lead. At 11.5 um the GDS is the same shape for shape (KLayout XOR of
    every layer); at 1.15 um DRC and LVS pass (`signoff run
    signoff/tia_core.toml --only drc,lvs` on the slipped script). The patch
    is now the two size lines alone.

## Beyond the specification (power-down, supply rejection, every leaf drawn)

### Lane power-down (pin pd) and its wake
55. **The wake missed at ss_cold: 38 us, never settled** (`signoff sim
    signoff/rx_frontend.toml wake --schematic`, 2026-12-22). While hold was
    high, g2 stood 0.11 V above g3: the input's rise as the bias came up
    kicked g2 through Cc1, and RB2's hold switch, a standard NMOS of W 0.42
    with 1.62 V on its gate, sat at its threshold passing g3 (about 0.85 V
    at ss_cold), so it could not pull g2 back; after hold fell, RB2 took the
    step out over tens of us. Fix: MSR2 is an lvt NMOS of W 1 (the budget's
    largest): 5.1 us at ss_cold.
56. **Then ss_hot missed: 38 us**, with v(outp,outn) 11 mV from its
    operating point at the run's end. When hold fell at 6.7 us, the feeds'
    filtered gate vbpf was still settling (its filter Rf with MCf and the
    feed gates is several time constants of about 0.7 us at ss_hot), so g0
    still moved and g1, now held by Cc2, was left 1.6 mV behind, which RB1
    then takes out with RB Cc: 20 to 43 us at the slow corners (f_lo 3.7 to
    7.3 kHz), not the plan's 5 to 6 us. Every millivolt left at g1 is about
    8 mV at the outputs, so the hold must hand over a bias settled to about
    0.2 mV. Fix: MSRf (lvt NMOS 1/0.15) shorts Rf while hold is high, so the
    feeds settle with vbp in well under 1 us: 2.0 us at ss_hot.
57. **Then ff_hot missed: 38 us.** With Rf shorted, vbpf equals vbp during
    hold; after hold fell it rose 1.1 mV, moving the feeds, and RB1 took
    that out slowly. Cause: vbpf's own pd pull-up (a PMOS of 1/0.15 off with
    0.9 V across it) leaked about 10 nA at 100 C through Rf's 95 kohm. Fix:
    the pull-up is gone; in pd, MSRf (on while hold is high) passes vbp's
    pull-up to vbpf. Wake 1.5 to 3.9 us on the schematic, 4.7 to 7.7 us
    with the drawn core (extracted; the other leaves schematic then).
58. **Measured, holding:** hold lasts 3.43 (ff_hot) to 5.64 us (ss_cold);
    the macro's own supply current in pd is at most 0.99 uA (ff_hot, a
    full-scale code; 0.0001 to 0.02 uA at the other corners); the reference
    pin sinks its whole 20 uA in pd (`pdown`, schematic).

### Supply rejection (the bench psrr)
59. **Supply rejection missed its -15 dB budget** (project row `psrr`).
    First run (schematic, 2026-12-22): -8.1 dB at tt and -5.4 dB at ss_cold,
    the worst at 1 GHz. Probing v(in), v(g0) and the differential output
    with one node at a time held to a rail by 1 F showed the mechanism: a
    ripple current into `in` is signal, amplified by the whole
    transimpedance. At 1 GHz it came from the feed cascode MPc1's drain
    junction to its n-well on vdd (about 0.1 pF on g0), through M0 into
    `in`; at 10 kHz from M1's output conductance (dp follows vdd through
    RD1, so I1 moves and `in` with it), from the feeds' supply sensitivity,
    and from vcas, which tracks vdd through the divider by design (0.2 V/V).
    Attempt 1 (the first run): -8.1 dB (tt), -5.4 dB (ss_cold).
    Attempt 2: MPc1 and MPc2 in n-wells of their own on their sources, and
    Cvpc (2 pF) holding their gate vpc to vdd: -14.8 (tt), -10.7 (ss_cold,
    at 10 kHz), -9.8 (ss_hot, at 1 GHz), -15.8 (ff_cold), -16.9 dB (ff_hot).
    What is left: `in` still moves 1.5 to 3.5 % of the ripple. Holding
    `in` ideally would leave about -26 dB at 10 kHz; holding vcas ideally
    gains 2.5 dB; holding vbpf to vdd ideally gains 5.5 dB at 10 kHz at
    ss_cold. A cascode on M1 would take M1's output conductance out, but it
    needs about 0.2 V of the 0.53 V that M1 has at ss_hot (headroom_m1, at
    least 0.3 V) and redraws the core; not tried. The row stays in
    `signoff/pending` with its best figure until a third attempt.

### The leaves drawn
60. **mos_row found no gates in a low-Vt device** ("13 columns, 0 gates",
    out_buffer's MF). Magic saves low-Vt gates as the layers nmoslvt and
    pmoslvt. Fix: layout/lib.tcl's mos_row reads those layers too.
61. **trim_dac: bit 4's units were unconnected** in the first drawing: LVS
    failed with 16 unmatched drains and the row dac_monotonic read -37 to
    -49 mV, so the row catches a broken array. Cause: `dict lappend` on a
    nested key stored the net name as a list, and bit 4's metal-2 bars were
    lost. Fix: bars keyed by "row net".
62. **trim_dac: sh carries 12.6 fF of wiring against the 2 fF estimate**: it
    runs about 31 um over the unit array from the switches below to the sign
    pair above. At dp (s = 1, ss_hot, small signal) that is 5.9 fF at 1 GHz
    against 5.2 fF on the schematic without wire loads. Kept; trimming each
    metal-2 bar to its own net's span first cut the bit nodes' wiring from 8
    to 38 fF to 5.5 to 30 fF.
63. **bias_tree: the first drawing was 145.7 um wide** (budget 140): the
    poly bars' pitch had been set at width + 0.31 um. Fix: the generator's
    own pitch (width + 0.21 um) and 1 um gaps between resistors: 135.85 x
    134.0 um. The MIM generator's plates are found from its mimcapcontact
    and via3 layers (the .mag holds no metal-4 plate of its own).
64. **tia_core's hold switches: the script stopped** ("wrong # args: should
    be switch name model ..."): a procedure named `switch` had replaced Tcl's
    own command, which lib.tcl's `via` uses. Fix: the procedure is holdsw.
    Then DRC met1.6 (least metal-1 area) on the switches' unused gate pads;
    fix: each unused pad grows outward to 0.116 um2.

### The reset test on the routed netlist
65. **The reset test read 6 unknown outputs on the routed netlist** (Icarus,
    the kit's functional cell models with a unit delay a cell): its first
    look comes 0.5 ns after rst_n falls, before the reset buffer and the
    flop's unit delays have passed. Fix: the test waits LOOK_NS after a
    reset edge, 0.5 ns on the RTL as before and 5 ns on the routed netlist
    (the flow bench passes it): 0 unknown outputs.

### Simulation time with the drawn macro
66. **The eye bench took 6 to 7 minutes a run** once every bench simulated
    the extracted macro (it was under 2.5 minutes with only the core drawn):
    Magic extracts each generator finger as a device of its own, so the
    macro holds 933 MOSFETs (the feeds MP1 and MP2 alone 288 fingers)
    against about 130 instances in the schematics; an ngspice step cost
    about 12 ms. Fix: the eye bench's largest step is 20 ps, not 10 ps (25
    steps a bit, 6 over each 133 ps edge). On the extracted macro at tt,
    37.5 uA, the eye reads 48.6923 mV with 20 ps and 48.6926 mV with 10 ps
    (the same deck run both ways, by hand, 2026-12-22): the row is unchanged
    and the run takes about 60 % of the time. KLU took 8 % off a 20 ns
    trial; it is not used (it breaks `.noise`, and the gain is small).

### The drawn macro in the sign-off runs
67. **offset_sigma read 21.24 mV at ss_cold (limit 20)** in a run with
    every leaf extracted but the top level from SPICE (30 samples; 19.60 mV
    at ss_hot; the dark runs of a `signoff run signoff/rx_frontend.toml`
    stopped before its faults, 2026-12-22). With the macro extracted as one
    netlist, the configuration that signs off, the same row reads 18.28 mV
    (ss_cold) and 16.34 mV (ss_hot) (`.ci/run` on a clean clone,
    2026-12-22). Nothing was changed between the two but the netlist's form:
    each drawn finger is a device of its own with its own fixed-seed draw,
    and the draws are dealt in the netlist's device order, so the same
    circuit gives 18.3 or 21.2 mV. The plan gave a miss about a one-in-four
    chance (15.7 and 14.6 mV with only the core drawn, 18.7 and 17.5 mV on
    the schematic). The new leaves add little of their own: the followers'
    Vt about 2.6 mV, the feeds about 1.2 mV, the tails about 0.3 mV (hand
    estimates from the kit's Avt). M3, M0, M2 and M1 (7.8, 7.2, 7.4 and 5.6
    mV shares on the schematic, item 44) hold about 80 % of the variance.
    The row is met as signed off, with a margin smaller than the spread of
    a 30-sample estimate (about 13 %): plan with about 20 mV. The mend, if a
    later draw misses, is more area in those four mirror devices, which
    moves Cp, the input capacitance and the bandwidth and redraws the core;
    it was not made here. The trim leaves at most 2.32 mV over the 60
    samples (locked row offset_trimmed), the largest untrimmed offset being
    52.9 mV against a range of at least 140 mV.

68. **The pd current row was "not measured" in the first clean-clone run**:
    the bench's measure of the reference current was named `iref`, the name
    of the node whose level the same bench then read with `v(iref)`, so that
    reading came back as exactly 0 and signoff refused the run (a measure of
    exactly 0 is its sign of a window outside the run). Fix: the current's
    measure is `irf`. The row then read 0.99 uA at ff_hot.

### The long transistor run (make long-run)
69. **The whole PRBS15 period on the transistors** (32767 bits, 26.2 us, at
    37.5 uA average, extinction ratio 5; `make long-run`, 2026-12-22,
    schematic netlists, 1955 s for both corners on two workers): the eye
    over the whole period is 48.37 mV at tt and 60.10 mV at ss_hot, against
    the model's PRBS15 eye of 48.78 and 60.44 mV from the same schematic
    runs (the model's baseline wander 0.15 and 0.16 mV is in those figures).
    The transistors give 0.41 mV (tt) and 0.34 mV (ss_hot) less than the
    linear model: the effects the model leaves out (the slow rectification
    at RB's terminals and every other large-signal effect) cost under 1 % of
    the eye here. The same tt deck over 305 ns of PRBS7 gave 48.69 mV on
    the extracted macro. First attempt: the run on the extracted macro
    (933 MOSFETs, one a finger) was stopped after 95 minutes a corner: at
    about 0.8 s of CPU a simulated nanosecond it would have taken about six
    hours a corner; the schematic netlists hold about 130 instances.

### Finger-merged extraction (make merged, tools/merge_fingers.py)
70. **A trial merge moved the wake and hold times at ss_cold by about 5 %**
    (parallel fingers joined as W summed, nf the count, areas summed). Cause:
    the kit scales each device's corner threshold shift, and nfet_01v8 its
    mismatch term too, by factors in 1/w and 1/(w l) with w the instance's
    whole width (`sky130_fd_pr__pfet_01v8` in
    libs.tech/combined/continuous/models_fet.spice), so at ss a joined
    device carried 2 % (pfet 2/2, 12 fingers) to 27 % (nfet 1/0.15, 2
    fingers) more current than its fingers, and a mirror with a joined
    reference and a lone-finger output (bias_tree's hold charger MPh
    against MP1u) moved by that; below 100 nA the joined form also carried
    one gmin against N. Fix: a joined device is one finger with `m=N
    mult=N` (m multiplies the current, the kit's `mult` enters only the
    mismatch area): its DC current agrees with its N fingers within 1.2e-6
    at tt and at ss, 0 C (4.3e-6 at worst, 144 fingers at 2 nA), and over
    300 fixed-seed copies its current sigma equals the fingers' (ratio 0.96
    to 1.07, about 6 % standard error). The kit's advice in the tool notes
    to join by W and nf, not by m, does not hold for this kit: m with mult
    keeps the fingers' statistics. The nf form draws 9 to 18 % less sigma
    for nfet_01v8 (the same width factors), which is likely the cause of
    item 44's "split form 5 to 13 % above".
71. **A plain mean of the fingers' junction perimeters raised f_hi by 0.06
    %.** Cause: BSIM4 (permod 1) subtracts the gate edge from pd and ps and
    stops at zero, and Magic gives an end finger ps = 0, so two 5 um fingers
    with ps 0 and 10.58 lost 3 % of their junction capacitance when averaged.
    Fix: the joined perimeter keeps each finger's part beyond the gate
    edge; 0.03 % remains, from the input dummies' shared diffusion (Magic
    puts it whole on one finger). Agreement before adoption, per-finger
    against merged, every bench of the sign-off configuration at tt and
    ss_cold with `--samples 0` (2026-12-23, the leaves as drawn before this
    landing's redraw): Zt identical, f_hi +0.038 % at most, noise +1.6e-5
    uArms, eye +0.011 mV at most, coupling, follower gain, feed match, trim
    step and range, reference step, hold time and every headroom figure
    identical, wake +0.005 us at tt, psrr +0.002 dB, offsets and the trim
    identical; every row within a tenth of its margin. The benches ran in
    141 s against 1216 s (8.6 times faster; the eye 63 against 658 s). The
    macro holds 101 MOSFET instances against 864.
72. **The models configuration cannot hand back Magic's extraction once a
    cell names `extracted`** (it writes the project's file back). Fix: `make
    merged` takes Magic's netlist from each drawn cell's own configuration
    (signoff/CELL.toml, the macro's rx_frontend_macro), whose match ends
    "Circuits match uniquely" for every cell.

### Supply rejection, the third attempt
73. **Where the ripple went in** (the psrr deck of `signoff sim
    signoff/rx_frontend.toml psrr` on the macro as drawn before this
    landing, per-finger extraction, with the macro's vdd split into one
    supply a group of elements and one ac run a group; the groups' sum is
    the bench's figure to 0.01 dB). At 10 kHz the feeds MP1, MP2 (their
    sources on vdd) gave 10.3 V/V at the outputs and the PMOS gated by vbp
    (the vbp diode and its mirrors) -9.6 V/V: the feeds track the supply
    only as well as vbp does, and vbp moved 12 mV/V off the supply (ss_cold,
    schematic) because MNp, which sinks the vbp diode's current from vpc,
    sits at 0.3 V of Vds with vpc following vdd; the rest was RD (0.04),
    vcas through Rc (0.05) and the vpc cascodes (0.06). At 1 GHz: the feeds'
    drain junctions to their n-well (1.03 V/V), MCf (0.95), Cvpc (0.93), the
    wiring from x1 to vdd (0.34) and from vbpf (0.13), with RD 0.12 and every
    other group under 0.04. Total -13.4 dB at 10 kHz and -6.0 dB at 1 GHz
    (ss_hot), -10.6 and -7.1 dB (ss_cold).
74. **The third attempt** (what-ifs on the schematic, ss_cold, 10 kHz,
    before -10.7 dB): a standard NMOS cascode on MNp did nothing (-11.0 dB):
    vpc leaves it no room, it sat in triode; an lvt cascode with its gate on
    iref (MN0's own gate) gave -17.5 dB, and with an ideal cascode on M1 and
    an ideal vcas -26.7 dB. As built: MN0, MNp and MN1u each under an lvt
    cascode on iref (MN0c, MNpc, MN1uc; MN0 and MNp 32/1 so that MNp keeps
    its Vdsat of 0.08 V under vpc's 0.25 to 0.3 V), vcas fed by a PMOS
    mirror (MPv, 10 uA) instead of Rc from vdd, Mc1 (lvt 120/0.15) on M1
    with its gate on vcas, and bias_tree whole on the local supply vddb
    behind supply_filter (Rflt 50 ohm poly, Mdec 520/4 and four 24x30 MIMs,
    about 23 pF; R11). On the schematic the supply filter first cost 7 % of
    f_hi at ss_hot (1027 to 951 MHz, and 963 MHz with an ideal 50 ohm: 1.3
    MHz an ohm): its 50 mV drop left the feed cascode MPc1 near triode, which
    passes x1's capacitance to ib1 and so to the input. Fix: Rcb 0.5/90 to
    0.5/65 (the main feed devices' Vsd 0.17 to 0.13 V): 1046 MHz with the
    filter. Result on the merged extraction of the redrawn macro (`signoff
    sim signoff/rx_frontend.toml ... --samples 0` at the five corners and
    `--samples 30` at ss_cold and ss_hot, 2026-12-23): psrr -16.36 dB worst
    (ss_hot, 1 GHz), -16.4 to -18.5 dB over the corners; psrr_mismatch
    -16.01 dB worst (ss_hot sample 21). The rows psrr and psrr_mismatch
    leave the pending list.
75. **headroom_m1 missed under the new cascode: 0.190 V at ss_hot, 300 uA,
    full-scale code (s = 1)**, 0.289 V at ss_cold, against 0.3 V (merged
    extraction, dark, 2026-12-23). Cause: Mc1's source is vcas less an lvt
    Vgs, which falls 0.1 V against v(in) from 0 to 100 C; the M1 plus Mc1
    total there (0.54 V at ss_hot, 0.59 V at ss_cold) holds both rows only
    with M1 given 0.11 V more at ss_hot while Mc1 (headroom_mc1, at least
    0.2 V; 0.286 V at ss_cold, dark, s = 1) gives at most 0.086 V at ss_cold.
    Tried: Mc1 240/0.15 (M1 0.219 V, f_hi 854 MHz on the schematic at
    ss_hot against 1046) and 360/0.15 (0.236 V, 707 MHz): Mc1's drain
    junction sits on dp. Not tried: a gate line of Mc1's own, whose
    temperature slope follows v(in) rather than Mc2's source. M1's Vdsat
    there is about 0.13 V, so it stays saturated; the row stood unmet in
    `signoff/pending` until the mend of item 83.
76. **supply_filter's MIMs did not join vss in the first drawing** (LVS: 4
    MIMs, three bottom plates on nets of their own). Cause: the kit's
    generator brings the bottom plate up to a metal-4 strip CM_W/2 + 0.43 to
    CM_W/2 + 0.91 um east of the MIM's centre; the script put its stubs 1 um
    further out. Fix: the strip's true place; DRC, LVS and filter_1g (-15.4
    dB worst, ff_cold, extracted) pass.
77. **The macro's metal-5 straps broke m5.1 and m5.2 after the redraws.**
    Cause: bias_tree's redraw put its vss pin at 11.2 um, 0.8 um from
    trim_dac's vdd strap, and the new straps' via4 pads stuck out of their
    strap by 0.09 um. Fix: bias_tree 1.6 um higher, straps that cover their
    pads.

### Offset margin
78. **The offset spread as drawn now** (merged extraction, offset, ss_cold,
    30 samples each, 2026-12-23): 10.65 mV (the sign-off deal), 13.32 mV
    (`--seed 2`) and 15.62 mV (`--seed 3`): pooled over the 90 samples
    about 13.4 mV (the root mean square of the three, the deals' means being
    near zero) against the 17 mV budget, each deal under 20 mV; 9.67 mV at
    ss_hot in the sign-off deal. The mirror devices have 1.44 times their
    old gate area (W and L 1.2 times, M2 20 fingers and M1 20 to re-centre
    the systematic offset, which Mc1 had moved to +52 to +75 mV; now -1 to
    +10 mV on the schematic). On the same netlist form the old core drew
    17.71 mV pooled (the merged extraction of the macro before this
    landing: 19.09, 15.31, 18.47 mV); the schematic figure of 18.7 mV that
    earlier plans used came from an older schematic: the schematics before
    this landing give 13.79 mV (ss_cold, seed 1), the new ones 12.46, 13.03
    and 12.18 mV (seeds 1 to 3), since the schematics' nf form draws less
    nfet sigma than drawn fingers (item 70). The `trim` bench simulates the
    leaves' extractions under the SPICE top, so it deals its own draws:
    16.13 mV (ss_cold) and 14.96 mV (ss_hot) raw; with it the four ss_cold
    deals pool to about 14.1 mV.

### The macro's LEF and the benches
79. **The macro's LEF made every wire of a port's net a pin shape**: 3,061
    pin rectangles down to li1 inside the core, pin `in` on five layers
    (10,654 rectangles in all). Cause: Magic's plain `lef write` writes all
    of a port's connected metal as its pin. Fix: `lef write -hide`, which
    gives each pin its port's one shape on the labelled layer (each runs to
    the outline) and covers the rest of each layer with one obstruction (40
    rectangles in all); `tools/lef_pins.py` checks that shape in `make
    layout`. `-pinonly` was not taken: its pins are the 0.2 um label
    squares, 0.4 um inside the outline, behind the obstruction.
80. **A sign-off deck rerun with plain ngspice read hold_us 5.968 us
    against signoff's 6.081 us** (ss_cold). Cause: signoff's runs use the
    kit's spinit (`ngbehavior=hsa`, `ng_nomodcheck`); a plain run does not.
    Fix: a `.spiceinit` with those lines (SPICE_USERINIT_DIR) in any folder
    where a deck is rerun outside signoff, as the probes of items 73 and 74
    were.

81. **The whole PRBS15 period on the merged extraction** (`make long-run`,
    2026-12-23, 1147 s for both corners on two workers, where the
    per-finger macro would have taken about six hours a corner): the eye
    is 47.05 mV at tt and 58.14 mV at ss_hot, against the model's PRBS15 eye
    of 47.35 and 58.82 mV fitted to the same netlists (-0.6 and -1.2 %).
    Beside the earlier schematic run (item 69: -0.8 and -0.6 %), the
    effects the model leaves out stay near 1 % of the eye.

82. **CI's wall time fell from 945 s to 388 s** (`.ci/run` on a clean clone
    with an empty HOME, 2026-12-23, commit 3d7163b, nothing else running):
    rx_frontend's spec check took 143 s and its five faults 86 s on the
    merged netlists. The faults that rebuild the layouts now also rebuild
    the merged netlists, whose match against the schematic refused the two
    stale fault patches (a patched layout that no longer matched its
    patched schematic): both were rebased onto the redrawn core so that each
    fault's layout matches its schematic.

83. **headroom_m1, the mend: a gate line of Mc1's own** (what-ifs on the
    schematic with `signoff sim ... dark --schematic` at the five corners,
    node values from the same decks rerun with extra prints, 2026-12-23).
    First try: vcas1 = v(ib1) + 10 uA x Rls, with Rls from ib1 (v(in) plus
    M0's Vgs at a fixed current, so the line follows v(in) with light and
    temperature). It followed temperature (M1's Vds 0.403 V at ss_hot and
    at ss_cold, dark, s = 1) but not light: vcas1 had to sit at 1.49 V at
    ss_hot, where Mc1's Vgs is 0.73 V (lvt, with 0.76 V of source-body
    bias), so MPv1 had 0.05 to 0.08 V of Vsd under vddb and starved at 300
    uA. Cause beneath: the sum of M1's and Mc1's Vds, v(dp) - v(in), was
    only 0.47 V at ss_hot, 300 uA, full-scale code, against the 0.5 V that
    the two rows need. Fix: Rs 285 to 215 ohm (2/8.6), which lowers v(in)
    by 0.08 V dark and the 300 uA rise from 0.098 to 0.078 V, and Rls 204
    um (0.3 V). Rows on the schematic: headroom_m1 0.326 V worst (ss_cold),
    headroom_mc1 0.219 V worst (ss_hot). Cost of the lower Rs, schematic,
    five corners against the previous schematic: Zt worst 57.97 to 57.27
    dBohm (ff_cold), f_hi at ss_hot 1046 to 1175 MHz, noise worst 0.795 to
    0.857 uArms (ff_hot), eye at 50 uApp worst 40.0 to 36.5 mV (ff_cold);
    offset_sigma at ss_cold 16.5 to 16.7 mV (same seed). With Rs and RD the
    only resistors in the path, Rs trades gain for bandwidth: 0.7 dB of Zt
    for 12 % of f_hi.
    On the merged extraction, drawn (`signoff sim` of the sign-off
    configuration, dark, ac, noise, psrr, wake, bias_op and core_ac, five
    corners, 2026-12-23): headroom_m1 0.325 V worst (ss_cold),
    headroom_mc1 0.221 V (ss_hot), Zt 57.30 dBohm worst (ff_cold), f_hi
    888 MHz at ss_hot (811 before), noise 0.838 uArms worst (ff_hot), psrr
    -16.80 dB worst (-16.36 before), coupling 0.920.
84. **feed_match -0.54 % once MPv1's 10 uA went into ib1** (bias_op on the
    schematic, 2026-12-23). A first copy, MPv2 straight into ib2, left MPv1
    0.8 uA short: its Vsd is 0.2 to 0.4 V against MPv2's 1 V, and an L 0.5
    PMOS loses about 8 % of its current over that difference. L 2 for both
    (64/2) matched them but moved their current with the process against
    MPr's L 0.5 (M1's Vds 0.22 V at ss_cold). Fix: MPv1 and MPv2 16/0.5 like
    MPr, and an lvt diode MNd2 16/0.5 under MPv2 that lifts its drain to
    within 0.05 V of MPv1's: feed_match -0.25 to -0.34 %, as before.
85. **wake_time 38 us at ss_cold (not settled) after Rs went to 215 ohm**
    (wake on the schematic, 2026-12-23). Cause: while hold is high, g1
    (Cc2, 3 pF) follows g0 through MSR1P 0.42/0.15, whose on-resistance
    with Cc2 lagged 0.7 mV behind v(in)'s late rise when hold fell, and
    RB1 then takes tens of us to close the gap (0.7 mV at g1 is about 5 mV
    at the outputs). Fix: MSR1P 2/0.15: wake 1.9 us at ss_cold, hold step
    -0.33 mV.
86. **Cv1 as a MOS capacitor (48/4, 1.7 pF) or a MIM (20 x 20, 0.8 pF)**:
    the same rows within 0.2 dB of psrr and 1 % of f_hi on the schematic;
    the MIM is drawn (it can sit over devices), with a pole near 10 MHz
    above which M1's Vds stops following v(in); the step this leaves in
    Zt between 1 and 100 MHz is 0.1 dB (ac, ss_hot).

87. **tia_core redrawn for vcas1, Rs 2/8.6 and MSR1P 2/0.15** (`signoff run
    signoff/tia_core.toml`, 2026-12-23: PASS, zt_core 58.49 dBohm worst at
    ff_cold against 59.16 before, the lower Rs). Met before sign-off: the
    shorter Rs let the script's own rule pull the `in` line down to 0.25 um
    over the M1/M0 row's ib1 gate bar (1.3 fF from in to ib1); fix: the line
    keeps 1.3 um over the row and Rs reaches it by a 1.4 um metal-1 lead (in
    +0.06 fF in the core's extraction). MSR1P's wider gate moved its pad and
    would have put the hold_b pin at 2.5 um, 0.1 um from the macro's hold
    track at 2.4 um; fix: the pin held at 3.3 um. The vcas1 riser at Mc1's
    old gate riser sat 0.8 um from irb2's; irb2's moved to 1.0 um (the cell
    is 0.2 um wider, 92.88 x 98.40 um).
88. **bias_tree redrawn with MPv1, MPv2, MNd2, Rls and Cv1** (`signoff run
    signoff/bias_tree.toml`, 2026-12-23: PASS, feed_match_leaf -0.25 to
    -0.33 %). DRC: capm.11 (Magic) and capm.2b_a (KLayout) failed where
    vcas1's riser landed 0.97 um from Cv1's bottom plate (1.2 um needed):
    the riser placer did not know the MIM; fix: free_x keeps risers 1.45 um
    (x) and 1.25 um (y) clear of every plate it is given. The five new nets'
    tracks made the cell 3.0 um taller; fix: five pairs of nets whose spans
    lie far apart share a track (the script stops if a pair's spans come
    within 1 um), and the outline stays 129.17 x 142.38 um.
89. **The macro with vcas1** (`signoff run signoff/rx_frontend_macro.toml`,
    2026-12-23: PASS): one more channel column and a metal-4 feed track at
    ib1's height less 2.4 um; the macro is 246.95 x 192.27 um (1.2 um
    wider). Wire between the leaves from the extractions (the macro's
    capacitance on a net less its leaves'): in 3.22 fF, dp 8.52 fF, dn 9.06
    fF (6 % apart).

90. **The whole PRBS15 period after the redraw** (`make long-run`, merged
    extraction, 2026-12-23, 1112 s): 43.23 mV at tt and 53.04 mV at ss_hot
    against the model's 43.80 and 53.99 mV (-1.3 and -1.8 %; item 81 read
    -0.6 and -1.2 % on the previous circuit). The eye is 9 % lower with Rs
    at 215 ohm (item 83); what the model leaves out stays under 2 %.

91. **The offset spread after the redraw** (merged extraction, `offset`,
    30 samples at ss_cold): the sign-off deal (seed 1, `.ci/run`,
    2026-12-23) reads 16.58 mV at ss_cold and 15.36 mV at ss_hot, against
    10.65 and 9.67 mV before. The same seed on the schematics read 16.54 mV
    before the change and 16.70 mV after it (ss_cold), so the spread itself
    barely moved and the merged netlist's draw is a new deal. Seeds 2 and 3 at ss_cold
    (`signoff sim ... offset --seed N`, outside CI) read 14.00 and 14.59 mV;
    the three deals pool to 15.1 mV (budget 17, each under 20). The trim's
    own deal reads 14.5 and 13.3 mV (`make trim-plots`). The systematic dark
    offset moved too: +5.0 mV at tt, +5.0 (ss_cold), -5.9 (ss_hot), +17.9
    (ff_cold) and +1.7 mV (ff_hot) (dark, code 0), against -1 to +10 mV
    before; the trim range (144 mV) still covers it with the random part.

92. **CI and the main job after the redraw**: `.ci/run` on a clean clone
    (commit 084ddd4, `../shared` beside it, an empty HOME, nothing else
    running, 2026-12-23) passed in 360 s, every configuration SIGNOFF PASS,
    `signoff/pending` empty, 5 of 5 faults caught, the lock check passed;
    `make eye` on another fresh clone with an empty HOME: exit 0 in 75 s.

### Floor plans of the drawn cells
Each layout script opens with its title only; its floor plan, in short:

- `tia_core` (x to the right, y up): the device row at y = 0 holds MRB1 in
  its own n-well, Rs, the M1/M0 common-centroid array, the in riser, Mc1,
  MRB2, the M2/M3 array and Mc2; each cascode's source bar continues its
  mirror's drain bar at the row's middle height (xm1 passes under the in
  riser); Mc1's gates go down their own vcas1 riser at Mc1's right end and
  Mc2's down the vcas riser at Mc2's, both ports on metal 3 at y = 0; above
  the row Cc2 (g1 to vss) and Cc1 (g2 over in, its
  bottom-plate strip over the in riser); below it a substrate tap strip, the
  vss rail, RD1/RD2 interdigitated with tied dummy bars under the right half
  (RD1's dp end under Mc1, RD2's dn end beside Mc2), and the vdd rail; the
  hold switches MSR1P and MSR1N left of MRB1 and MSR2 above the M2/M3 row;
  one substrate guard ring on vss around all. The nets that must stay short
  and light: in (Rs, the M1/M0 sources, Cc1's bottom plate), g2 (Cc1's top
  plate straight down to the M2 gates), xm1 and x (one metal-2 bar each from
  the mirror's drains to its cascode's sources), dp and dn (one riser each
  from the cascode's drain bar to RD).
- `out_buffer`: the tail MT in two rows of 20 fingers at the bottom, a
  dummy finger at each end; a tap strip under the vss strap; the follower
  MF above it at the west end, where `in` enters; the vdd strap across the
  top; `out` on a metal-3 riser at the east edge.
- `trim_dac`: the 31 unit sinks in one 8 x 4 common-centroid array (one
  place a dummy) closed by a ring of dummy units (10 x 6 places); left of it
  MCD on vbn_dac, the vbn_dac and vss risers and a tap strip; below it one
  slice per trim pin (its inverter, and for a bit its dump and on switches),
  the pins on the bottom edge; above it the sign pair MSP / MSN mirrored
  about the array's axis, dp and dn straight up to the top edge. Metal 2
  runs across, metal 3 up and down.
- `bias_tree`: top left MPc1 | MPc2, each in an n-well of its own on its
  source, over the MP1/MP2 array (four common-centroid rows, dummies at the
  ends, n-taps between the rows) with Cvpc over the array; top right the poly
  resistors Rdac, Rf, Rcb as straight series bars, both ends at the bottom,
  and the MIMs Ch, Cc, Cga over them; below, five rows of small devices, each
  with a routing channel under it (one metal-2 track a net) and a metal-3
  riser a net joining the tracks: at the bottom the matched NMOS group MNpc |
  MNp | MN0 | MN0c | MN1u | MN1uc (each lvt cascode beside its own device),
  then the other NMOS, each on a p-tap strip, then three PMOS rows in one
  n-well (the vcas feed MPv, between MPv1 and MPv2, with MPd and MPcd in
  the top one; MNd2 at the east end of the second NMOS row); east of the
  NMOS rows Cv1 (MIM) and Rls (six bars of 34 um), whose ends drop into
  the channel where ib1 and vcas1 run; vcas1's port beside vcas's on the
  west side.
- `supply_filter`: Rflt at the west end (top end vdd, bottom end vddb);
  east of it four rows of Mdec (26 fingers each, source and drain columns
  on a vss bar, gates on a vddb bar above and below), a substrate tap strip
  between the rows; four MIMs over the rows on metal 3 and 4, their top
  plates joined by a metal-4 bar above and their bottom plates' strips by one
  below; a vss and a vddb riser at the east end; one guard ring on vss.
- `rx_frontend`: the drawn leaves read from their GDS; `tia_core` at the
  west edge with `in` on it; `bias_tree` east of the core, `supply_filter` over it (bias_tree's supply pin
  is the filter's vddb: a metal-5 strap over bias_tree, metal 4 up its east
  side onto the filter's south line), its feeds coming
  in by a channel between the two; the two followers under the core,
  mirrored about the axis between dp and dn (the core's dp and dn both
  leave its bottom, 37.9 um apart, so the axis is vertical there, not the
  core's horizontal axis); `trim_dac` under the followers on the same axis;
  `vbn_buf` and `vbn_dac`, which leave `bias_tree` on its east side, come
  back under it on a metal-4 track; signals on metal 2 to 4, `outp`, `outn`
  and the supply straps on metal 5, the supply spines (metal 4) on the east
  edge.

## The lane (the limiting amplifier behind the drawn front end, schematic)
The LA (`cells/limiting_amp.sch`) is simulated from its schematic, with
junction areas and the lane top's estimated wire (30 fF an input); the front
end is the drawn macro's merged extraction. Figures are from `signoff sim
signoff/rx_frontend.toml BENCH --corner C`, one bench at one corner, unless
a run is named; the early ones come from a first-cut copy of the schematic
driven by ideal sources at the front end's output common mode.

93. **S1 gives a gain of about 1, not 1.8.** The plan took gm about 1.8 mS a
    side for la_input's pair; the pair (20/0.15 at 150 uA) runs at a Vov near
    0.3 V, gm about 1 mS, so S1 gives 0.4 dB into its 1 kohm loads at tt
    (-1.5 dB at ff_hot, +2.7 dB at ss_cold) and its own noise, referred to
    its input, is 0.23 mVrms at tt (10 kHz to 1 GHz) against the plan's 0.16.
    No fix: S1 is la_input's stage by the plan, so that the front end's rows
    hold into it. The rest of the LA is referred to its input through S1's
    gain of 1 (item 101).
94. **The gain stages' gain followed process and temperature.** Four NMOS
    stages on poly loads with tails from the 20 uA reference read 9.8 dB a
    stage at ff_hot to 14.5 dB at ss_cold: gm x R of a resistor-loaded pair
    follows the mobility, the temperature and the poly corner. The LA's gain
    ran from 33.9 dB (ff_hot, under the 34 dB row) to 59.3 dB (ss_cold), and
    the upper -3 dB fell to 1.32 GHz at ss_hot. PMOS diode loads, with or
    without a cross-coupled pair, tracked within 1.4 dB a stage but at L 0.35
    (the lvt PMOS's least) cut the bandwidth to 0.8 GHz, and at L 0.15 took
    the stages' common mode to 0.6 to 0.8 V at ss_cold, where the next tail
    left saturation. Fix: a constant-gm loop (MB1, MB2 at four times its
    width, Rs of the loads' poly) sets the stages' tails, so that each gain
    is a ratio of two poly resistors: 9.8 to 11.7 dB a stage, and 37.5 dB
    (ff_hot) to 54.6 dB (ss_cold) for the LA (la_ac).
95. **Miller capacitance of the next pair set the bandwidth.** Three stages
    at 37 dB reached 1.26 GHz at tt (first-cut copy, ideal sources). Fix: a
    neutralising device of the pair's size on each input, its drain and source
    on the opposite output: 1.55 GHz at 39 dB.
96. **The converter's pair sat in triode and dout never rose.** With la_out's
    common mode at 1.68 V the converter's PMOS diodes (1.1 V across them)
    held its drains below its sources; xo swung 0.18 to 0.69 V. Fix: Rcm,
    1.25 kohm from vdd to the output loads, takes la_out's common mode to
    about 1.2 V.
97. **The DCOC's low corner was 1.6 MHz.** An 8 pF MIM integrator at 100 nA
    with an undegenerated pair: the loop gain is the LA's (about 400) times
    the divider's 0.5 times Gm over S1's gm (0.8). Fix: the DCOC pair
    degenerated by 5 kohm (Gm near 0.16 mS), a quarter divider, the
    integrator's tail at about 40 nA from a two-step mirror, and a 36 pF PMOS
    gate capacitor (four times a MIM's density): 3.9 to 34 kHz over the
    corners (la_ac, row 100 kHz; the design as it then was, before items
    102 and 103).
98. **ngspice stopped at ss on the long narrow devices.** The kit's bin for
    W 0.42 to 0.55 at L 8 to 20 (nshort_model.41, pshort_model.41) has a
    negative Pclm at ss ("Pclm is not positive"). Fix: W 0.6 for MNu and MTi.
99. **The plan's DCOC filter resistors.** A first-order RC with a 100 kHz
    corner at a loop gain near 60 needs about 100 us of RC: tens of pF with
    several Mohm of poly. The DCOC is an integrator (item 97) and hold boosts
    its tail (about 4 uA) while the lane wakes, in place of shorting filter
    resistors.
100. **The front end's real common mode at ff cost the LA 1 dB.** la_ac's
    followers give the LA 0.93 to 0.94 V at ff (0.35 V at ss), where ideal
    sources at 0.86 V had stood: S1's tail keeps 0.4 V at 1.98 V and S1 reads
    -1.5 dB at ff_hot. The gain stages' loads went from 3.5 to 3.6 kohm with
    the constant-gm loop to keep 3.5 dB over the 34 dB row there.
101. **The LA's noise misses its 0.3 mVrms budget** (row `la_noise`, design
    review R14). Built: 0.392 mVrms at tt, 0.317 (ss_cold), 0.421 (ss_hot),
    0.441 (ff_cold), 0.601 (ff_hot) (la_noise, 10 kHz to 1 GHz, with the
    DCOC of items 102 to 105; 0.386 to 0.593 before them). At tt S1 is
    35 % of the noise power (0.23 mVrms), S2's pair 32 %, the followers and
    their sources 26 %. Three attempts: (1) followers with resistor-loaded
    stages: 0.32 to 0.35 mVrms at tt; (2) a folded common-gate stage at S1's
    loads in place of the followers: 0.30 to 0.32 mVrms at tt, but the upper
    -3 dB fell to 0.6 to 1.0 GHz and the stage's bias (a replica) lost the
    ss corners' headroom; (3) S2's pair three times wider (18/0.15): 0.356
    mVrms at tt, the upper -3 dB 1.07 GHz at ss_hot, under the 1.2 GHz row.
    With S1 fixed at a gain of 1 and its own 0.23 mVrms, what follows has
    0.19 mVrms to share at tt, and less where S1's gain is lower (ff_hot).
    The row stays unmet in `signoff/pending` with its best figure; the
    lane's sensitivity carries the LA's noise (row `lane_sensitivity`).

102. **The DCOC ran out of range at ss_cold.** With a 100 uA tail (MTd
    27/0.5) and 5 kohm of degeneration the pair could not steer the current
    that S1 needs against 60 mV at its input (about 1 mS x 60 mV, more at
    ss_cold), and its tail left saturation as one side took it all (the failing
    figure was not recorded). Fix:
    MTd 40/0.5 (about 140 uA), Rsd 1.5 kohm, the pair at L 0.35 with its body
    on its sources, and vref lowered to 0.49 to 0.57 V (MNvr lvt 16/1) for
    the tail's headroom: the residual at +-60 mV is 0.02 mV at tt
    (dcoc_step, row 1 mV).
103. **The quarter divider multiplied the integrator's offset by four at
    la_out.** The DCOC nulls the integrator's input, so the divider's ratio
    and the integrator pair's offset set la_out's dark residual (the failing
    figure was not recorded). Fix: a half
    divider (four 1/2000 poly arms, W 1 for the ratio's match) and the
    integrator pair 8/4 with its mirror 4/8 (W x L 32); the integrator's tail
    falls to about 14 nA (MPu 21/8) with the larger divider ratio: the low
    corner is 6.7 (ff_hot) to 38 kHz (ss_cold) (la_ac, row 100 kHz).
104. **vref carried the output back into S1.** Without decoupling, MPd2's
    gate-drain capacitance coupled la_on into vref (a node of some kohm), and
    the DCOC pair fed it into S1's loads: la_ac's upper -3 dB was 1.34 GHz at
    ss_hot. Fix: dcMCvr, a 3.5 pF PMOS gate capacitor from vref to vdd: 1.50
    GHz (la_ac, schematic).
105. **The DCOC woke from vss.** pd holds vc at vss, so at wake the
    integrator had to slew vc across its range before it could cancel the
    offset (the failing figure was not recorded). Fix: while hold1 is high (pd and the first 2.4 to 3.6 us after it
    falls) dcMSpre holds vc at vref, so the loop wakes balanced; the boost
    (MSb) is graded by the ramp tdel rather than switched, so that no step is
    left as it ends: lane_wake 5.6 us at tt (row 20 us).
106. **A fixed sink at xo gave the converter a one-sided offset.** MNoff (30
    uA out of xo) held dout low in the dark but took its offset from the
    rising drive alone, so the rising and falling edges of dout differed
    (the failing figure was not recorded). Fix: the offset is the pair's width ratio (MNca a sixth of MNcb), with
    MPxo 1.35 times MPca to match the drives at full swing; MNcc and MNxo at
    L 0.25, since at L 0.15 their drain-voltage error moved the trip point by
    about 20 mV at ff.
107. **la_out's common mode followed the corners.** A fixed tail and Rcm put
    the outputs' common mode where the corner's poly and threshold left it,
    and the converter's pair and the DCOC divider need 1.0 to 1.3 V (the
    failing figure was not recorded). Fix: a
    loop (cvMa to cvDx) sets the output tail so that the common mode is 0.637
    vdd (1.147 V at tt, lane_pdown), and the swing is then a ratio of poly,
    R9 over Rcm: 404 mV at tt (lane_eye, row 300 to 500 mV).
108. **The lane's DC sweeps took a homotopy at every point.** A DC sweep
    with the LA in the circuit failed Newton's method from the previous
    point and went through gmin stepping at each one (3 s a point in the
    lane, 0.5 s with the LA alone); lane_wake took 9 to 15 minutes a corner
    and dcoc_step 2 to 5 (eight runs at once). Removing single blocks of the LA (the converter,
    the DCOC, the hold delay, the common-mode loop, the bias) did not cure
    it; the DCOC and the common-mode loop together did, which was not kept
    (it is the design). Fix in the benches: the LA's DC gain is read from
    slow transient ramps of the same source (2 us, quasi-static for an LA of
    over 1 GHz with the DCOC off): lane_wake 55 s at tt with A0 219.4
    against 218.4 from the sweeps, dcoc_step 33 s with A0 219.9 against
    219.0 and the residual unchanged to 0.1 uV. With 2 ns steps in the
    ramps and 20 ns in lane_wake's 40 us wake, lane_wake takes 39 s at tt
    and reads 5.638 us against 5.625 us at 5 ns; dcoc_step 29 s, its
    figures unchanged.
109. **The lane trim's session took about 65 s at ss_cold** (two at once,
    130 s), 60 sessions a CI run. The 7.5 uA eye (two settling periods and one measured, 20 ps
    steps) was most of it, and each operating point took about 3.8 s of gmin
    stepping. Fix: source stepping in the session's deck (`.option
    gminsteps=0`, about 1 s an operating point, la_out the same to seven
    digits at ss_cold with cal high and low), the eye's window 16 bits after
    the operating point at the average current (windows from 8, 16, 32 and
    127 bits gave dout's opening within 0.002 UI at each corner, lane_eye
    at 7.5 uA) and 50 ps steps (0.001 UI from 20 ps at tt; 70 ps moved it
    0.014 UI for 15 % less time, 100 ps 0.02 UI): 27 s a session at
    ss_cold, one at a time. lane_eye and lane_power take the same 16-bit
    window (lane_eye keeps 20 ps steps for dout's edges, which read 19 ps
    slow at 50 ps), the lane's other benches the same source stepping, and
    lane_pdown 10 ns steps for its level averages. The spec check of the
    sign-off run took 710 s with these lane benches before the last three
    of these changes (`signoff run ... --only spec`), against 134 s for
    the front end alone.
110. **The trim's eye measurement refused its own file.** The waveform was
    written from exactly one UI before the window, and the first sample fell
    a rounding above it ("the measurement needs 1.008e-07 ..."). Fix: the
    file starts two UI before the window.
111. **A bump in the LA's gain at ss_cold.** The model's two-pole fit of the
    LA (cal high) met a gain about 0.6 dB above its fit near 58 MHz at
    ss_cold, in the design before items 102 to 105: the DCOC's path that
    cal leaves, through MScal into vref and the DCOC pair into S1's loads.
    With vref decoupled (item 104) the same curve is flat within 0.25 dB
    (52.52 to 52.77 dB from 1 to 300 MHz, la_ac's circuit at ss_cold, cal
    high, an ac run of its deck written out) and the model meets the
    transistors within 0.035 dB at 100 MHz (lane_model, row 0.5 dB).
112. **Two supply crossings cost the LA its gain; listed, not mended**
    (`make lane-crossings`, la_ac on the LA schematic, 2026-12-23, outside
    CI). vdd 1.62 V with vdd_la 1.98 V (ss_cold, ss_hot): met, 56.9 to 59.0
    dB, 1.64 GHz or more, low corner 48.7 kHz at most. vdd 1.98 V with
    vdd_la 1.62 V (ff_cold, ff_hot): 25.9 and 29.5 dB against the 34 dB row
    (f_hi 2.07 GHz): the front end's outputs sit at 0.93 V, and S1's PMOS
    tail, from 1.62 V, keeps 0.05 V (t1 at 1.574 V, ff_cold) and leaves
    saturation, so S1's current and gain fall. S1 is la_input's stage by
    the plan, the front end's rows were signed off into it, and its tail
    can't be given headroom without moving the front end's common mode; so
    the lane's supplies must not differ by that much: the datasheet asks
    for vdd_la within 0.1 V of vdd (the sign-off corners run them equal).
    ff, 1.62 V, 100 C on both (a crossing of the process and the supply):
    31.3 dB, f_hi 2.07 GHz: the followers give S2 0.79 V and its tail keeps
    0.20 V (t2), out of saturation at the fast, hot corner. A larger level
    shift would take it, at a cost in S2's headroom at ss_cold; not made in
    this landing, so the gain at that crossing stands at 31.3 dB and is
    listed in the datasheet's limits.

## Notes moved from the sources' openings

`model/__init__.py`: model/zt.py holds the equations, model/runner.py the
block runs and model/bench.py the command bench `model` (`python3 -m model`).

`model/zt.py`: nothing in it runs a simulator; model/runner.py hands it
arrays. The core's two poles are taken with the high-pass flat (above 10 MHz
it is 1 to within f_l/f, under 1e-3), and the quadratic is kept as it is, a
complex pair when the core peaks (Q above 1/2). The follower's pole is the
one pole that gives its droop at the core's f3, not its own -3 dB point (near
9 GHz at tt): it droops 0.28 dB by 1.4 GHz, five times what a pole at 9 GHz
gives, and that droop is what the front end's bandwidth feels (items 51 to 53
give the rest).

`model/bench.py`: the PRBS15 eye and `wander_mv` answer the lesser finding
of the Design review of the rx_frontend plan on slow rectification at RB's
terminals as far as a linear model can; the transistors' own figures
(zt_tr_db, f_hi_tr_mhz) are printed for the record, every other figure is
the model's or compares the two.

`model/runner.py`: each block run takes its circuit from the bench deck that
defines it (benches/core_ac.sp, buffer_ac.sp, ac.sp, noise.sp): the lines
between the title and `.control`, less the comments, the kit's `.lib` call
and the supply's `vdd=` (the corner's header sets both). The model is so
fitted to the circuits that the sign-off benches run; only the control
section is its own. A result file that is missing, empty, garbled,
non-finite or short of the asked band fails the run; nothing is kept between
runs.

`trim/__init__.py`: trim/search.py holds the search, trim/session.py the
ngspice pipe session and trim/frontend.py the circuit's deck; `python3 -m
trim` is the command bench `trim`.

`trim/__main__.py`: it runs only as a sign-off command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), whose environment carries
the init file that the figures need (item 42). The lit offsets are printed
for the datasheet and have no row.

`trim/frontend.py`: the trim pins and the photocurrent are deck parameters,
so one session serves a whole corner and mismatch sample, and the sample
keeps its mismatch through every reading. The deck is the whole-circuit
benches' fixture (benchlib/frontend.spice), so the trim reads the circuit
that `dark` reads.

`trim/search.py`: pure Python behind `read(sign, magnitude)`, so the tests
drive it with stand-ins. The DAC's sign and the code's layout (s * 32 + m)
follow the Design review of the rx_frontend plan, R2; the last comparison is
clamped at full scale and never crosses the sign bit (R7).

`trim/session.py`: one `ngspice -p` session per mismatch sample, each
reading a parameter change, a reset and an operating point (Design review of
the rx_frontend plan, R5). A transient operating point fails the reading:
ngspice falls back to one when gmin and source stepping fail, and it can
leave a state that is no DC solution. The session has no time limit of its
own; the sign-off run that calls it bounds its time.

`rtl/trim_reg.sv`: the six pins are static; the tester loads a code once, so
nothing here switches during an analog run, and reset gives code 0, no trim
current.

`tb/trim_reg_tb.sv`: the bench checks trim against a reference model of its
own and, after each reset, every output bit against its reset value (Design
review of the rx_frontend plan, R4), with `!==`, so that an X or Z fails.
Reset is asserted between clock edges and checked before any edge, which
catches a reset made synchronous.

`tb/trim_reg_reset_tb.sv`: during reset, load and code are left undriven
(code floats as Z, load is an uninitialised X) while the clock runs: a fair
tester gives them no value yet. A known wrong reset value is no unknown, so
this test catches X and Z only; the self-checking bench catches a wrong
constant.

`tb/run_logic.sh`: it refuses a run that can't compile, can't find Icarus,
stops before its end or prints a missing or garbled figure line, so that a
broken bench never passes as 0 failures.

`tools/ds_table.py`: `python3 tools/ds_table.py --out
doc/datasheet_table.rst VALUES.csv ...` reads the values.csv files of
`signoff sim` and, for each row's limit, unit, words, corners, samples and
conditions, signoff/rx_frontend.toml with the file it includes. A row with
no value, a value of a row the configuration does not know or a value that
is not a finite number fails the table rather than leaving a gap.

`tools/nf_mismatch.py`: the kit's threshold mismatch of
sky130_fd_pr__nfet_01v8 (libs.tech/combined/continuous/models_fet.spice) is
dVth = sw_mm_vth0 AGAUSS(0, 1) / sqrt(l w mult) (0.008*8/l + 0.992)
(0.035*7/w + 0.965) (0.001*56/(w l) + 0.999), with w the device's whole
width. The check puts N copies of M1 (95/0.25, 19 fingers) and M2
(110/0.17, 22 fingers), each as one device and as one-finger devices in
parallel, side by side in one deck. Run: `python3 tools/nf_mismatch.py
[--copies N] [--seed S] [--work DIR]` (ngspice and $PDK_ROOT; `make
nf-mismatch`); item 44 gives its result.

`tools/plot_eye.py`: `plot_eye.py --out doc/eye_tt.png LABEL=eye.txt ...`
folds each eye bench waveform's third pattern period over two bit periods,
centred on the delay that benches/eye.py finds, with the opening in each
panel's title (`make eye`).

`tools/plot_layout.py`: `plot_layout.py --gds GDS --lyp LAYERS.lyp --out
PNG` runs under a Python with the klayout module ($PYTHON_EXE) and fails on
a GDS with no single top cell or nothing to draw (`make layout-plot`, `make
flow-plot`).

`tools/plot_model.py`: `plot_model.py --run DIR --corner tt --outdir doc`
reads the `model` bench's zt_curves.txt, noise_density.txt and
eye_traces.txt from one corner's run folder and writes
zt_model_<corner>.png, noise_density.png and eye_prbs15.png (`make
model-plots`); a missing or short file stops it.

`tools/plot_trim.py`: `plot_trim.py --out doc/offset_trim.png trim.csv ...`
reads the `trim` bench's trim.csv of each corner and sample (`make
trim-plots`); a file without raw_mv or one of trimmed_0u_mv to
trimmed_300u_mv, or a value that is not finite, stops the plot.

`tools/plot_zt.py`: `plot_zt.py --out doc/zt_corners.png LABEL=zt.txt ...`
plots the ac bench's zt_*.txt (ngspice wrdata of db(v(outp) - v(outn)) for
a unit photocurrent) on the axes every |Zt| plot shares (`make plots`).

`tools/prbs15.py`: `python3 tools/prbs15.py [OUTDIR]` writes
tests/cases/prbs15.txt, a '#' line and then the 32767 bits on one line; the
model builds its optical waveform from these bits with the PRBS7 bench's
edges (tools/prbs7.py's pwl_points).

`tools/prbs7.py`: `python3 tools/prbs7.py [OUTDIR]` writes
tests/cases/prbs7.txt (the 127 bits) and prbs7_pwl.spice, the normalised
optical pattern as a PWL source `Vpat pat 0` at 1.25 Gb/s with linear 80 ps
20-80 % edges (133.3 ps 0-100 %) centred on the bit boundaries, repeating
(r=0).

`benches/eye.py`: the eye deck writes v(outp,outn) over three pattern
periods and a few bits; the first two settle and the third is measured.
More light raises v(outp,outn), so a '1' must sample high and an inverted
output reads as a closed eye. A missing, short or unparsable waveform, a
pattern that isn't 0s and 1s or a non-finite sample exits non-zero with no
figure.

`tests/test_bench_decks.py`: the ac, noise and dac_steps benches' control
sections run unchanged in ngspice on stand-ins (ideal elements in place of
rx_frontend, the photodiode and the LA) whose transimpedance, noise or trim
steps are known.

`tests/test_cc_pattern.py`: layout/cc_pattern.tcl under tclsh: counts,
mirror symmetry, centroids, dummies and refusal of a garbled count.

`tests/test_dac_mono.py`: dac_mono's control section runs unchanged on ideal
DACs that set dp and dn from the six trim pins, in place of trim_dac, its
loads and its reference diode.

`tests/test_eye.py`: benches/eye.py measures synthetic NRZ waveforms whose
opening is known.

`tests/test_flow_reports.py`: flow/reports.tcl under tclsh: a known timing
report gives its numbers, the worst of two corners is found in both orders,
the route's violations are counted from the DRC report and the metrics, and
a missing, garbled or disagreeing report raises.

`tests/test_logic.py`: tb/run_logic.sh on the product RTL and on mutants
that each must be caught by the right figure, and its refusal of a run that
can't compile, can't find Icarus or stops early; flow/run_flow.tcl must
refuse to start without the flow or openroad.

`tests/test_model.py`: model/zt.py's equations and model/bench.py's PRBS eye
on synthetic data whose answers are known.

`tests/test_model_runner.py`: a stand-in `ngspice` (a small Python script
first on PATH) writes results whose model is known; one test runs the real
ngspice on an RC to pin down the wrdata format that the reader expects.

`tests/test_trim.py`: the search on stand-ins whose offset and LSB are known
(StandIn), and the session on a fake pipe and on tiny real decks.
