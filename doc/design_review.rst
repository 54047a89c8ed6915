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
     - ``ac_couple`` first shorted its two inputs while ``eq`` was high. That short broke timing under
       ambient light (D12), so it now bypasses each lattice resistor instead, which settles the lattice
       side in tens of ns.
     - ``hazards.memory_shift_ps`` (6 uA after a cleared 60 uA shot against a fresh 6 uA shot).
   * - S2
     - At 1.71 V and -40 C the post amplifier's first pair loses its tail at full swing from a 1.0 V
       common mode, so the 2 % linearity row cannot be met.
     - major
     - Preamplifier common mode raised to 1.1 V, and the post amplifier's first pair sized for headroom
       at both ends of the swing.
     - ``postamp_dc.headroom_mv`` (at rest and at both ends of the swing), ``postamp_dc.linearity_error_pct``.

Review of the first channel
---------------------------

The first whole channel was read as at a design review (netlists, benches, waveforms and a clean-clone CI
run), and its own benches were run at seven crossed corners. The findings and their fixes follow. Figures
of the rows named here are in the README's results table, which names the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Input-referred noise 8.4 pA/rtHz against 3. Each split tail of the post amplifier's first pair
       sends its noise through half the degeneration resistor, differentially.
     - critical
     - A single tail at the midpoint of split degeneration resistors was planned and reviewed (P1 to
       P7 below) and dropped, because it cannot hold 2 % linearity at 1.71 V and cannot close the noise
       row within 11 mW. The split tails stay, with the noise that could be had without breaking
       another row. The row stays pending with its best figure and the attempts in the design notes.
     - ``noise.input_noise_pa`` (pending), with the preamplifier's and the post amplifier's shares
       printed beside it.
   * - D2
     - ``tcomp``'s 16/0.2 um first pair gives about 3.5 mV of offset sigma, and the worst mismatch sample
       walks 1004 ps.
     - critical
     - Larger input pairs, B, t_dmin and U_off refitted.
     - ``detector_mc.walk_ps`` over 30 samples, ``comp_offset`` rows over 30 samples.
   * - D3
     - ``acomp``'s offset lets 8 of 30 mismatch samples miss the 6 uA shot's first lobe.
     - critical
     - Larger input pairs and loads with the arming speed kept at slow, and an offset bench.
     - ``comp_offset`` rows over 30 samples, ``detector_mc.walk_ps``.
   * - D4
     - Ideal 0 V and 0 A probe sources inside ``preamp`` opened its loops.
     - major
     - The op-amp outputs have their own pins (``oap``, ``oan``), joined to ``outp``, ``outn`` one
       level up, and the probes sit in the testbench between them.
     - ``preamp_loop`` (both phase margins), LVS of the drawn core.
   * - D5
     - Poly resistors at widths and MIM capacitors at sizes that Magic's generator does not draw.
     - major
     - Every res_high_po at 0.35, 0.69, 1.41, 2.85 or 5.73 um with its length set from the kit model,
       and every MIM capacitor as units of at most 30 um a side, written as separate instances.
     - LVS of the drawn preamplifier, and the rows of every block, rerun.
   * - D6
     - ``en`` falling during a shot: ``tcomp`` parks ``tim`` high in power-down before ``eq`` reaches
       ``arm_gate``, so an armed window clocked ``out`` high about 3 ns after ``en`` fell.
     - major
     - The wake timer's ``eq`` gate also takes ``pd``, so both flops are reset within three gates of
       ``en`` falling.
     - ``hazards.false_edges`` (case ``en_fall``: ``en`` low 20 ns into a 60 uA pulse).
   * - D7
     - ``bias_start`` passed a bias that never starts, because each output was compared only with its own
       final value.
     - major
     - Every output must also end in its window (5 to 20 uA, ``vcm`` 0.58 to 0.64 vdd).
     - ``bias_start.startup_us`` and the planted fault ``bias_startup_drain``, which it catches.
   * - D8
     - ``overload_edges`` could only read 0 or 1, so an edge on the wrong lobe still counted.
     - minor
     - The overload shot's delay is compared with a 60 uA shot's.
     - ``hazards.overload_shift_ps`` (at most 1000 ps, against a wrong-lobe error of 20 ns or more).
   * - D9
     - ``tcomp_ramp`` held the comparator common mode at 1.1 V instead of the bias's own ``vcm``.
     - minor
     - The bench takes ``vcm`` from the bias and sweeps +-0.35 V about it.
     - ``tcomp_ramp`` rows at every corner.
   * - D10
     - Matched devices written with ``mult=`` share one mismatch draw.
     - minor
     - Fingers or separate instances in every cell.
     - ``comp_offset`` and ``detector_mc`` mismatch runs.
   * - D11
     - CI took 148 CPU minutes on an 8-core machine, 85 of them in ``detector_mc``.
     - major
     - Shots start 210 ns after ``clear`` and records end at 580 ns, with step limits of 0.2 ns (channel,
       timed hazard shots), 0.5 ns (ambient) and 1 ns (mismatch, wake, the long hazard runs), checked
       against 0.1 ns at tt, and a wake grid that jumps from 1.4 to 2.0 us.
     - The CI table in the README, with the ratio to the first channel's run on the same machine.
   * - D12
     - A few uA of DC photodiode current moved the 6 uA shot by about 2 ns, because the equalize short
       forced the lattice output difference to zero.
     - major
     - Transmission gates bypass each lattice resistor while ``eq`` is high, so the coupling charges to
       the lattice's own DC. The short is gone. Reviewed before it was simulated (N1 to N4 below).
     - ``ambient.shift_ps``, ``ambient.walk_ps``, ``ambient.wake_shift_ps``, and
       ``hazards.memory_shift_ps`` for the memory case.
   * - D13
     - U_off stayed at 1.5 to 1.7 mV while B moved from 0.70 to 1.45 ns*sqrt(mV/ns) over corners.
     - major
     - U_off is derived from the quantity that sets B, by a longer load on one side of the first stage
       (3 %, and 1.6 % since the B reduction of D18).
     - ``tcomp_ramp.u_off_per_b`` at every corner, and at the crossed corners by hand.
   * - D14
     - A fresh machine needed ``pip install`` before ``make channel`` and ``make test``.
     - minor
     - Both targets install ``requirements.txt`` themselves.
     - The README's set-up, and CI on a clean clone with an empty HOME.

Review of the ambient-light change
----------------------------------

The bypass gates of D12 were reviewed from the specification and the changed plan alone, before any
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With resistors 14 % high, a 60 uA shot on 5 uA of DC current reaches about 0.89 V at the post
       amplifier output, beyond the 0.8 V of its linear range.
     - major
     - Checked at slow, where resistors are high, with the 60 uA shot on 5 uA in the ambient bench.
     - ``ambient.shift_ps`` and ``ambient.walk_ps`` at slow.
   * - N2
     - A limit on each shift alone lets walk with DC current grow to the zero-DC walk plus 200 ps.
     - major
     - A second row holds the walk over every DC level to the walk limit.
     - ``ambient.walk_ps`` (at most 200 ps).
   * - N3
     - The bypass gates' charge injection is about ten times the plan's figure and partly depends on the
       DC current, so a shot soon after ``clear`` falls can move by tens of ps.
     - minor
     - Every bench shot comes at least 200 ns after ``clear`` falls, and the README states that gap.
     - The shot timing of the channel, hazard and ambient benches.
   * - N4
     - Wake-up with ambient light already present was not run.
     - minor
     - A 20 uA shot on 5 uA of DC current 1.2 us after ``en`` rises, against the same shot settled.
     - ``ambient.wake_shift_ps``.

Review of the low-noise post amplifier plan
-------------------------------------------

A single tail at the midpoint of split degeneration resistors, with native nfet_05v0_nvt first-pair
devices, was planned for D1 and reviewed from the specification and the plan alone. The plan was not
built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Resistor values left out the kit's head resistance and length offset, which moved every tail and
       drain voltage of the plan.
     - major
     - Resistors sized from the kit model in the cell that was kept.
     - ``postamp_dc`` rows.
   * - P2
     - Body effect (gmb/gm 0.15 to 0.18) cut the chain gain to 1.0 to 1.1.
     - major
     - Not built.
     - None.
   * - P3
     - At 1.71 V and -40 C the chord error at 0.8 V out was 3.9 to 4.9 %, and 1 % in stage 2 needed a
       2.0 V stack.
     - critical
     - The plan was dropped, and the split tails stay.
     - ``postamp_dc.linearity_error_pct``.
   * - P4
     - Saturation allowances of 105 to 150 mV left the second pair and the tails in triode at the peak.
     - major
     - Not built.
     - None.
   * - P5
     - The first stage's input common-mode window was empty at the crossed corners.
     - major
     - Not built.
     - None.
   * - P6
     - The second pair's flicker noise (corner near 4 MHz) was undercounted by 2.8 times in power.
     - major
     - Not built.
     - None.
   * - P7
     - With the preamplifier at 2.44 to 2.59 pA/rtHz at fast, the post amplifier would need about
       9 nV/rtHz, which costs 8.3 mW and 13.4 mW for the channel.
     - critical
     - The input-noise row stays pending as out of reach with this specification's power limit.
     - ``noise.input_noise_pa`` (pending).

Review of the complete channel
------------------------------

The channel with its model, controller and drawn preamplifier core was run again on a clean clone with an
empty HOME, at the seven crossed corners and on hold-out cases, and its netlists, benches and model were
read. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D15
     - Input-referred noise 8.99, 8.55 and 9.55 pA/rtHz at tt, slow and fast: each split tail of the
       post amplifier refers its noise differentially (5.24 pA/rtHz from each first-pair tail at tt).
     - critical
     - Three plans with one tail at the centre of each pair's degeneration were reviewed (V1 to V3
       below), and the AC-coupled one was simulated on transistors: 2.99, 2.42 and 3.58 pA/rtHz, but a
       linearity error of 14.9 to 22.7 %, because at 1.71 V the second pair cannot have a swing
       fraction below about 0.8. The split tails stay, and the row stays pending as out of reach with
       its figure and the analysis in the design notes (Centre-tapped degeneration).
     - ``noise.input_noise_pa`` (pending), with the preamplifier's and the post amplifier's shares.
   * - D16
     - ``postamp_dc`` drove the post amplifier from an ideal 1.1 V, while the preamplifier gives about
       1.07 V at 1.71 V; there the linearity error was 2.37, 3.96 and 1.26 % at tt, slow and fast with
       15 to 21 mV of headroom.
     - critical
     - The bench drives the post amplifier from the extracted preamplifier with its photodiode and
       pads, and takes linearity and headroom from a slow triangle through both (``ariel.linearity``).
       The first pair is 180 um wide, which gives its low tail room at the real drive.
     - ``postamp_dc`` (gain, linearity at 1.71 V and -40 C, headroom) at tt, slow and fast;
       ``tests/test_linearity.py``.
   * - D17
     - The 6 uA shot's first lobe at the comparator inputs is 29.97, 35.22 and 25.30 mV at tt, slow and
       fast, against an arming trip of 20.05, 20.80 and 19.88 mV with ``thr`` at 20 mV: a margin of
       1.27 at fast.
     - major
     - A project row holds the lobe at 1.5 times the trip at every corner, measured in the channel
       bench against the channel's own arming comparator. The channel benches set ``thr`` 16 mV above
       ``vcm``, and the datasheet gives that setting as the largest that keeps 6 uA timed at every
       corner. The comparator benches keep 20 mV, because their rows hold the offset of the trip
       from the setting.
     - ``channel.lobe_margin`` (row ``arming_margin``), and the 1.5 uA shot of ``channel``.
   * - D18
     - Walk 178 ps of 200 at slow, with the lattice crossing alone moving 129 ps.
     - major
     - The post amplifier at the real drive (D16) brought walk at slow to 102 ps and the lattice
       crossing to 49 ps, and the crossing's shares were traced again at slow (design notes, Lattice
       crossing walk split by block). The timing comparator's later stages were made smaller and its
       U_off load step 1.6 % instead of 3 %, which took B from 1.63 to 0.92 ns*sqrt(mV/ns) at tt
       with U_off / B held at 1.29 to 1.33.
     - ``channel.walk_ps`` (at most 150 ps at every corner in the README's table),
       ``channel.linear_walk_ps``, ``tcomp_ramp`` (B, U_off, U_off / B), ``comp_offset``,
       ``detector_mc``.
   * - D19
     - The controller opened its listen window as soon as ``clear`` fell, while the channel needs the
       pulse 200 ns later.
     - minor
     - ``ariel_ctrl`` raises a laser trigger ``fire`` 11 periods (220 ns) after ``clear`` falls, for 2
       periods, and counts the window from it.
     - ``logic`` (trigger time, width and count, window from the trigger), reset test, ``flow``,
       ``sequence.trigger_after_clear_ns`` (row ``sequence_trigger_after_clear``).
   * - D20
     - The model's sigma_v left out the timing comparator's own noise, and an SNR of 20 belongs to a
       pulse below the arming threshold.
     - minor
     - The comparator's noise at its switching point is added in quadrature from a ``.noise`` of the
       comparator on the channel's own amplifiers, lattice and coupling; the jitter at 6 uA is printed
       beside the row's figure.
     - ``model.comparator_noise_mv``, ``model.jitter_6ua_ns``, ``tests/test_model.py``.
   * - D21
     - The ``tail_arm`` hazard counted edges only, so a missed 60 uA edge and a false arm on the 1.5 uA
       pulse passed.
     - minor
     - The edge must lie within 2 ns of the 60 uA shot's delay in the same bench, and any edge after
       the faint pulse counts as false.
     - ``hazards.false_edges``, ``tests/test_measure.py``.
   * - D22
     - The noise row of ``signoff/pending`` claimed a power figure that no run had shown.
     - minor
     - Every pending row states its measured figure and the run that made it.
     - ``signoff/pending``, printed by CI.
   * - D23
     - The drawn preamplifier's M3/M4 and CMFB pair are only mirror-placed.
     - minor
     - Not built: the preamplifier did not change, so its core was not drawn again. Common-centroid
       placement goes with the next drawing of the core.
     - None.

Review of the centre-tapped post amplifier plans
------------------------------------------------

For D15 three versions of a post amplifier with one tail at the centre of each pair's degeneration were
reviewed in turn, each from the specification and its plan alone, with single-device runs of the kit.
None was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - DC-coupled lvt pairs: kit lvt Vgs is 0.64 V at 0.45 mA at ss and -40 C, so under a 1.07 V input
       the centre node sits at 0.03 V; lvt followers shift 0.6 V, not 0.35 V; a diode-connected
       expansion pair saturates within 0.1 to 0.2 V, and the chain's error against the small-signal
       line is 7.35 %.
     - critical
     - The plan was dropped. The linearity measure was defined against the small-signal gain with
       tests of a known cubic.
     - ``tests/test_linearity.py``.
   * - V2
     - AC-coupled input and interstage: a pseudo-resistor of 3e12 to 3e14 ohm leaves the coupled nodes
       at gmin's level in every operating point; an nfet_01v8 second pair's flicker corner of 20 to
       100 MHz at 85 C adds 1.0 to 3.0 pA/rtHz; levels checked at -40 C only.
     - critical
     - Simulated with 2 MOhm res_high_po bias resistors, 20 pF couplings and lvt pairs (design notes):
       noise 2.99, 2.42 and 3.58 pA/rtHz, linearity error 14.9 to 22.7 %. Dropped.
     - Design notes, Centre-tapped degeneration.
   * - V3
     - Native first pair, DC-coupled: no level between the stages keeps both pairs saturated at 4 of 5
       corners, and the second pair's swing fraction of 0.87 compresses 9 to 11 % at 0.8 V out.
     - critical
     - Dropped; the split tails stay and the noise row stays pending.
     - ``noise.input_noise_pa`` (pending).
   * - V4
     - The linearity figure divided by an input near zero, where the preamplifier's offset or a delay
       between the records dominates.
     - major
     - Both records are taken about their levels at rest, aligned by their zero crossings on the
       falling ramp, and outputs below 10 mV are left out.
     - ``tests/test_linearity.py`` (rest offset, delay, cubic, inverted and short records).
   * - V5
     - No mismatch run on the post amplifier's headroom or linearity.
     - minor
     - Built as F6 below.
     - ``postamp_linearity_mismatch``, ``postamp_headroom_mismatch``.

Review of the channel with the post amplifier at its real drive
---------------------------------------------------------------

The channel with the post amplifier driven by the preamplifier and the smaller timing comparator was run
again on a clean clone with an empty HOME, at the seven crossed corners and on the hold-out cases, and its
changed cells, benches, controller and records were read. The noise row was accepted as out of reach, and
its three attempts are recorded under ``doc/attempts/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Two of the nine operating points of the arming-trip bisection at slow converged only through
       ngspice's transient fallback, which the bisection could not tell from a converged point.
     - minor
     - The trip is taken from a slow triangle of current into the comparator inputs (0 to 100 nA and back
       over 8 us), as the mean of the differentials where ``arm`` rises and falls. The channel's post
       script fails where the run's log shows any operating point reached through the fallback.
     - ``channel.lobe_margin`` (row ``arming_margin``) at every corner; ``tests/test_measure.py``
       (triangle records that never switch, switch twice, start high, lag, are swapped or garbled, and a
       log with a fallback).
   * - F2
     - Post amplifier linearity at each corner's own supply and temperature was 2.36 % at tt and 3.77 %
       at fast, and the headroom window stopped at 0.8 V while a 60 uA shot on 5 uA of ambient current
       peaks near 0.9 V at slow.
     - major
     - One attempt to hold 2 % at every corner's own conditions (more load drop, a wider second pair, gain
       moved into the first stage) broke headroom or made the error worse, and the cell was kept (design
       notes, Linearity at each corner's own supply and temperature). The headroom row is judged over
       0.9 V, and the triangle runs to 100 uA so that every corner reaches it.
     - ``postamp_dc`` rows ``postamp_linearity_own`` and ``postamp_headroom`` (both pending with their
       figures); corner-own figures in the datasheet.
   * - F3
     - The design notes' crossed-corner table of the whole channel came from an older commit.
     - minor
     - Replaced by a run at commit a9284eb, with the detector drawn, at all seven crossed corners; the
       misses there are listed in ``signoff/pending``.
     - Design notes, Crossed corners (the table names its run).
   * - F4
     - The README said that the ``sequence`` bench was not run with the trigger at slow and fast, which CI
       does.
     - minor
     - Sentence removed.
     - README.
   * - F5
     - The datasheet did not say how ``thr`` must be made, and a ``thr`` referred to a supply rail sees
       about 0.6 of any supply ripple as threshold error.
     - minor
     - The datasheet gives a divider from ``vdd`` to ``vcm`` and the threshold error of each way of making
       ``thr`` under ripple.
     - Datasheet, Operation.
   * - F6
     - No mismatch run of the post amplifier's linearity and headroom (V5).
     - minor
     - Two 30-sample rows on ``postamp_dc`` at tt, 1.71 V and -40 C, with mismatch in the post amplifier
       and in the extracted preamplifier. Both miss and are pending with their figures.
     - ``postamp_linearity_mismatch``, ``postamp_headroom_mismatch``.
   * - F7
     - ``make channel`` on a fresh clone stopped at once, because it did not draw the layout that it
       simulates.
     - major
     - ``make channel`` draws every layout, and ``.ci/run`` runs it on the fresh clone before anything
       else is built.
     - ``.ci/run``.
