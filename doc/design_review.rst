Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the requirements
and the plan and worked concrete cases by hand and in small models. A second reading of the plan added
cases S1 and S2. Each finding is listed with the change it caused and the bench that now covers it.
Figures named here are in the README's results table, which names the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair has no headroom at the planned common modes on 1.71 V at -40 C, and NFET
       pairs fed 0.7 V have no tail headroom.
     - critical
     - NFET input pairs everywhere, preamplifier common mode 1.1 V, comparator inputs at vcm = 1.1 V.
     - ``preamp_ac.headroom_mv``, ``postamp_dc.headroom_mv`` at every corner.
   * - R2
     - An offset U_off = alpha I_tail / gm under a constant-gm bias scales by 0.65 to 1.39 over corners
       while B stays put, giving up to 172 ps of walk from that term alone.
     - major
     - U_off is made in the first stage of ``tcomp`` from its own bias current.
     - ``tcomp_ramp`` (b_ns, u_off_mv) and ``channel.walk_ps`` at slow and fast.
   * - R3
     - The AC coupling holds about 7 % of each pulse and releases it over 0.5 us, so a faint pulse after
       a strong one arms on the tail, and a late ``clear`` re-arms on the negative lobe.
     - critical
     - ``clear`` raises ``eq``, which also equalizes the coupling. ``arm_gate`` closes its window about
       150 ns after arming. Every bench shot starts from the operating point.
     - ``hazards.false_edges``, ``channel.correct_shots``.
   * - R4
     - The op-amp input swings 70 to 90 mV on a 60 uA edge, beyond a square-law pair's linear range,
       moving the strong pulse's crossing 300 ps late, and a constant-gm tail falls at -40 C.
     - critical
     - Degenerated input pair with at least 0.3 V of linear range, GBW of at least 100 MHz at slow, and a
       preamplifier tail from the bias output that holds at -40 C.
     - ``channel.linear_walk_ps`` at every corner.
   * - R5
     - The post amplifier cannot reach 8 nV/rtHz on its power, and the lattice and coupling noise had
       been left out.
     - major
     - The noise row is taken at the post amplifier outputs with the lattice as load, with the post
       amplifier's bandwidth held to 25 to 35 MHz.
     - ``noise.input_noise_pa`` with contributions by device.
   * - R6
     - A 40 kOhm, 2 pF lattice loads the post amplifier and cuts its gain at 10 MHz by 11 %, which a DC
       sweep does not show.
     - major
     - Lattice of 80 kOhm and 1 pF. Gain is taken from ``.ac`` at 5 MHz with the lattice attached.
     - ``postamp_dc.gain``.
   * - R7
     - With peaking and high resistors the strong pulse swings each comparator input up to 0.34 V.
     - minor
     - Post amplifier linear to 0.95 V differential, comparators without output reversal over vcm
       +-0.35 V, and a 75 uA overload shot.
     - ``tcomp_ramp.reversals``, ``hazards.overload_edges``.
   * - R8
     - Shots spaced in one run, as the coupling's memory would need, cost 2.5 times the CPU plan.
     - major
     - Every shot is its own run from the operating point.
     - The CI time table in the README.
   * - R9
     - A bias-derived equalize time reaches 1.55 us at slow.
     - minor
     - T_eq from a kit RC (res_high_po and cap_mim_m3_1) in ``wake_timer``.
     - ``wake.wake_up_us`` at slow and fast.
   * - R10
     - With the arming window, a later ``tim`` edge clocks a 0 into ``out``, and a comparator glitch
       while the bias starts could set ``out``.
     - major
     - ``out`` holds once set (D = armed OR out), and both flops are held reset while ``eq`` is high.
     - ``hazards.false_edges`` and ``wake``, whose measurement fails a shot where ``out`` is high
       before the pulse.
   * - S1
     - While ``eq`` is high the coupling capacitor's lattice side charges through the lattice resistor
       with R (C + Cc) = 240 ns, so a 100 ns ``clear`` keeps about half of the previous pulse's memory
       and a 6 uA shot after a cleared 60 uA shot comes about 1 ns late.
     - major
     - ``ac_couple`` also shorts its two inputs while ``eq`` is high, which empties the differential
       memory at once.
     - ``hazards.memory_shift_ps`` (6 uA after a cleared 60 uA shot against a fresh 6 uA shot).
   * - S2
     - At 1.71 V and -40 C the post amplifier's first pair loses its tail at full swing from a 1.0 V
       common mode, so the 2 % linearity row cannot be met.
     - major
     - Preamplifier common mode raised to 1.1 V, and the post amplifier's first pair sized for headroom
       at both ends of the swing.
     - ``postamp_dc.headroom_mv`` (at rest and at both ends of the swing), ``postamp_dc.linearity_error_pct``.
