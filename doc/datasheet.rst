ariel-timer receive channel
===========================

ariel-timer is the receive channel of a pulsed time-of-flight distance sensor in SKY130 at 1.8 V. It
turns one photodiode current pulse (6 to 60 uA peak, 40 ns wide) into one timing edge whose delay does not
depend on the pulse's amplitude. The channel is fully differential. A 10 kOhm transimpedance preamplifier
and a post amplifier of gain 1.2 drive a high/lowpass lattice with a 2 MHz corner. The lattice's all-pass
output rises with the pulse and crosses zero at the same time for every amplitude. A continuous-time
comparator fires at that crossing. A small offset U_off in its first stage, made from the comparator's own
bias current, makes faint pulses cross earlier, so that the comparator's slope-dependent delay
B / sqrt(SR) is cancelled by -U_off / SR over the range. An arming comparator against the ``thr`` pin lets
the edge through only for pulses above the threshold, and only within about 150 ns of arming.

The technique is the high/lowpass timing discriminator with offset walk compensation of "Laser Pulse
Timing Detector" (section 4, Timing Detection). A shot controller, ``ariel_ctrl``, sequences the channel
on the sensor's 50 MHz clock.

::

             +--------+   +---------+   +------------+   +-----------+   +-------+   +----------+
  inp ------>|        |-->|         |-->|            |-->|           |-->| tcomp |-->|          |--> out
  (2 pF)     | preamp |   | postamp |   | rc_lattice |   | ac_couple |   +-------+   | arm_gate |--> armed
  inn ------>|  10 k  |-->|  x1.2   |-->|   2 MHz    |-->|  eq, vcm  |-->| acomp |-->|          |
             +--------+   +---------+   +------------+   +-----------+   +---^---+   +----^-----+
  en, clear --> wake_timer (pd, eq)             bias (ib_*, vcm)              thr           eq

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - input
     - photodiode; positive current flows into ``inp`` and out of ``inn``
   * - en
     - input
     - high to run, low for power-down
   * - clear
     - input
     - high for at least 100 ns, no sooner than 1 us after a pulse; resets ``out`` and equalizes the coupling
   * - thr
     - input
     - arming threshold, a voltage referred to ``vcm``
   * - vcm
     - output
     - detector common-mode reference, 0.61 vdd, off in power-down
   * - out
     - output
     - rises at the timing point and holds until ``clear`` or ``en`` low
   * - armed
     - output
     - high during the arming window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - supply
     - 1.71
     - 1.80
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - photodiode pulse current, 40 ns with 2 ns edges
     - 6
     -
     - 60
     - uA
   * - DC photodiode current (ambient light)
     - 0
     -
     - 5
     - uA
   * - photodiode capacitance across the inputs
     -
     - 2
     -
     - pF
   * - pad and ESD capacitance on each input
     -
     - 1
     -
     - pF
   * - arming threshold ``thr - vcm``
     - 14
     - 16
     - 16.5
     - mV
   * - load on ``out``
     -
     -
     - 100
     - fF
   * - time from ``fire`` rising to the pulse
     - 0
     -
     -
     - ns

Every figure below was taken at these conditions.

Operation
---------

With ``en`` low the channel draws leakage only. The wake timer holds ``eq`` high, which ties the comparator
inputs to ``vcm`` and holds the output flops reset. When ``en`` rises the bias starts, the amplifiers
settle, and ``eq`` is released after the wake timer's own delay (0.6 to 1.1 us over corners). The channel
times a pulse correctly from 0.8 us (tt) to 1.0 us (slow) after ``en`` rises.

``clear`` is pulsed before each listen window. While it is high, ``eq`` empties the coupling capacitors and
resets ``out``. A pulse drives the lattice output positive, so the timing comparator's output falls, and
it crosses the threshold during its first lobe, which arms the gate for about 150 ns. When the lattice output
falls back through U_off the timing comparator's output rises and clocks ``out`` high. A pulse below the
threshold never arms, so it gives no edge, and a comparator edge that comes after the window finds the gate
disarmed.

The threshold is set at ``thr``. At 16 mV above ``vcm`` the 6 uA shot's first lobe at the comparator inputs
is 29.9, 35.1 and 25.1 mV at tt, slow and fast against a trip point of 16.1, 16.9 and 15.9 mV, a margin of
1.86, 2.07 and 1.58 (row ``arming_margin``, CI run of commit 49eeed7, with the detector drawn). Above 16.5 mV the faint end loses
its margin of 1.5 at fast, where the lattice's resistors and capacitors are low. Below 14 mV the 1.5 uA
shot's lobe, about a quarter of the 6 uA lobe (9.2 mV at slow), comes within 1.5 times of the trip point.

The arming comparator compares the differential at its inputs with ``thr - vcm``, so ``thr`` must be made
from ``vcm``. ``vcm`` is 0.61 vdd, made by a res_high_po divider in the bias cell with a source resistance of
about 14 kOhm (nominal sheet resistance). A divider from ``vdd`` to ``vcm``, with R_top to ``vdd`` and
R_bottom to ``vcm``, gives ``thr - vcm`` = 0.39 vdd R_bottom / (R_top + R_bottom), which is 16 mV at 1.8 V
for a ratio of 0.0228 (for example 23 kOhm and 990 kOhm). Supply ripple then moves the threshold by
0.0089 of the ripple, 0.9 mV for 100 mV. Keep the divider's current below 1 uA, so that it moves ``vcm`` by
less than 15 mV, and filter ``thr`` to ``vcm`` rather than to ``vss``. A ``thr`` referred to ``vss`` (a fixed
voltage 16 mV above the nominal ``vcm``) moves the threshold by 0.61 of any supply ripple, and one referred
to ``vdd`` by 0.39, because ``vcm`` follows vdd: 10 mV of ripple is then a threshold error of 6.1 or
3.9 mV, which leaves the 14 to 16.5 mV window. The channel's testbenches make ``thr`` as an ideal copy of
``vcm`` plus 16 mV behind 1 kOhm, so the divider itself is not simulated.

Note that the coupling holds about 7 % of each pulse's peak and releases it with a 0.5 us time constant.
``clear`` empties it, so the next ``clear`` must come at least 1 us after a pulse. The charge injected by
the equalize gates needs about 200 ns after ``clear`` falls to die away where ambient light is present: a
6 uA shot on 5 uA of DC current 29 ns after ``clear`` moved by -98.8 ps at tt and -126.0 ps at slow in a
scratch run of the ``ambient`` bench. The shot controller keeps the gap. It raises the laser trigger
``fire`` 220 ns after ``clear`` falls and opens the listen window with it, so the pulse must follow the
trigger, and no other timing of the pulse against ``clear`` is required. The channel benches place their
pulses 209 ns after ``clear`` by the 50 % points, and the ``ambient`` bench also at 220 and 700 ns.

Shot controller
---------------

``ariel_ctrl`` (``rtl/ariel_ctrl.sv``) runs one shot of the channel at a time on the sensor's 50 MHz clock.
A request raises ``en``, waits the programmed wake time, pulses ``clear``, raises the laser trigger
``fire`` once the equalize charge has died away, opens the listen window with it, judges ``out`` through a
two-flop synchroniser, reports hit or miss with ``done`` and lowers ``en``. ``en``, ``clear`` and ``fire``
are each the output of a flop, so they cannot glitch. Every flop is reset by ``rst_n``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - clk
     - input
     - 1
     - 50 MHz sensor clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low, released synchronously to ``clk``
   * - request
     - input
     - 1
     - shot request, sampled on every rising edge of ``clk``
   * - wake_cycles
     - input
     - 8
     - wake time W in clock periods, taken with the request
   * - listen_cycles
     - input
     - 8
     - listen window L in clock periods, taken with the request
   * - out
     - input
     - 1
     - the channel's ``out``, asynchronous
   * - en
     - output
     - 1
     - channel enable
   * - clear
     - output
     - 1
     - channel clear
   * - fire
     - output
     - 1
     - laser trigger, high for 2 periods once a shot
   * - busy
     - output
     - 1
     - a shot is running or a request is held
   * - done
     - output
     - 1
     - high for one period when the result is valid
   * - hit
     - output
     - 1
     - result, valid with ``done`` and held until the next ``done``

.. list-table::
   :header-rows: 1

   * - register
     - width
     - function
   * - state
     - 3
     - idle, wake, clear, settle, listen or drain
   * - count
     - 8
     - periods left in the present state
   * - listen_last
     - 8
     - L - 1 of the running shot
   * - recovery
     - 6
     - periods left before the next ``clear`` may rise
   * - fire_left
     - 1
     - ``fire`` stays high for one more period
   * - held, held_wake, held_listen
     - 1, 8, 8
     - a request held during a shot, with its two lengths
   * - out_meta, out_sync, out_last
     - 1 each
     - synchroniser on ``out`` and the previous synchronised sample
   * - sampled_in_window, judged_in_window
     - 1 each
     - window flag, delayed alongside the synchroniser
   * - seen
     - 1
     - a rising edge of ``out`` was judged inside the window
   * - en, clear, fire, busy, done, hit
     - 1 each
     - the outputs

The rising edge of ``clk`` that samples a request also raises ``en``. W and L of 0 are served as 1.

.. list-table::
   :header-rows: 1

   * - interval
     - periods
     - at 50 MHz
   * - ``en`` rising to ``clear`` rising (wake)
     - W, longer while the recovery runs
     - 20 ns to 5.1 us
   * - ``clear`` high
     - 6
     - 120 ns
   * - ``clear`` falling to ``fire`` rising (settle)
     - 11
     - 220 ns
   * - ``fire`` high
     - 2
     - 40 ns
   * - ``fire`` rising to the end of the window (listen)
     - L
     - 20 ns to 5.1 us
   * - end of the window to ``done``, with ``en`` falling on the same edge
     - 2
     - 40 ns
   * - end of the window to the next ``clear`` rising (recovery)
     - at least 50
     - 1 us
   * - ``en`` low between two shots
     - at least 1
     - 20 ns

``clear`` lasts one period more than the channel's 100 ns, so that unequal rise and fall delays on its net
cannot shorten it below 100 ns. ``fire`` rises one period later than the channel's 200 ns after ``clear``
falls, so that unequal delays on the ``clear`` and ``fire`` nets cannot bring an echo closer to ``clear`` than
200 ns. The window holds the edges of ``out`` after the clock edge that raises ``fire``, up to L periods
later, and a hit is a rising edge of the synchronised ``out`` inside it. The window flag passes through two
flops alongside the samples, so the synchroniser's latency moves the judgement but not the window, and an
``out`` that is already high when the window opens (after an edge between ``clear`` and the trigger, for
example) is a miss. An edge within a flop's setup and hold time of the first or last window edge may fall
either way.

A request during a shot is held one deep with its own lengths, and further requests are dropped while one is
held. The held request starts one period after ``done`` and its ``clear`` still waits out the recovery. Note
that the controller does not hold W to the channel's wake-up: a timed shot needs W of at least 50 (1 us,
against 0.8 to 1.0 us measured), and smaller values are accepted for test. A reset clears the held request and
the recovery, so the first shot after a reset can clear the channel sooner than 1 us after a window that the
reset cut short. ``fire`` is low during reset and outside a shot.

Electrical characteristics
--------------------------

The table below is written by ``make datasheet-table`` from the values of a whole ``signoff run`` of every
sign-off configuration: the channel's and each drawn block's own. Each row gives the least (min), the
typical-corner (typ) and the greatest (max) value over tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and
cap high) and fast (ff, 1.89 V, 85 C, res and cap low), or over 30 fixed-seed mismatch samples at tt, where
typ is their mean. The view says what was simulated:

* extracted: the block that the row judges is drawn and simulated from its layout with extracted
  capacitance (the preamplifier core, the two comparators, the lattice or the coupling), with the blocks
  around it as the bench needs them;
* mixed: the whole channel or the detector, with the preamplifier core and the detector's four analog
  leaves from their extraction, and the post amplifier, the bias and the two logic leaves from their
  schematics with estimated wire loads;
* schematic: the block that the row judges is a schematic (post amplifier, bias), driven as in the channel;
* model: the Python model of the next section, fitted to block simulations of the same corner;
* mismatch: one fixed-seed mismatch sample a run, of the circuit that the row's bench holds;
* RTL, routed: the controller's RTL in Icarus, and its routed netlist in OpenSTA.

A row that is not met says so in its status, and the rows that stay open are listed with their reasons in
the last section.

.. include:: electrical.rst

The post amplifier's linearity row is taken at 1.71 V and -40 C, as the specification sets it, where the
error is 0.54, 0.91 and 1.16 % at tt, slow and fast. At each corner's own supply and temperature it is
2.28 % at tt (1.8 V, 27 C), 0.91 % at slow (1.71 V, -40 C) and 3.55 % at fast (1.89 V, 85 C), because the
first stage's expansion, which balances the second stage's compression when cold, falls away when hot.
Both sets come from the same run, and the corner-own figures are not met.

Model
-----

``ariel/model.py`` computes the channel's noise, walk and jitter from block simulations that its command
bench (``model``) runs at the same corner, and compares its walk with six whole-channel shots on
transistors in the same bench.

The input-referred noise is the sum of three terms at the post amplifier outputs: the feedback resistors'
4kT/R, the preamplifier input devices' voltage noise shaped by the capacitance at each input (photodiode,
pad, gates, feedback capacitors and extracted wiring), and the post amplifier's own noise referred through
the transimpedance. It is integrated to 1 GHz and divided by the midband transimpedance times the square
root of 1.57 times the bandwidth, as the noise row of the table is.

Each shot's delay is

   t_d = t_cross + t_dmin + B / sqrt(SR) - U_off / SR

where t_cross and SR are the crossing time and slope at the comparator inputs for that amplitude. They come
from the model's signal path: the photodiode pulse through the preamplifier's DC transfer and its
normalized transimpedance response, the post amplifier's DC transfer and its normalized response, and the
lattice and coupling response with the comparators attached. B and t_dmin are fitted to the timing
comparator's own ramps of 3 to 40 mV/ns, and U_off is found by bisection. Jitter is the rms noise at the
decision over SR at the crossing. That noise is sigma_v, the rms noise at the comparator inputs from a
``.noise`` of the whole channel with ``eq`` released, integrated to 1 GHz, and the timing comparator's own
input-referred noise, added as powers. The comparator's noise comes from a ``.noise`` of ``tcomp`` held at
U_off on the channel's lattice and coupling: its devices' noise at the second stage's output, integrated
over the same band, over the midband gain to that node. The SNR is the first lobe's peak at the comparator
inputs over sigma_v alone. ngspice's devices are silent in transient, so jitter is known from the model
only.

Figures of the ``model`` bench in the CI run of commit 49eeed7, each fitted to block simulations at its
own corner, with the preamplifier core and the detector's analog leaves extracted:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - walk agreement with the six shots on transistors (ps)
     - at most 100
     - 3.3
     - 9.2
     - 26.1
   * - jitter sigma at an SNR of 20 (ns)
     - at most 1.5 (stretch)
     - 0.655
     - 0.827
     - 0.559
   * - jitter sigma of the 6 uA shot (ns)
     -
     - 0.148
     - 0.155
     - 0.154
   * - walk, model and transistors (ps)
     -
     - 44.5, 45.2
     - 68.2, 66.0
     - 43.8, 58.2
   * - input-referred noise, model and ``.noise`` (pA/rtHz)
     -
     - 8.86, 8.93
     - 8.51, 8.55
     - 9.35, 9.44
   * - noise terms: feedback resistors, input devices, post amplifier (pA/rtHz)
     -
     - 1.11, 1.07, 8.73
     - 0.95, 0.78, 8.42
     - 1.26, 1.39, 9.16
   * - rms noise at the comparator inputs, sigma_v (mV)
     -
     - 0.336
     - 0.330
     - 0.346
   * - timing comparator's input-referred noise (mV)
     -
     - 0.185
     - 0.143
     - 0.230
   * - B (ns*sqrt(mV/ns)), t_dmin (ns), U_off (mV)
     -
     - 1.146, 1.865, 1.487
     - 0.979, 2.087, 1.262
     - 1.295, 1.621, 1.687

The three noise terms add as powers. The post amplifier's term is most of the total, which is why the noise
row is not met.

An SNR of 20 belongs to a pulse of about 1.4 uA, below the arming threshold, so the 6 uA figure is the
faintest armed shot's.

``make walk-sweep`` and ``make jitter`` fit the model afresh at tt and write the walk over 55 amplitudes
(``doc/walk_sweep.csv``) and the jitter against SNR from 5 to 100 (``doc/jitter.csv``), each with the
command and commit in its header. At commit 32db71b, whose circuits are those of the CI run above, the walk
over the 55 amplitudes was 44.5 ps, as over the six shot amplitudes.

Plots
-----

``make plots`` runs ``preamp_ac``, ``noise``, ``wake`` and ``model`` at tt with ``signoff sim`` and draws
the plots below from their records into ``doc/plots/``, with the model's walk record over the transistor
shots. The plots here were drawn by ``make plots`` on the design of commit 32db71b, whose circuits are
those of the CI run above.

.. figure:: plots/walk.png

   Delay against amplitude at tt, each set about its own mean at the six shot amplitudes: the model's
   sweep and the six whole-channel shots on transistors.

.. figure:: plots/transimpedance.png

   Differential transimpedance of the extracted preamplifier core with the photodiode, pads and post
   amplifier as load, tt.

.. figure:: plots/input_noise.png

   Input-referred noise density at the post amplifier outputs with the lattice as load, tt. Below 1 MHz
   the density rises as flicker noise.

.. figure:: plots/wake_up.png

   Timing shift of a 20 uA shot against the settled shot, by the time from ``en`` rising, tt. Shots before
   0.8 us give no edge, because the wake timer still holds ``eq`` high.

.. figure:: jitter.png

   Model jitter sigma against SNR, tt (``make jitter``), with the timing comparator's own noise.

.. figure:: preamp_layout.png

   The drawn preamplifier core (``make picture``).

.. figure:: tcomp_layout.png

   The drawn timing comparator: tails, the first pair with its neutralising devices, the interleaved U_off
   loads, the second and third stages, the output chain and the bias, from bottom to top.

.. figure:: acomp_layout.png

   The drawn arming comparator.

.. figure:: rc_lattice_layout.png

   The drawn lattice: the MIM cross-quad and the interleaved resistor row.

.. figure:: ac_couple_layout.png

   The drawn coupling: the MIM cross-quad, the interleaved bias resistors and each side's switches under
   its own column.

What is not verified
--------------------

The following are not met, or were not run, and are stated here so that the table is not read as more
than it is.

* The input-referred noise is 8.64 to 9.58 pA/rtHz against at most 3 at every corner. The post amplifier's
  split tails give about 8.8 pA/rtHz of it and the preamplifier about 1.9. Post amplifiers with one tail at
  the centre of each pair's degeneration were reviewed in three versions and one was simulated: its noise
  was 2.42 to 3.58 pA/rtHz, but its linearity error 14.9 to 22.7 %, because at 1.71 V the second pair
  cannot swing 0.4 V per side with the DC drop that the centre tap puts in its degeneration.
* The post amplifier's linearity at each corner's own supply and temperature misses 2 % at tt and fast,
  its headroom over the 0.9 V peak misses the project's 25 mV at slow and fast, and both miss in mismatch
  samples at 1.71 V and -40 C (see the table).
* The preamplifier core and the detector's four analog leaves are drawn. The post amplifier and the bias
  are simulated from their schematics with estimated wire loads, the wire loads between blocks are
  estimated from the drawn blocks' sizes, and the channel as a whole has no layout.
* The crossed corners (slow and hot, fast and cold, fast and hot at 1.71 V, sf, fs, and resistors and
  capacitors against the transistors) are run by hand outside CI. There, the post amplifier's linearity,
  driven by the extracted preamplifier, reaches 2.6 to 5.4 % at four corners against 2 %, its headroom over
  0.9 V falls below the project's 25 mV at six, the noise is 8.7 to 9.1 pA/rtHz, U_off / B leaves its band
  at five, and the lattice crossing walk leaves the project's 40 ps at sf and ff with res and cap high.
* Mismatch is run on the detector, fed the typical post amplifier's pulses, on the two comparators, and
  on the preamplifier and post amplifier together in ``postamp_dc``.
* The controller is simulated as RTL, in Icarus on its own and inside ngspice on the transistor channel.
  Its routed netlist is timed by OpenSTA but not simulated.
* Supply rejection and substrate coupling are not simulated. The pads and ESD are a 1 pF capacitor on each
  input, and the photodiode is a 2 pF capacitor and a current source.
* The noise of the whole channel is from ``.noise`` of its operating point. Jitter comes from the model only.
