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
    cheap, left.
