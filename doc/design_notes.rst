Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that is now in
the circuit or the testbench.

Preamplifier
------------

Latched differential state
   The cascode drains were crossed between the two halves, which closed a positive feedback loop. Each
   cascode now drives the second stage of its own half.

Common-mode latch at low input
   With the input common mode low the input pair turns off, and the fixed fold current held both outputs
   low. The fixed fold source is now smaller than the folded-cascode load, and the CMFB supplies the rest
   of the fold current.

Output common mode at 1.5 V
   The CMFB had too little authority. The ratio of the CMFB-driven fold source to its diode and the CMFB
   tail current were raised.

CMFB pair in triode
   High-overdrive CMFB diodes pushed the CMFB pair and its tail out of saturation. The diodes, the fold
   source they drive and the CMFB pair are low-threshold devices.

No tail headroom at a 1.1 V input common mode
   With standard devices the PMOS cascode gate bias fell to 0.17 V and the input pair's tail had no room.
   The input pair and the PMOS cascodes are low-threshold devices.

Out-of-band op-amp noise
   The first cut gave 4.4 pA/rtHz from the preamplifier alone, mostly op-amp noise above the signal
   band, with the folded-cascode loads at 0.12 V overdrive the largest share. The loads got their own
   high-overdrive reference, the tail current was raised by 40 %, and the Miller and feedback capacitors
   were enlarged. The preamplifier alone now gives 2.0 pA/rtHz at typical.

Bias
----

Core starved by the mirror
   A pfet_01v8 mirror needs 1.26 V at 10 uA, which put the beta multiplier's source-degenerated device in
   triode. The core mirror is pfet_01v8_lvt.

Model check failure at slow
   A 0.42/20 um PFET start-up pull-up fails the model's parameter check (negative Pclm) at ss and -40 C.
   It is 0.42/10 um.

No flat current from a constant-gm mix
   A Vgs/R current derived from the constant-gm core moves with temperature the same way as the
   constant-gm current, so the two cannot be mixed into a flat one. ``ib_pre`` is the Vgs/R current alone
   (10.07, 9.91 and 10.55 uA at tt, slow and fast), and ``ib_post`` mixes 27 % constant-gm with 73 % Vgs/R
   so that its product with a res_high_po load holds within 2 to 4 %.

Slow vcm start-up
   With 49 kOhm of divider impedance ``vcm`` took 1.2 us to settle, because the lattice's common mode kicks
   it through the coupling capacitors while ``eq`` is high. The divider is 14 kOhm, which settles in about
   0.5 us.

Numerical ringing in the start-up bench
   The bias currents alternated by 7 % between time steps under trapezoidal integration. The bench uses
   Gear integration.

Post amplifier
--------------

Tail collapse at full swing
   A standard-threshold first pair lost its low tail at slow, where its gate falls to 0.77 V, and a
   low-threshold second pair went into triode on its high side at the end of the swing. The first pair is
   nfet_01v8_lvt with its body on its source (an isolated p-well in layout), the second pair is standard
   threshold, and the gain is split about 0.7 and 1.8.

Gain spread over corners
   A short, narrow second pair left a large 1/gm share in the degeneration, and the gain ranged from 0.98
   to 1.20 over corners. The second pair is wider and longer.

Degenerated tails spoil linearity
   Resistors under the tail sources cut their noise but removed the expansion from the tails' finite output
   resistance that was offsetting the pairs' compression, and linearity reached 2.7 % at ff, 1.71 V and
   -40 C. The tails are plain current sources.

Noise of the tail sources (open)
   The post amplifier's input-referred noise is about 52 nV/rtHz at 10 MHz against the 10 nV/rtHz budget,
   because each split tail's noise reaches the output differentially through the degeneration resistor.
   Tail degeneration (about 30 nV/rtHz), common-mode load steering (about 22 nV/rtHz) and resistor tails
   (about 26 nV/rtHz) each broke the gain, linearity or headroom rows. With the first stage's gain held to
   0.7 by headroom, the floor is estimated at 17 to 20 nV/rtHz on 3.2 mW even with noiseless tails, so the
   input noise row needs a change of architecture. It stays pending.

Timing comparator and arming comparator
---------------------------------------

First stage dead at the slow corner
   Diode-connected PFET loads set the first stage output at vdd - 1.05 V, which left the second stage's
   tail with 2 mV across it. The loads are res_high_po resistors with a 0.5 V drop.

Offset collapse at the slow corner
   The third stage's mirror balanced far from the output inverter's threshold, and that systematic offset
   cut U_off to 0.2 mV at slow. The output stage is now a PFET matched to the mirror, working against a
   current sink, so it switches where the third stage balances.

Third-stage pair in triode at the slow corner
   With an 8 um mirror the pair had 40 mV across it. The mirror is 24 um wide.

Static current in power-down
   Parking a single-ended node low while the pair's gates sat at vdd drew 100 to 140 uA through the mirror
   and the pair. That node and the mirror are parked high, and the output level in power-down is set by a
   separate switch (tcomp) or a NOR gate (acomp).

B too small for the offset range
   A faster variant had B of about 0.35 ns*sqrt(mV/ns), which would need U_off of about 0.5 mV, below the
   1 to 3 mV range. A third stage with L = 0.3 um raised B to about 1.1.

Timing comparator offset across mismatch
   The first pair (16/0.2 um) and second pair (8/0.15 um) gave about 3.5 mV of offset sigma, and each
   mV moves the 6 uA crossing by about 0.35 ns, so the detector's walk reached 1004 ps in one of 30
   mismatch samples. The first pair is 24/1 um and the second 16/0.5 um, which gives 0.98 mV sigma in
   ``comp_offset`` (30 samples at tt, -0.25 to 4.16 mV about the nominal 2.0 mV). A 32/1 um pair gave
   0.96 mV but loaded the lattice more, which cost as much slope as it saved offset.

Arming comparator offset against the faint pulse
   In the detector mismatch run, 8 of 30 samples gave no edge on the 6 uA shot. That shot's first lobe
   reached about 36 mV at the comparator inputs against a 22.7 mV trip point, and the arming
   comparator's 4/0.5 um pairs with 3/0.15 um diode loads and cross-coupled feedback left an offset
   sigma of 14 mV (``comp_offset``, 30 samples). Attempt 1 enlarged the input pairs to 16/1 um and the
   loads to 12/0.5 um (cross-coupled pair 7.2/0.5 um). The slower first stage then armed too late on
   the 6 uA shot at the slow corner, where the comparator's bias is 6.6 uA, and that shot gave no edge,
   so the change was taken back. The comparator is now a differential-difference first stage on
   res_high_po loads with no positive feedback, followed by a resistor-loaded second stage and a mirror
   stage as in ``tcomp``. The signal pair is 16/1 um and the reference pair 32/2 um, off the signal
   nodes. The trip point is 20.1 mV nominal (19.9 to 20.8 mV over the locked corners) with 1.29 mV
   sigma over 30 samples at tt. The same pairs gave 1.68 mV before the neutralizing devices below
   changed the order of the draws, so about 1.5 mV is the figure to design with. It arms 4 ns after the
   6 uA lobe crosses the threshold at the slow corner.

Faint lobe margin at the fast corner (open)
   The larger input pairs load the lattice through the coupling capacitors, and the 6 uA first lobe
   at the comparator inputs fell from 37 to 31 mV at tt and to 27 mV at fast. Against the 19.9 mV trip
   point at fast that leaves 4.6 sigma of a 1.5 mV offset, against 7 sigma at tt and about 9 sigma at
   slow. A 24/1 um signal pair gave 1.43 mV sigma but 50 fF more input capacitance, which left the same
   margin in sigma at fast.

Miller capacitance on the lattice
   With the larger first pairs the comparators' input capacitance changed between the linear and the
   saturated first stage, and the lattice's own crossing moved with amplitude: the lattice walk over
   six shots rose from 7.2 to 18.8 ps at tt and from 79 to 143 ps at slow, and the channel walk at
   slow reached 189 ps. Each first stage now carries cross-coupled neutralizing devices (gate on one
   input, source and drain on the opposite output, half the pair's width), which cancel the pair's
   gate-drain overlap. The lattice walk is 6.6 ps at tt and 97 ps at slow, and the input capacitance
   of both comparators together is 236 fF per input at tt.

U_off not tracking B
   U_off was 1.47 to 1.73 mV over the locked and crossed corners while B moved from 0.70 to 1.45
   ns*sqrt(mV/ns). B follows kT/q at a fixed current and falls as the current rises, and the
   constant-gm current moves by -35 % and +50 % at slow and fast. The comparator now mirrors its
   currents from a local Vgs/R reference (within 6 % over the locked corners), and U_off comes from a
   3 % longer load on one side of the first stage, so U_off = 0.03 I / gm of the input pair follows
   kT/q as B does. With the first stage's pole at o1 setting most of B, U_off / B is 1.22 to 1.28 over
   the locked corners. At the crossed corners it runs from 0.99 (ff, 85 C, res high) to 1.56 (ss,
   -40 C, res low), where the Vgs/R current moves by -23 % and +31 %.

Comparator walk at typical (open)
   With the slower first stage the comparator's delay follows B / sqrt(SR) closely, and the residual
   between the 6 uA and 60 uA slopes grows with B. The channel walk is 60 ps at tt and 149 ps at slow,
   against 13 and 40 ps with the first cut's comparators, so the walk row at typical (a stretch row) is
   missed. A second pair of 8/0.15 um flattens the ramp
   delays to 37 ps over 3 to 40 mV/ns at tt, but B then follows temperature again (0.78 to 1.56), and
   U_off / B ran from 1.17 to 1.80 over the locked corners.

Output level at a low input common mode
   With the inputs 0.35 V below vcm at ss, 1.71 V and -40 C, the arming comparator's signal pair
   lost its tail and the output stayed low for a 60 mV input. The tail mirrors run at half the current
   density, so their saturation voltage fits under the pair.

Comparator bench common mode
   ``tcomp_ramp`` held vcm and the input common mode at 1.1 V, while the bias gives 1.042 V at slow and
   1.152 V at fast. The inputs now sit on the bias's own ``vcm`` through 3 kOhm, and the reversal
   sweeps move them over vcm +-0.35 V.

Ramp start replaced by a dc value
   An ``alter`` of the ramp source's dc value made ngspice start the transient from that value instead
   of the ramp's first point. The dc runs use a separate source, and the ramp stays at zero for them.

Slow offset sweeps
   A 0.05 mV dc sweep through the comparators' switching points needed gmin stepping at a quarter of
   its points and took 90 CPU seconds. ``comp_offset`` and ``tcomp_ramp`` find each switching point by
   bisection of single operating points, in 9 s.

AC coupling
-----------

Memory after a short clear
   With only the comparator side tied to vcm, the coupling capacitor's lattice side charges through the
   lattice resistor with R (C + Cc) = 240 ns, so 100 ns of ``eq`` left 48 to 96 mV of a 0.5 V lobe. A
   third transmission gate shorts the coupling's two inputs while ``eq`` is high, which leaves 1 to 3 mV.

Testbenches
-----------

Timestep error in the delays
   With ngspice's default relative tolerance and a 0.1 ns step limit, single delays at typical moved by up
   to 60 ps against a run with reltol = 1e-4 and a 20 ps step limit, and walk read 21.6 ps against 13.4 ps.
   With reltol = 1e-4 and the 0.1 ns limit the delays agree with the fine run within 3 ps, and the run is
   faster, so every sign-off run uses reltol = 1e-4.

Equalize switches off at the slow corner
   The coupling's transmission gates were standard-threshold devices of 1 and 2 um. At 1.71 V and -40 C,
   with vcm at 1.04 V, neither conducts, so a 100 ns ``clear`` left 11 mV on the comparator inputs and a
   6 uA shot 1.2 us after a cleared 60 uA shot came 1.5 ns late. The switches are nfet_01v8_lvt 2/0.15 um
   and pfet_01v8_lvt 4/0.35 um, and the shift is below 1 ps at slow.

Shot selection in the detector mismatch bench
   A behavioural source selecting the recorded pulse with ``shot == 3`` never matched shots 3 and 6 after
   ``alterparam``, so those runs saw no input. The selection compares with a margin of 0.5.

Names that ngspice parses as expressions
   ``wrdata`` reads its arguments as expressions. A file name with a dot after a variable (``timed_$amp.txt``)
   is read as the variable ``amp.txt``, a path with a slash is read as a division, and a node named ``eq``
   is read as the equality operator. The records are written without an extension, in the run folder, and
   ``eq`` is probed as ``v(xdut.eq)`` only where it is part of a hierarchical name.

Faint pulse after a strong one
   The measurement first found pulses above 2 % of the record's largest pulse, which missed the 1.5 uA
   pulse after a 60 uA pulse in the hazards bench and crashed on an empty crossing list. Pulses are now
   found above 0.2 % of the largest, and each pulse's half-height crossing is searched back to the end of
   the pulse before it.

Simulator behaviour outside sign-off
   Scratch runs without signoff's ngspice settings (``ngbehavior=hsa``) gave about 8 % more comparator
   current and a 10 % different U_off, and some width and finger combinations failed model binning. Scratch
   decks use the same settings as the sign-off runs.
