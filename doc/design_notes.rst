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

Loop-break sources inside the cell
   ``preamp_loop`` opened the loop with 0 V and 0 A sources inside the cell, which put ideal elements
   into the block and cannot pass LVS. The op-amp outputs are now ports of their own (``oap``, ``oan``)
   beside ``outp`` and ``outn``. Every level and testbench above joins them, except ``preamp_loop``,
   which places its probe sources between them. The feedback network, the common-mode sense and the
   load all hang on ``outp`` and ``outn``, so the break opens the differential and the common-mode loop.

Resistor widths and capacitors that cannot be drawn
   Rf (1 um wide), Rz (2 um) and the common-mode sense resistors (1 um) had widths that Magic's
   generator does not draw, and Cc and Cf were single MIM plates of 46 and 32.5 um a side. Rf is now
   1.41 x 20.5 um, Rz 2.85 x 4.78 um and the sense resistors 0.69 x 103.15 um, each within 0.1 % of
   its old value in the kit's model. Cc is four and Cf two units of 23 x 23 um, written as separate
   instances.

Headroom at the crossed corners
   The least Vds - Vdsat was -65 mV at ff, 1.71 V, 85 C, res and cap low, -21 mV at ss, 1.71 V,
   -40 C, res and cap low, 29 mV at fs and 42 mV at ss, 1.71 V, 85 C. The PMOS cascode gate is taken
   from vdd, so the cascode takes the whole supply drop at 1.71 V, and the NMOS cascode reference
   (1.34 V at ss, -40 C with the high bias current of res low) left its PMOS feed in triode. The second
   stage is twice as wide, which holds the first stage output about 80 mV lower, the PMOS cascode is
   60 um wide, its gate diode is 1/1.9 um instead of 1/2.4 um, the NMOS cascode and its reference
   diode are low-threshold devices, the CMFB pair is 9 um wide and the input pair 30 um. The least
   headroom is now 73.2 mV (the input tail at ss, 1.71 V, -40 C, res low) over all ten corners.
   On the extracted core it is 81.4 mV at that corner, and the least common-mode phase margin over
   the crossed corners is 65.3 deg (ff, 1.71 V, 85 C, res and cap low).

Slower large-signal response after the headroom repair (open)
   The wider second stage and cascodes lowered the schematic's bandwidth at slow from 13.8 to 13.1 MHz
   and raised the lattice crossing walk at slow from 79.3 to 94.6 ps against the project's 40 ps. With
   the second stage at its old width the walk was 89.0 ps, and with the old input pair 100.9 ps, so no
   single change accounts for it. The row stays pending.

Lattice crossing walk split by block (open)
   Scratch runs at slow split the lattice crossing walk (``linear_walk``, 128.8 ps in the channel
   bench) by passing the recorded preamplifier and post amplifier outputs through an ideal all-pass
   lattice in Python. The preamplifier's output alone gives 9 ps, the post amplifier's output 59 ps (29 ps
   with its sizing before the crossed-corner repair), and the real lattice with the comparators attached
   113 ps, against 71 ps with ``tcomp`` replaced by a 20 fF load. The row therefore measures more than the
   preamplifier's large-signal share: the post amplifier's large-signal response and the timing
   comparator's amplitude-dependent input capacitance on the lattice nodes take most of it.

   Three attempts were run at slow on scratch netlists of commit ea231b6 (``signoff sim`` of a copy of
   the channel bench that also saves the preamplifier and post amplifier outputs), against 128.8 ps:

   ==========================================================  ==================  ====================
   attempt                                                     lattice walk (ps)   post amplifier part
   ==========================================================  ==================  ====================
   lattice at half impedance (two 1 pF units, 40 kOhm)         114.3               67.9 ps
   post amplifier with its sizing before the crossed corners   97.8                29.6 ps
   the same, and the timing comparator's first pair halved     84.3                27.3 ps
   ==========================================================  ==================  ====================

   None reaches 40 ps, and each undoes a repair that holds now (the crossed-corner headroom of the post
   amplifier, or the comparator's offset sigma), so none was kept. What is left with the smaller pair
   comes from the arming comparator's input capacitance, the kit resistors' and capacitors' own
   nonlinearity (about 20 ps against an ideal lattice in an earlier run) and the post amplifier. Closing
   the row needs the comparators isolated from the lattice nodes, which is a change of architecture.
   The row stays pending with its figure.

   With the post amplifier at the real drive (Post amplifier section) the same split was run again at
   slow on a scratch copy of the channel bench that saves the preamplifier and post amplifier outputs
   (``signoff sim`` at slow, ideal all-pass with tau fitted to 97 ns at 6 uA). The preamplifier's output
   gives 8.5 ps and the post amplifier's output 8.3 ps, so the post amplifier no longer adds to the
   spread, while the real lattice with the comparators attached gives 48.5 ps, its 60 uA crossing 97 ps
   early. What is left is the comparators' amplitude-dependent input capacitance on the lattice nodes
   and the kit resistors' and capacitors' own nonlinearity.

Interleaved gate contacts
   The generator contacts the gates of a multi-finger device from alternate sides when L is below
   0.26 um, so the second stage (L = 0.25 um) came out of extraction as three devices with floating
   gates. The second stage is 0.26 um long.

Late 60 uA shot at ff, 1.89 V, 85 C, res and cap high
   At this corner the whole channel timed the 60 uA shot 2.5 ns late (walk 1206 ps). The bias gives
   its least current there, so the output source M9 carried 187 uA and the fold cascodes 139 uA,
   while the 11.8 kOhm transimpedance asks for the largest swing (0.71 V differential). On the rising
   side of a 60 uA edge the first stage pulls its output down with the cascode current, and that
   current reaches the op-amp output through the Miller capacitors, so M9 must supply it on top of
   the feedback current and the load. About 50 uA was left over. The output fell behind, the input
   pair saw 100 mV, the fold node fp fell from 1.29 to 0.55 V, o1p fell from 0.72 to 0.15 V and cut
   M8 off, and ``outp`` then rose at about 10 mV/ns for the whole pulse. When the pulse ended, o1p
   came back up through the Miller capacitors and kicked ``outp`` up, which moved the output common
   mode by 0.17 V. The common-mode loop only followed this. A transient of the preamplifier with its
   real load, with the internal nodes saved, showed the same at this corner only. The 75 uA overload
   failed the same way at ss, 1.71 V, 85 C, res and cap high, where M9 carried 226 uA.

   With M9 1.5 times wider the fault was gone, while M8 1.5 times wider alone left the waveform as
   it was. M9 is now 54 um and carries 400 uA at tt (278 uA at the failing corner, twice the cascode
   current), and M8 is 36 um, which keeps o1 at its old level for the cascode headroom. With M9
   only 1.25 times wider, the 75 uA shot still moved the common mode by 28 mV at the failing corner.
   On the schematic the 60 uA shot now has the shape of the 6 uA one at all ten corners, with at most
   42 mV across the input pair, and the 75 uA shot holds at both corners that failed. The output
   stage costs 0.5 mW more, and its higher current raises the common-mode phase margin.

   On the extracted core:

   =================================== ========= ======== ========
   figure                              tt        slow     fast
   =================================== ========= ======== ========
   bandwidth (MHz)                     15.8      12.4     20.7
   transimpedance (kOhm)               9.99      10.98    8.87
   phase margin, differential (deg)    110.0     128.5    93.5
   phase margin, common mode (deg)     81.0      87.7     66.9
   headroom (mV)                       124.5     104.4    127.3
   preamplifier noise (pA/rtHz)        1.92      1.53     2.35
   channel walk (ps)                   14.1      64.5     25.2
   =================================== ========= ======== ========

   Over the seven crossed corners the least headroom is 81.4 mV, the least bandwidth 11.9 MHz
   (ff, 1.89 V, 85 C, res and cap high) and the least common-mode phase margin 65.3 deg. At the
   failing corner the channel gives seven correct shots and a walk of 53.7 ps (lattice crossing
   81.6 ps). Active power at tt is 8.48 mW. Before the change the extracted core gave a walk of
   11.8, 64.6 and 23.3 ps at tt, slow and fast, and the lattice crossing walk at slow moved from
   111.3 to 112.7 ps.

Layout
------

The core is drawn by ``layout/preamp.tcl`` (``make layout``) from the kit's Magic device generators. Every
transistor has its own guard ring, whose top side carries metal1, and the ring tops of a row are aligned
so that one rail ties them to vss or vdd. Gates leave each device on metal2 to the left of its ring,
even source and drain columns north and odd columns south, into channels of horizontal metal3 tracks
above and below each row. Each track runs to a vertical metal2 spine of its net at the side of the
block, p-side nets on the left and n-side nets on the right, where the ports are labelled. The input
pair is drawn as two units a side in ABBA order and the folded-cascode loads as one finger a side in
ABBA order, each row with a dummy at both ends. The feedback and compensation capacitors are columns of
two 23 um units mirrored about the centre line, wired on metal4, and the resistors lie in rows mirrored
the same way. ``make picture`` writes ``doc/preamp_layout.png``.

Extracted with capacitance only, the core has 2.28 pF of wiring capacitance, most of it on the long
tracks to the spines, and its bandwidth is 15.8, 12.4 and 20.7 MHz at tt, slow and fast against 16.4,
12.9 and 21.6 MHz on the schematic.

Top gate contacts below the minimum metal1 area
   A gate contact left alone is 0.07 um\ :sup:`2` of metal1, below the 0.083 um\ :sup:`2` rule, and
   switching the top contacts off moved the contacts of the minimum-width devices. Both rows of gate
   contacts are strapped.

Via pads too close on minimum-length devices
   Via1 pads widened in x left 0.12 um of metal2 between the two columns of an L = 0.15 um device. The
   pads are 0.26 um wide in x and extend in y.

Device names on the extracted core
   The headroom loop of ``preamp_ac`` and the noise contributions of ``noise`` named preamplifier devices,
   which the extracted netlist renumbers, so both benches stopped with ngspice errors. The headroom is
   now read by ``ariel.headroom`` from the operating-point device table (``show``), leaving out the
   power-down switches by their minimum length and the dummies by their zero current, and the noise
   figure and the preamplifier's share come from ``ariel.noise_split``, which groups the integrated
   totals by instance.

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

Resistors, capacitors and tails that cannot be drawn
   Every resistor was 1 um wide, the load capacitors were single 32 um MIM plates, and the tails were
   written with ``mult=22`` and ``mult=17``. The resistors are now 1.41 um wide, each within 0.05 % of its
   old value in the kit's model (head and length offset included), each load is two 22.58 um units, and
   the tails are single devices of 22 and 17 fingers of the 5/1 reference unit. At 27 C the values are
   unchanged, but the head's share of each resistor is smaller and the head has no temperature
   coefficient, so the cold corners moved. ``postamp_dc`` gave a gain of 1.194, 1.253 and 1.162,
   linearity of 0.67, 1.81 and 1.41 % and headroom of 43.8, 31.1 and 44.8 mV at tt, slow and fast
   (1.195, 1.249 and 1.166, 0.67, 1.42 and 1.30 %, 44.0, 38.0 and 44.5 mV before). At 1.71 V and -40 C
   linearity was 0.32, 1.81 and 1.49 %. ``noise`` gave 8.69, 8.24 and 9.20 pA/rtHz (8.68, 8.20 and 9.22
   before).

Headroom and linearity at the crossed corners (open)
   At 1.71 V and 85 C the first pair left saturation at the top of the swing (-78 mV at ff, res and cap
   low, -35 mV at ss, res and cap high), and at ss, 1.71 V, -40 C, res and cap low the second tail did
   (-11 mV). The bench holds the input common mode at 1.1 V, so at 1.71 V the first-stage load drop
   (0.63 V) and the first stage's own output swing leave too little room between the input pair's
   drain and its source. The first stage now has a gain of about 0.55 instead of 0.7 (RL1 1.41 kOhm,
   RS1 4.83 kOhm), and a shared 60 ohm resistor (RCMA and RCMB in parallel) above both first-stage loads
   restores the second pair's input level without adding differential noise. The second pair is twice
   as wide (320/0.35 um), so that its larger gain (RS2 1.21 kOhm) does not raise its 1/gm share.

   The remaining error is the balance of two opposite terms: the first stage expands (its low-side
   tail nears triode at the swing end, +1 to +7 %) and the second stage compresses (-3 to -5 % at
   85 C, where its 1/gm share of the degeneration is largest). The two track the corners differently,
   so no sizing tried holds 2 % at every crossed corner. Raising the second stage's load drop to
   lower its swing fraction, or lowering its gain, needs more room at 1.71 V than the two stacks have.
   With the second pair's body on its source (isolated p-well) the compression grew to 5.1 % at ff,
   1.89 V, 85 C, res and cap high and the pair lost its headroom, so it stays on vss.

   ``postamp_dc`` at each corner's own supply and temperature, input common mode 1.1 V:

   ============  ===========  ========  =============  ==========  ============  ==========
   corner        gain before  gain now  linearity (%)  now (%)     headroom      now (mV)
                                        before                     before (mV)
   ============  ===========  ========  =============  ==========  ============  ==========
   tt            1.194        1.204     0.67           0.78        43.8          44.5
   slow          1.253        1.258     1.81           1.25        31.1          37.0
   fast          1.162        1.171     1.41           1.52        44.8          45.0
   ss_hot        1.150        1.148     2.01           0.88        -35.3         26.1
   ff_cold       1.247        1.263     0.61           0.78        61.0          62.5
   ff_hot_low    1.142        1.145     6.12           3.26        -78.3         6.5
   sf            1.171        1.180     2.93           3.08        59.2          80.9
   fs            1.223        1.232     3.11           2.90        12.6          13.0
   ss_rc_low     1.311        1.302     5.60           4.28        -11.2         13.8
   ff_rc_high    1.125        1.128     3.34           3.67        73.2          56.0
   ============  ===========  ========  =============  ==========  ============  ==========

   "Before" is the cell with drawable devices and the old sizing. At 1.71 V and -40 C the linearity is
   0.61, 1.25 and 1.66 % at tt, slow and fast. The crossed figures come from
   ``signoff sim corners/crossed.toml postamp_dc --corner NAME``.

   The input common mode moves the limit from one device to the other. At 1.02 V the first tail leaves
   saturation at every corner tried (-7 mV at tt, -9 mV at slow, -28 mV at fs) and the linearity error
   reaches 5.6 % at tt and 10.5 % at slow. At 1.15 V the first pair leaves saturation at 1.71 V and
   85 C (-56 mV at ff, res and cap low, -15 mV at ss), while tt, slow, fs and ss, -40 C, res and cap low
   keep 48 to 86 mV. The preamplifier's output common mode (1.02 to 1.15 V over the corners) therefore
   uses up the room that the first stage has at 1.71 V.

Late 60 uA shot at ff, 1.89 V, 85 C, res and cap high, seen here
   ``signoff sim corners/crossed.toml channel --corner ff_rc_high`` gave seven correct shots but a walk
   of 1241 ps, because the 60 uA shot came 2.5 ns late (the lattice crossing alone was 1199 ps late). A
   scratch run that saved the internal nodes showed the cause in the preamplifier: at 60 uA its
   differential output ramps at about 15 mV/ns without settling during the 40 ns pulse, reaches
   0.70 V at the end of the pulse, then jumps to 0.83 V with its common mode rising from 1.11 to
   1.28 V on the falling edge. The 38 uA shot settles at 0.43 V with a steady 1.16 V common mode. The
   same run with the first pair four times narrower gave the same preamplifier waveform within 3 mV, so
   the post amplifier's load is not the cause and the post amplifier cannot mend it. The post amplifier
   follows its input with a gain of 0.96 on the ramp. With the resized post amplifier the walk there is
   1206 ps (lattice crossing 1165 ps). The cause was the preamplifier's output source, which was widened
   (Preamplifier section), and the walk there is now 53.7 ps.

Noise of the tail sources (out of reach)
   Each split tail's noise reaches the output differentially through the degeneration, and the post
   amplifier gives about 8.8 of the channel's 9 pA/rtHz. The kept circuit, its variants, its noise
   breakdown and the power that the row would need are recorded in ``doc/attempts/noise_split_tails.rst``.

Linearity at the preamplifier's own common mode
   ``postamp_dc`` drove the post amplifier from an ideal 1.1 V common mode behind 300 ohm, while the
   preamplifier gives 1.062, 1.072 and 1.051 V at 1.71 V and -40 C at tt, slow and fast. Driven by the
   extracted preamplifier, the first pair's low-side tail neared triode at the negative swing end, its
   expansion was no longer balanced by the second stage's compression, and the linearity error read
   2.37, 3.96 and 1.26 % with 19.2, 15.0 and 20.6 mV of headroom. The bench now contains the extracted
   preamplifier with its photodiode and pads. Because a DC sweep of the photodiode current needs gmin
   stepping at every point, a slow triangle of current (2 us a ramp, to 80 uA of either sign) is run
   instead, and ``ariel.linearity`` compares the two differential outputs on its falling ramp, each about
   its level at rest, with the input delayed by the time between their zero crossings. The first pair
   is 180 um wide instead of 80 um, so its lower Vgs lifts the sources and gives the low tail room at
   the real drive. Its wider first pair at 60 uA barely loads the preamplifier (bandwidth 15.8, 12.4 and
   20.8 MHz, phase margins unchanged within 0.5 deg).

   ============  ==================  ===================  ===============
   corner        linearity at 1.71   headroom at the      gain at 5 MHz
                 V, -40 C (%)        corner (mV)
   ============  ==================  ===================  ===============
   tt            0.57                82.7                 1.207
   slow          1.00                41.0                 1.266
   fast          1.30                65.6                 1.170
   ============  ==================  ===================  ===============

   Figures from ``signoff sim signoff/ariel.toml postamp_dc --corner tt,fast`` and ``--corner slow`` on
   the schematic with the extracted preamplifier. Pair widths of 120, 140, 160 and 200 um gave a worst
   error of 2.21, 1.45, 1.31 and 1.49 %, and 7 um tail fingers with 160 um gave 1.56 %: the slow corner
   limits the narrower pairs and the fast corner's compression the wider ones.

   The post amplifier's large-signal response also set most of the lattice crossing walk at slow. The
   whole channel now gives walk 60.9, 102.3 and 78.2 ps at tt, slow and fast (178.2 ps at slow
   before), and the lattice crossing walk 24.6, 48.6 and 27.0 ps (10.0, 128.8 and 22.7 ps before), from
   ``signoff sim signoff/ariel.toml channel`` at each corner.

   At the crossed corners, driven the same way (``signoff sim corners/crossed.toml postamp_dc``), the
   linearity error at each corner's own supply and temperature is 0.71 % (ss_hot), 2.77 % (ff_cold),
   1.85 % (ff_hot_low), 3.93 % (sf), 0.39 % (fs), 5.43 % (ss_rc_low) and 5.00 % (ff_rc_high), and the
   headroom 21.6, 151.1, 22.9, 88.2, 46.0, 9.4 and 60.6 mV. Four corners miss 2 % and three miss 25 mV,
   and they stay listed in ``signoff/pending``. The balance of the first stage's expansion against the
   second stage's compression does not hold where the transistors and the resistors move apart.

Linearity at each corner's own supply and temperature (open)
   The linearity row is taken at 1.71 V and -40 C, where the cell was balanced. At each locked corner's
   own supply and temperature the error was 2.36 % at tt and 3.77 % at fast (0.995 % at slow), all of it
   compression at the top of the swing. Saving the first stage's output in a scratch copy of
   ``postamp_dc`` split the error by stage: the second stage compresses by about 4.4 % at 0.8 V out at
   every temperature, because its pair runs near weak inversion (Vgs 0.73 V against Vth 0.74 V at tt,
   301 uA, gm 6.3 mS) at a swing fraction of about 0.7, so the low side's 1/gm grows to the size of its
   half of the degeneration. The first stage expands, because its low-side tail nears triode at the swing
   end, by about 3.6 % at -40 C and only 0.5 % at 85 C, since the lvt pair's Vgs falls with temperature
   and lifts the tails out of triode. The balance therefore holds only cold.

   One attempt was made to hold 2 % at every corner's own conditions, on scratch copies of the cell at
   commit c1b3884 (``signoff sim signoff/ariel.toml postamp_dc --corner tt,fast,slow``, with the 80 uA
   triangle and the 0.8 V headroom window of that commit). Errors are at tt, fast and slow (own), then at
   1.71 V and -40 C at tt and fast; headroom is the least at the three corners.

   =======================================  =====================  ===============  =========================
   change                                   own corners (%)        1.71 V, -40 C    headroom (mV)
                                                                   (%)
   =======================================  =====================  ===============  =========================
   none (the cell)                          2.36, 3.77, 0.995      0.57, 1.30       82.7, 65.6, 41.0
   second loads 9.5 um, degeneration        4.08, 11.1, 0.99       0.38, 0.98       -13.8, -65.5, 42.5
   5.1 um (20 % more load drop, lower
   swing fraction)
   second pair 480/0.35 um, 48 fingers      2.34, 3.75, 0.97       0.56, 1.29       84.5, 56.7, 42.2
   (lower 1/gm)
   second degeneration 5.66 um and first    5.64, 11.7, 4.10       1.22, 1.11       -52.4, -105.4, -34.8
   loads 6.87 um (gain moved into the
   first stage)
   =======================================  =====================  ===============  =========================

   A lower swing fraction needs more load drop, which takes the second pair out of saturation at 85 C,
   where its source sits highest. A wider second pair barely changes its gm, because it is already near
   weak inversion. Moving gain into the first stage lowers the second stage's input level and leaves no
   room for either pair. The cell was kept as it was. The row ``postamp_linearity_own`` holds the
   corner-own figure and is listed in ``signoff/pending``; the datasheet gives the corner-own figures
   beside the row's.

Headroom to the real peak and across mismatch (open)
   A 60 uA shot on 5 uA of ambient current peaks near 0.9 V at the post amplifier's output at slow, so the
   headroom row is judged over a 0.9 V window instead of 0.8 V. The 80 uA triangle reached only 0.853 V
   at fast, so it now runs to 100 uA at the same 40 uA/us slope (10.1 us), with the small-signal
   reference at its 100 kHz fundamental, and a 10 ns step limit instead of 2 ns, which halves the
   bench's CPU time; between 2, 5 and 10 ns the figures moved by at most 0.06 % and 0.8 mV. The linearity figures moved by up to 0.15 % with the longer triangle
   (2.36 to 2.29 % at tt own, 1.30 to 1.15 % at fast, 1.71 V, -40 C), because the error is taken against a
   small-signal gain, which the lattice and coupling load differently at the two fundamentals.

   Over 0.9 V the first tail keeps 14.6 mV at slow and the second pair is 8.4 mV into triode at fast
   (37.0 mV at tt), against the project's 25 mV. Fast's own peak is lower, because its resistors are low,
   but the row holds 0.9 V at every corner. Thirty mismatch samples at tt, 1.71 V and -40 C, with
   mismatch in the post amplifier and in the extracted preamplifier that drives it, gave a linearity error of 0.35 to 2.86 % (6 of 30 above 2 %) and
   headroom of 2.8 to 30.7 mV (25 of 30 below 25 mV, the nominal being 17.2 mV there). These rows stay in
   ``signoff/pending`` with their figures (``signoff sim signoff/ariel.toml postamp_dc --corner tt``).

Centre-tapped degeneration (out of reach at 1.71 V)
   One tail at the centre of each pair's degeneration makes the tail's noise common mode but puts DC in
   the degeneration, and at 1.71 V neither stage fits below a swing fraction of about 0.6 to 0.8, where
   the pairs compress far beyond 2 %. The AC-coupled version, simulated, is recorded in
   ``doc/attempts/noise_centre_tapped_ac.rst`` and the two DC-coupled versions, reviewed, in
   ``doc/attempts/noise_centre_tapped_dc.rst``. The input noise row stays pending as out of reach.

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
   0.96 mV but loaded the lattice more, which cost as much slope as it saved offset. The first pair was
   later reduced to 16/1 um for the walk at slow (see "B reduced at the second and third pairs").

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
   -40 C, res low), where the Vgs/R current moves by -23 % and +31 %. The load is now 1.6 % longer,
   since B was reduced (see "B reduced at the second and third pairs").

Comparator walk at typical
   With the slower first stage the comparator's delay follows B / sqrt(SR) closely, and the residual
   between the 6 uA and 60 uA slopes grows with B. With B = 1.63 ns*sqrt(mV/ns) the channel walk was
   61.0, 178.2 and 79.3 ps at tt, slow and fast, against 13 and 40 ps at tt and slow with the first
   cut's comparators, so the stretch walk row at typical was missed. A second pair of 8/0.15 um
   flattened the ramp delays to 37 ps over 3 to 40 mV/ns at tt, but B then followed temperature again
   (0.78 to 1.56), and U_off / B ran from 1.17 to 1.80 over the locked corners. B is now reduced at the
   second and third pairs, as described in the entries that follow.

More current in the first pair
   The trials in this and the next three entries were simulated by hand on copies of the netlist, in
   the ``tcomp_ramp`` and ``channel`` testbenches.
   Twice the first pair's current (160 uA), with loads of half the resistance at 2.85 um width, gave
   B = 1.45 ns*sqrt(mV/ns) at tt. The pair moved towards strong inversion (I / gm from 67 to 86 mV), so
   the first stage's gain fell, and the wider loads added capacitance at o1. A 48/0.5 um pair of the
   same area at that current gave B = 1.17 but put 15 fF more on each input (ac analysis of the
   comparator alone). Twice the third stage's
   current raised B to 1.77. None of these was kept.

Where B is made
   Capacitance added to each node in turn located B at tt: 20 fF on each o1 node raised it
   by about 0.085 and 20 fF on each o2 node by about 0.06, while capacitance on o3 lowered it. The
   16/0.3 um third pair loads o2 most, and replacing it with 4/0.15 um lowered B from 1.63 to 1.21.
   With the second pair at 8/0.25 um as well, B was 0.83 at tt but 0.70 at slow, where U_off / B of
   1.27 would have put U_off at 0.91 mV, below the 1 mV floor. With U_off / B near 1.29, U_off reaches
   1 mV at slow only for B of 0.78 or more there, so the pairs were sized for B near 0.9 at tt.

Walk at slow with the 24/1 um first pair
   With a 24/1 um first pair, an 8/0.5 um second pair, the 4/0.15 um third pair and U_off of 1.17 mV,
   B was 0.94, 0.79 and 1.02 at tt, slow and fast, and the channel walk 32.8, 153.0 and 49.9 ps. At slow
   the lattice crossing of the 60 uA shot comes 257 ps before the faint shots', and the comparator's
   residual between the 15 uA and 60 uA slopes added 52 ps. The input capacitance of the first pair
   is part of that lattice walk, so the pair is now 16/1 um, with 47 fF less on each input, which
   brings the lattice walk at slow from 128.8 to 120.0 ps. A 20/0.8 um pair gave a lower offset
   sigma (1.25 mV) but 125.2 ps of lattice walk and 151.7 ps of channel walk at slow, because its input
   capacitance changes more between balance and full drive (48 against 39 fF over +-100 mV at tt, in
   the ac analysis of the comparator alone).

Second stage current and U_off / B at slow
   With the present pairs and the second stage at 120 uA, B was 0.88, 0.72 and 0.99 at tt, slow and
   fast, and U_off / B 1.35, 1.41 and 1.36. At 80 uA, with 12.5 kOhm loads for the same 0.5 V drop, B
   falls less at slow and U_off / B stays within 1.29 to 1.33 at the locked corners. This also saves
   40 uA.

B reduced at the second and third pairs
   The comparator now has a 16/1 um first pair with 8/0.15 um neutralizing devices, an 8/0.3 um second
   pair on an 80 uA tail, a 4/0.15 um third pair, and a 1.6 % longer load on one side of the first
   stage. The figures below are from the schematic, each from ``signoff sim signoff/ariel.toml BENCH
   --corner CORNER`` run one bench and one corner at a time, before the change and after it. The input
   capacitance before the change comes from the present ``tcomp_ramp`` on the earlier netlist.

   =============================================  =====================  =====================
   figure (bench)                                 before, tt/slow/fast   after, tt/slow/fast
   =============================================  =====================  =====================
   B, ns*sqrt(mV/ns) (``tcomp_ramp``)             1.629/1.420/1.755      0.921/0.793/1.009
   t_dmin, ns (``tcomp_ramp``)                    2.013/2.277/1.763      1.378/1.528/1.213
   U_off, mV (``tcomp_ramp``)                     2.004/1.731/2.244      1.189/1.023/1.340
   U_off / B (``tcomp_ramp``)                     1.231/1.219/1.279      1.291/1.290/1.328
   input capacitance of both comparators, fF      239.4/250.8/235.5      192.4/200.7/190.0
   (``tcomp_ramp``)
   channel walk, ps (``channel``)                 61.0/178.2/79.3        29.3/143.6/43.9
   lattice walk, ps (``channel``)                 10.0/128.8/22.7        13.8/120.0/24.1
   =============================================  =====================  =====================

   Every corner gives seven correct shots and no output reversal. Over 30 mismatch samples at tt
   (``comp_offset``) the switching point runs from -1.65 to 4.12 mV with a sigma of 1.33 mV, against
   -0.25 to 4.16 mV and 0.98 mV before. Enlarging one pair at a time in copies run by hand with the
   same 30 seeds put the first pair's share of that sigma at about 1.1 mV and the second's at 0.6 mV. The detector's walk over 30 mismatch samples (``detector_mc``, with
   the post amplifier pulses written again by ``make pulses``) is 660 ps at worst (sample 13), against
   575 ps in the CI run of commit 2c9ecf9. The channel's power at tt is 8.55 mW (``power``). With the
   ramps led by 4 ns instead of 10 ns before the crossing (``tcomp_ramp --at t_lead=4n``), the delay
   at 3 mV/ns moves by 4 ps, against 38 ps before, so the delay depends much less on the pulse's shape
   ahead of the crossing. ``hazards`` gave no false edge and one overload edge at every corner
   (overload shift 19.1, 97.5 and 35.2 ps), and ``ambient`` gave shifts of 14.3, 68.6 and 15.2 ps and
   walks of 18.4, 148.8 and 41.1 ps at tt, slow and fast.

   At the crossed corners (``signoff sim corners/crossed.toml tcomp_ramp``) U_off / B runs from 0.98 at
   ss_hot to 1.81 at ff_cold, against 0.99 to 1.56 before, because B falls to 0.60 at ff_cold (1.27
   before) while U_off stays at 1.09 mV.

   The figures above were taken with the post amplifier of commit a938bcd. Together with the post
   amplifier at the real drive (Post amplifier section), the CI run of commit 4f3f2de gives a channel
   walk of 29.3, 69.1 and 44.2 ps, a lattice walk of 28.3, 40.6 and 28.4 ps at tt, slow and fast, and
   645.9 ps at worst over the 30 mismatch samples (sample 13).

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

Ambient light undone by the equalize short
   The short between the coupling's inputs forced the lattice output difference to zero while ``eq`` was
   high, although with a DC photodiode current the lattice's own DC output is -1.2 x 10 kOhm x I_dc
   (-60 mV at 5 uA). After release the lattice relaxed to it with 240 ns and the step reached the
   comparators through the coupling, so a few uA of DC current moved the 6 uA shot by about 2 ns. The
   short is replaced by a transmission gate across each lattice resistor (``lat_p`` to ``post_n``,
   ``lat_n`` to ``post_p``), so every lattice and coupling node settles to its own DC value while ``eq``
   is high and nothing relaxes after release. The ``ambient`` bench holds the shift below 20 ps at tt,
   slow and fast with up to 5 uA (``signoff sim signoff/ariel.toml ambient --corner tt,slow,fast``
   before the comparator and post amplifier changes).

Bypass gates too weak at the slow corner
   With 4 um PMOS and 2 um NMOS bypass gates the lattice side still settled with about 30 ns at slow,
   where the NMOS gate is nearly off at a 1.12 V node, so a 100 ns ``clear`` left 0.4 mV of lattice
   difference and the memory-after-clear shift reached 70 ps. The gates are 16 um PMOS and 4 um NMOS
   (as fingers), which halved the residue. The post amplifier's own recovery from the kick now sets
   the rest.

Timing detector layout
----------------------

The four analog leaves of the detector are drawn by ``layout/tcomp.tcl``, ``layout/acomp.tcl``,
``layout/rc_lattice.tcl`` and ``layout/ac_couple.tcl`` (``make layout``), from the kit's Magic device
generators, with the placing and via procedures shared in ``layout/primitives.tcl``. Each net runs on
short local tracks between the devices it joins, and no block has spines. ``wake_timer`` and ``arm_gate``
are standard-cell logic with a kit RC and stay schematics. Each drawn block has its own configuration of
kind analog with one row on that block alone, and ``signoff/ariel.toml`` simulates all four from their
extraction (capacitance only), so the schematics lost their estimated wire loads.

==========  ==========  =================  ==========================================================
block       area (um2)  width x height     drawing
==========  ==========  =================  ==========================================================
tcomp       4537        50.6 x 89.7        first pair and its neutralising devices in one ABBA row with
                                           dummies; each load in two series segments stacked ABBA on
                                           one axis; second and third stages mirrored about the centre
                                           line; the output chain 45 um from the input pair
acomp       2004        40.0 x 50.1        reference pair as a cross-coupled quad over two rows, signal
                                           pair ABBA, tails common-centroid, each with dummies in one
                                           guard ring; loads in ABBA segments; output stage in the far
                                           corner, 17 um from the pairs
rc_lattice  2309        57.8 x 39.9        a 2 x 2 cross-quad of 15.64 um MIM units (two a half) and six
                                           0.69 x 27.05 um resistor segments a half in one row,
                                           ABABAB BABABA, with a dummy at each end
ac_couple   4326        67.9 x 63.8        the same cross-quad of 22.2 um units, six 0.35 x 40.85 um
                                           bias resistor segments a side interleaved, and each side's
                                           equalize and bypass gates under its own column as shifted
                                           copies, with the gate and vcm lines running past both sides
==========  ==========  =================  ==========================================================

Areas come from the blocks' sign-off runs (``signoff run signoff/CELL.toml``), which also gave zero DRC
errors in the kit's KLayout deck and in Magic, and an LVS match, for each. The schematics hold the drawn
units as separate instances: each resistor's segments are shortened so that the string keeps the value of
one strip in the kit's model, with its extra heads.

The signal nets of the detector, extracted capacitance against what their devices bring (fF at tt). The
wiring is the sum of the extracted capacitors on each net in the netlist of ``signoff run
signoff/CELL.toml``. For the comparators the devices' share is their capacitance at the operating point
(gates, junctions) from an ``.op`` of the schematic's devices; for the passive blocks it is what the
generated device cells extract alone (MIM plate edges and bottom plates, resistor heads), since their gate,
junction and body capacitance is in the kit's models. The scripts that summed the devices' shares were run
by hand and are not kept.

==========================  =========  ===================  ========
net                         wiring     devices              block
==========================  =========  ===================  ========
lattice inputs inp / inn    10.5/11.1  59.1 / 59.1          rc_lattice
lattice outputs outp / outn 12.5/13.4  48.6 / 48.6          rc_lattice
coupling inputs inp / inn   5 / 5      114 / 114            ac_couple
coupling outputs outp/outn  6 / 7.5    95 / 95              ac_couple
tcomp inputs inp / inn      15.3/15.3  96.5 / 96.4          tcomp
tcomp first stage o1n/o1p   14.6/15.7  35.2 / 35.2          tcomp
acomp inputs inp / inn      7.8 / 8.4  82.0 / 80.5          acomp
acomp first stage x / y     27.7/27.1  173.0 / 174.6        acomp
==========================  =========  ===================  ========

No signal net gets 30 fF of wiring. Two bias nets do: ``nb`` of tcomp (48.4 fF, a 66.5 um metal4 link
from the bias rows down to the three tails, beside 319 fF of gates) and ``nb`` of acomp (34.7 fF, the
longest net, from the tail row through the second stage to the output group, beside 471 fF of gates).
Magic extracts 22.3 fF (15.64 um unit) and 43.9 fF (22.2 um unit) between the two plates of each MIM
unit at its edge, on top of the kit model's own perimeter term, so the extracted lattice capacitance is
4.6 % above the schematic's. It is kept as extracted.

Wiring raises the timing comparator's B
   The first drawing of tcomp gave U_off / B of 0.94, 0.88 and 1.00 at tt, slow and fast, because B rose
   from 0.88 to 1.24 ns*sqrt(mV/ns) at tt. The generated devices' own source, drain and gate coupling and
   the wiring on o1, o2, mir and o3, and o4 and o5 (about 15, 13, 20 and 10 fF) each added 0.06 to 0.15
   to B. Each load now taps out at the end nearest its second-stage gate (o2 wiring fell from 12.4 and
   14.1 to 6.9 and 7.7 fF), the t2 track runs between o1n and o1p (their coupling fell from 4.1 to
   0.5 fF), the stage-output channels have a 1.2 um pitch, and the load step that sets U_off is 1.95 %
   instead of 1.6 % (R3's segments 25.905 um against R2's 25.385 um). The extracted tcomp gives U_off / B
   of 1.29, 1.28 and 1.31 with B of 1.15, 0.98 and 1.29. The schematic alone, with no wiring, now gives
   1.69, 1.66 and 1.75, so the channel's row on U_off / B holds on the extraction only.

Rows moved by the drawing
   Against the CI run of commit 0c35975, in which only the preamplifier core was drawn (both runs side by
   side, the later one the CI run of commit 49eeed7), three rows moved by more than their margin. U_off
   rose from 1.19, 1.02 and 1.34 mV to 1.49, 1.26 and 1.69 mV, away from its 1 mV floor, because the load
   step was raised to hold U_off / B against the wiring (above). The timing comparator's switching point
   over 30 samples widened from -1.65 to 4.12 mV (sigma 1.33 mV) to -2.64 to 4.33 mV (sigma 1.62 mV),
   beyond the project's -2 mV and 1.5 mV; 100 samples give a sigma of 1.51 mV drawn against 1.21 mV on the
   old schematic. The extraction gives every finger its own mismatch draw and the resistors the kit's
   width-specific models, and which of the two widens the spread was not measured; both rows are pending.
   Walk at tt rose from 29.3 to 45.2 ps with the larger B, within the 50 ps stretch row, and the lattice
   crossing walk at slow fell from 40.6 to 37.0 ps, which meets the project's 40 ps.

Floating gates on short fingers
   LVS found every second finger of tcomp's M33, M34, M15 and M16 with its gate open, because the
   generator contacts the gates of 0.15 um fingers on alternate sides and only one strap was brought out.
   Both straps now join a metal1 bar beside the ring. In ac_couple the two 2 um fingers of M5 and M7 met
   the same trap and became single 4 um fingers.

Lost via cuts off the grid
   An off-grid device centre rounded a via1 to 0.255 um, for which Magic writes no cut, and M15's drain
   was open. Device centres and resistor heads are snapped to the 5 nm grid. The primitives do not check
   this, so every script must place on the grid.

Guard ring corners and small landings
   Guard rings drawn round a matched group (``sky130::guard_ring``, so that the dummies share the group's
   ring) broke mcon spacing where the metal1 strips met at the corners, and the strips now stop 0.35 um
   short of them. Lone via stacks broke the metal3 minimum area, notches between pads of one net broke
   metal2 and metal3 spacing, and jumpers near the MIM units broke capm.11; pads are larger, close drops
   share one pad, and the MIM units are 4 um apart.

Via4 drawn at its cut size
   A via4 drawn at the 0.8 um cut connected nothing, because Magic's via4 type is the cut with its metal4
   enclosure. It is drawn 1.18 um square.

Unequal charge injection on the coupling's sides
   Lines that stopped under one side gave 0.03 to 0.06 fF more eq coupling on one output than the other,
   and output lines running past both columns put outn 1.6 um nearer the switches than outp. The lines now
   run past both sides equally and each side connects only through its own column, so the extracted
   couplings of eq and eqb to the two sides are equal. The ``equalize_step`` row of
   ``signoff/ac_couple.toml`` reads 4.2, 1.6 and 7.3 uV against 20 uV.

Unequal crossing coupling in the lattice
   With outp beside inn only, inn to outp was 4.6 fF against 1.0 fF for inp to outn. The tracks under the
   lattice are ordered so that each output runs beside the input of its own resistor, which gives 4.6 and
   4.9 fF. The ``lattice_walk_change`` row of ``signoff/rc_lattice.toml`` reads 1.35, 0.22 and 2.81 ps
   against 4 ps; without the MIM edge capacitance the fast figure is 0.71 ps.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the corners that the specification's ranges allow
beyond the three locked ones: ss at 1.71 V and 85 C with resistors and capacitors high (ss_hot), ff at
1.89 V and -40 C with them low (ff_cold), ff at 1.71 V and 85 C with them low (ff_hot_low), sf and fs at
1.8 V and 27 C, and the passives against the transistors (ss_rc_low: ss, 1.71 V, -40 C, low; ff_rc_high:
ff, 1.89 V, 85 C, high). Every figure below is from the schematic with the preamplifier extracted, made
with ``signoff sim corners/crossed.toml BENCH --corner NAME`` at each corner's own supply and temperature.

Block benches at commit a9284eb (``signoff sim corners/crossed.toml tcomp_ramp comp_offset postamp_dc noise``),
with the comparators from their extraction, except the bias and the preamplifier, whose figures are from the
runs after their last change:

===============  ==========================================================================================
block            figures over the seven crossed corners
===============  ==========================================================================================
bias             start-up 0.23 to 0.40 us, every output in its window (``bias_start``)
preamplifier     headroom at least 81.4 mV (ss_rc_low), bandwidth at least 11.9 MHz (ff_rc_high), phase
                 margin at least 91.5 deg differential and 65.3 deg common-mode (ff_hot_low)
                 (``preamp_ac``, ``preamp_loop``)
post amplifier   linearity at each corner's own supply and temperature 0.37 % (fs) to 5.38 % (ss_rc_low),
                 four corners above 2 %; headroom over the 0.9 V window -50.6 mV (ff_hot_low) to
                 105.6 mV (ff_cold), six corners below 25 mV; gain 1.13 to 1.32; all listed in
                 ``signoff/pending``
noise            8.65 to 9.13 pA/rtHz
comparators      no output reversal, U_off 1.37 to 1.65 mV, arming trip 19.7 to 20.8 mV, U_off / B 0.97
                 to 1.82, outside the locked corners' band at five corners and listed in
                 ``signoff/pending``
===============  ==========================================================================================

Whole channel with the detector drawn, at commit a9284eb (``signoff sim corners/crossed.toml channel power
wake ambient hazards --corner ss_hot,ff_cold,ff_hot_low,sf,fs,ss_rc_low,ff_rc_high``), with the preamplifier
core and the four analog leaves of the detector from their extraction and the post amplifier, bias and logic
from their schematics:

==========  =====  =====  =======  ======  =======  ======  =======  =======  =======  ======  ========
corner      shots  walk   lattice  lobe    wake-up  power   pd (uA)  ambient  ambient  memory  overload
                          walk     margin  (us)     (mW)             shift    walk     shift   shift
==========  =====  =====  =======  ======  =======  ======  =======  =======  =======  ======  ========
ss_hot      7      50.7   18.8     2.21    1.2      6.91    0.015    28.7     21.1     50.4    196.9
ff_cold     7      85.9   15.4     1.52    0.6      10.81   0.001    9.9      89.0     0.7     13.8
ff_hot_low  7      53.5   28.2     1.57    0.8      8.37    0.748    16.0     51.0     1.9     44.4
sf          7      80.7   49.8     1.82    0.8      8.10    0.001    38.8     96.3     10.6    107.5
fs          7      42.0   3.4      1.89    1.0      9.02    0.097    6.9      11.5     9.0     30.5
ss_rc_low   7      53.3   19.1     1.51    0.6      10.82   0.0005   14.5     17.2     5.6     37.5
ff_rc_high  7      104.8  97.3     2.21    1.2      6.83    0.868    76.8     148.8    27.1    212.9
==========  =====  =====  =======  ======  =======  ======  =======  =======  =======  ======  ========

Walks and shifts are in ps. Every corner gave seven correct shots, walk within 200 ps, wake-up within 2 us,
no false edge in the hazard cases and one edge from the overload. The lattice crossing walk leaves the
project's 40 ps at sf (49.8 ps) and ff_rc_high (97.3 ps), where the post amplifier's linearity is worst,
and the lobe margin comes within 0.01 of its 1.5 at ss_rc_low and 0.02 at ff_cold,
where the lattice's resistors and capacitors are low. These misses are listed in ``signoff/pending``. Active
power is judged at typical only, and reaches 10.82 mW at ss_rc_low. The run took 6,116 CPU seconds.

Logic
-----

False edge when en falls during a shot
   ``pd`` follows ``en`` within one gate, and ``tcomp`` parks ``tim`` high in power-down, while ``eq`` rose
   only when the wake timer's ramp had discharged, several ns later. A shot whose window was armed
   therefore clocked ``out`` high about 3 ns after ``en`` fell (reproduced at tt and slow with ``en``
   falling 20 ns into a 60 uA pulse). The wake timer's ``eq`` gate is a NOR3 that also takes ``pd``, so
   both flops are reset within three gates of ``en`` falling, well before ``tim`` rises.

False edge when en falls, at the fast corner
   With the rebuilt timing comparator, ``tim`` was parked high only 1.5 ns after ``en`` fell at the fast
   corner, while ``eq`` was still rising through the switch loads, and ``out`` rose for 0.3 ns. The
   comparator now parks ``tim`` low in power-down, so ``en`` falling can only give a falling clock edge.
   ``tim`` rises to its idle level when the channel wakes, while ``eq`` still holds both flops reset.

A function that Yosys rejects
   The controller's first cut left a helper function through ``return``, which Icarus accepts and the flow's
   Yosys front end rejects. The function assigns its own name instead, and the flow now reads the same RTL
   as the testbenches.

Vector bit order in d_cosim
   ``d_cosim`` maps a vector's bits most significant first, which a small test showed before the
   ``sequence`` bench was written. ``d_out[0]`` is therefore the top bit of ``drive``, which is ``en``, and
   the bench's port list follows that order.

Testbenches
-----------

Arming trip from fallback operating points
   The channel bench found the arming comparator's trip by bisection of operating points, each reached
   straight through source stepping. At slow two of the nine points failed source stepping and were
   reached only through ngspice's transient fallback, which the bisection could not tell from a converged
   point. The trip is now taken from a slow triangle of current into the comparator inputs (0 to 100 nA
   and back, 8 us), as the mean of the differentials where ``arm`` rises and where it falls; the two
   differ by 0.26 mV at slow, the comparator's delay on the 10 mV/us slope. The post script fails where
   the run's log shows any operating point reached through the fallback. The trip at slow moved from
   16.66 to 16.70 mV, and the bench's CPU time did not change (87 s at slow).

Start-up judged against a dead bias
   The start-up bench compared each output only with its own final value, so a bias that never started
   read picoamps throughout and passed. Each output must now also end in its window (5 to 20 uA, ``vcm``
   within 0.58 to 0.64 vdd), or no figure is printed.

CPU time of the long shots
   Each whole-channel shot ran 700 ns at a 0.1 ns step limit, and the wake bench ran ten shots of up to
   2.4 us. Against a 0.1 ns limit, a 0.2 ns limit moved single delays by under 1 ps, a 0.5 ns limit by
   under 4 ps and a 1 ns limit by under 13 ps at tt, for 37, 67 and 73 % less CPU time, and two detector
   mismatch samples gave the same walk within 1 ps at 1 ns as at 0.5 ns. The channel and the timed
   hazard shots use 0.2 ns, the ambient shots 0.5 ns, and the mismatch, wake and long hazard runs 1 ns.
   Shots start 210 ns after ``clear`` falls instead of 180 ns, and records end at 580 ns, 250 ns after
   the pulse. The wake grid keeps 0.2 us steps to 1.4 us and then jumps to 2.0 us.

Step limit only where timing is judged
   With the detector drawn, CI's CPU time grew by half. The shot benches held their step limit over the
   whole record, including the quiet 300 ns before the pulse and the tail after the edge, and the
   mismatch bench's twelve recorded sources set their corners as time points in every shot although one
   pair is selected. The benches now set ngspice's ``nostepsizelimit`` outside a window from 10 ns before
   each pulse until ``out`` rises or the record's required tail ends, pausing the run with ``stop`` to
   change over; ``delete all`` also drops the save list, so every run names its own saves. Each recorded
   source is delayed past the run in the shots that do not select it. The long ``clear`` and memory cases
   of ``hazards`` keep their limit from the 60 uA pulse on, because a coarse first shot moved the late
   edge by 2.5 ps. Figures moved by at most 0.15 ps, except the mismatch samples, whose walk moved by up to
   1.2 ps with the time points of the unselected sources gone (170.03 to 168.86 ps in sample 1), and
   ``ambient``, whose shifts rest on the coupling's relaxation after ``clear`` on DC current and moved by
   up to 2.0 ps (16.56 to 18.52 ps at fast) when the stretch before the pulse took the truncation error's
   step. CPU time at tt fell by 37 to 47 % in ``channel``, ``hazards``, ``wake`` and ``model``, by 21 % in
   ``ambient`` and by 28 % a mismatch sample.

Operating point of the whole channel
   Every whole-channel shot spent about 3 s of its operating point in dynamic gmin stepping, which
   fails, and true gmin stepping, which converges (at fast, true gmin stepping failed too and source
   stepping took over). Going straight to source stepping (``.option noopiter gminsteps=0``) took 0.4 s
   and moved no figure by more than 0.9 ps, but it failed at slow in the ``equalize_step`` bench, on the
   same netlist, and fell back to a transient operating point, so it was not kept. The whole-channel
   benches now start from initial guesses (``.nodeset``) of the analog blocks' nodes at the typical
   operating point, written by ``make nodesets`` into ``benches/channel_nodesets.inc``, with a test that
   fails when they are older than the netlists. Newton then converges at once at tt and fast, and at slow
   dynamic gmin stepping completes; a guess for a node that no longer exists is ignored. The logic leaves
   get no guess, and the flops, which the operating point may now leave set, are reset by ``clear``
   before every pulse. The channel and ``ambient`` benches took 10 % less CPU time at three corners, and
   figures moved by up to 2 ps (``ambient`` at fast, as above), within the operating point's own
   tolerance. The same guesses in the detector mismatch bench gained no time, because its operating point
   is cheap, and in two of 30 samples (4 and 25) its output rose at 311 ns, before the pulse, in four of
   the six shots, so the operating point that the guesses reached there was not the one of the default
   path. That bench keeps the default path. Every bench starts from an operating point with ``en`` high,
   which the channel never sees, since it always wakes from power-down, so a second state reached that way
   says nothing of the channel in use; it was not traced further.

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

Model
-----

Preamplifier transfer at large signal
   A DC sweep of the photodiode current on the preamplifier converges at each point only through gmin
   stepping, and Newton from the previous point never converges on the schematic or the extracted core.
   A whole-channel DC sweep in fine steps cost 170 CPU s. The model's sweep takes 10 uA steps from 0 to
   80 uA, about 1 CPU s a point, and interpolates between them.

A signal path that is only linear
   The lattice crossing at 60 uA moves by -212 ps at slow on transistors, mostly from the post amplifier's
   compression, which a linear signal path cannot show. The model's path takes the preamplifier's and the
   post amplifier's DC transfers, each followed by its normalized ``.ac`` response with its real load, and
   then the lattice and coupling response with the comparators attached. It moves the crossing at 60 uA by
   -253 ps at slow, and its walk agrees with the six shots on transistors within 22.3, 38.8 and 47.7 ps at
   tt, slow and fast (``signoff sim signoff/ariel.toml model`` at commit 2a8a812). Most of what remains is
   the comparator's own delay at 6 uA, 18 to 47 ps from the fit to the ramps.

A circuit fault that stopped the bench
   The first planted slip for the model, RS2 of the post amplifier at 0.69 um, halved its gain so far that
   ``postamp_dc`` printed no figure at tt and fast, which is a crash and not a catch. The planted slip is
   RS2 at 2.85 um, which raises the gain to 1.99 at tt and is caught by ``postamp_gain``.

Tests that passed any small value
   ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told otherwise, which passes every noise
   density (about 1e-24 A^2/Hz) and every delay in seconds whatever its error. The model's tests give
   ``abs=0`` or compare in scaled units, and a factor of 2 in the noise or a swapped sign of U_off now fails.
