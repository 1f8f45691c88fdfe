Review table
============

Each finding of the design review of the plan ("Design review of the
rx_frontend plan", sections Serious findings and Lesser findings), of the
second review of the plan, and of the review of the first landing, with the
failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its state. A state names the run that gave it and says
whether its figures come from the schematic or the extracted layout;
"planned" means that the part it guards is not built yet and the finding
stands in ``signoff/pending``.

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
       ``follower_gain`` on ``buffer_ac``
     - see the README's table
   * - R2
     - ss_cold and ss_hot mismatch samples in the dark: a one-sign
       systematic offset of +35 to +75 mV, random sigma about 21 mV with 1:10
       mirrors; the search saturates
     - serious
     - vcas sets Vds2 - Vgs3 = Vds1 - Vgs0; ib1 and ib2 see matched drains;
       mirrors near 1:5; LSB 4.5 mV typical, range >= 140 mV each sign
     - ``dark`` prints the untrimmed offset at every corner; ``feed_match``
       on ``bias_op``; ``trim_lsb``, ``trim_range`` on ``dac_steps``;
       ``trim.raw_mv`` over the samples comes with the trim procedure
     - see the README's table
   * - R3
     - ss_cold in the dark: an NMOS RB1 replica needs 1.84 V against 1.62 V
     - serious
     - RB1 a pfet in its own n-well on g0; each replica's current returns to
       its diode node; RB1 and RB2 not interdigitated
     - rows ``headroom_irb1``, ``headroom_irb2`` on ``dark``; ``f_lo`` on
       ``ac``
     - see the README's table
   * - R4
     - the planted logic fault (a wrong reset constant) could not fail its
       row
     - serious
     - plant the sign bit left out of the reset branch
     - the logic ``[[fault]]``
     - planned: comes with trim_reg (``fault_logic``)
   * - R5
     - the trim search as 480 separate launches would take 15 to 20 minutes
       of CI
     - serious
     - one ngspice session per sample
     - CI's wall time in the README
     - planned: comes with the trim procedure
   * - R6
     - the output common-mode window (0.35 to 0.7 V) disagreed with the
       stack (0.3 to 1.05 V)
     - serious
     - I1 0.6 +- 0.05 mA; window 0.3 to 1.05 V; tail and la_input at both
       ends
     - rows ``out_common_mode`` on ``ac``, ``headroom_tail`` on ``dark``
     - see the README's table
   * - R7
     - the one-LSB comparison wrapped at full scale (code 32)
     - serious
     - the comparison is clamped at full scale and never crosses the sign
     - a trim test with known offsets beyond full scale, both signs
     - planned: comes with the trim procedure (``trim_procedure``)
   * - lesser 1
     - noise undercounted: about 0.75 to 0.85 uArms typical
     - lesser
     - noise terms from ``.noise``
     - row ``noise`` on ``noise`` (30 and 300 uA, code 0 and both
       full-scale codes)
     - see the README's table
   * - lesser 2
     - the offset moves with light (V(in) rises about 0.12 V at 300 uA)
     - lesser
     - the datasheet shows offset against average photocurrent
     - the datasheet
     - planned: comes with the datasheet
   * - lesser 3
     - signal at RB's terminals rectifies slowly (>= 1 us)
     - lesser
     - the model's long-run eye
     - the model
     - planned: comes with the model
   * - second review, case 1
     - gain, bandwidth and noise were never held at 300 uA
     - serious
     - ``ac`` and ``noise`` at 30 and 300 uA, mismatch samples included;
       headroom at 300 uA, with ib1's source
     - rows ``zt``, ``zt_mismatch``, ``bw_hi``, ``f_lo``, ``noise``,
       ``headroom_*``
     - see the README's table
