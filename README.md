# ariel-timer

ariel-timer is the receive channel of a pulsed time-of-flight distance sensor in SKY130 at 1.8 V. It takes
one photodiode current pulse (6 to 60 uA peak, 40 ns wide) and gives one walk-compensated timing edge.
The channel is fully differential. A 10 kOhm transimpedance preamplifier and a post amplifier of gain 1.2
drive a high/lowpass lattice with a 2 MHz corner, whose all-pass output crosses zero at the same time for
every amplitude. A continuous-time comparator fires at that crossing, and a small offset in its first
stage, made from the comparator's own bias current, makes faint pulses cross earlier so that the
comparator's slope-dependent delay cancels. An arming comparator against a pin-set threshold lets the
edge through only for pulses above the threshold and only within about 150 ns of arming. The channel
sleeps with `en` low and is ready to time a pulse 0.8 to 1.0 us after `en` rises. It times correctly on top
of 0 to 5 uA of DC photodiode current (ambient light).

```
          +--------+   +---------+   +-----------+   +-----------+   +-------+   +----------+
 inp ---->|        |-->|         |-->|           |-->|           |-->| tcomp |-->|          |--> out
 (2 pF)   | preamp |   | postamp |   | rc_lattice|   | ac_couple |   +-------+   | arm_gate |--> armed
 inn ---->| 10 k   |-->|  x1.2   |-->|   2 MHz   |-->|  eq, vcm  |-->| acomp |-->|          |
          +--------+   +---------+   +-----------+   +-----------+   +---^---+   +----^-----+
 en, clear --> wake_timer (pd, eq)           bias (ib_*, vcm)             thr           eq
```

The preamplifier core is drawn (`layout/preamp.tcl`, Magic device generators) and every bench simulates
its extracted netlist with wiring capacitance. The other blocks are simulated from their schematics with
estimated wire loads.

![preamplifier core](doc/preamp_layout.png)

The design follows the high/lowpass timing discriminator with offset walk compensation described in
"Laser Pulse Timing Detector" (section 4, Timing Detection).

## Results

Figures of the CI run of commit ea231b6 on 2026-12-20 (`.ci/run` on a clean clone with an empty HOME:
`signoff run signoff/ariel.toml`, verdict SIGNOFF OPEN, and `signoff run signoff/preamp.toml`, verdict
SIGNOFF PASS) at tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V,
85 C, res and cap low). The preamplifier is simulated from its extracted layout (capacitance only) in
every bench, and every other block from its schematic with estimated wire loads. The extracted core
passes DRC in the PDK's KLayout deck and in Magic with no error and matches its schematic in LVS.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| correct shots of seven | 7 | 7 | 7 | 7 |
| walk over 6 to 60 uA (ps) | at most 200 (50 at tt, stretch) | 61.0 | 178.2 | 79.3 |
| walk across 30 mismatch samples at tt, worst (ps) | at most 1000 | 575 (sample 13) | | |
| wake-up (us) | at most 2 | 0.80 | 1.00 | 0.80 |
| active power (mW) | at most 11 | 8.63 | | |
| power-down current (uA) | at most 5 | 0.00375 | 0.0003 | 0.864 |
| preamplifier bandwidth, extracted core, in both configurations (MHz) | at least 10 | 15.8 | 12.4 | 20.7 |
| transimpedance (kOhm) | 9.5 to 10.5 | 9.99 | | |
| differential phase margin (deg) | at least 50 | 110.0 | 128.5 | 93.5 |
| common-mode phase margin (deg) | at least 50 | 81.0 | 87.7 | 66.9 |
| input-referred noise (pA/rtHz) | at most 3 | 8.99 | 8.55 | 9.55 |
| post amplifier gain at 5 MHz | 1.1 to 1.3 | 1.204 | 1.258 | 1.171 |
| post amplifier linearity at 1.71 V, -40 C (%) | at most 2 | 0.61 | 1.25 | 1.66 |
| bias start-up (us) | at most 1 | 0.32 | 0.40 | 0.26 |

The project's own rows from the same run:

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| lattice crossing walk, no comparator delay (ps) | at most 40 | 10.0 | 128.8 | 22.7 |
| preamplifier headroom (mV) | at least 50 | 124.5 | 104.4 | 127.3 |
| post amplifier headroom over the swing (mV) | at least 25 | 44.5 | 37.0 | 45.0 |
| comparator offset U_off (mV) | 1 to 3 | 2.00 | 1.73 | 2.24 |
| U_off / B | 1.19 to 1.36 | 1.231 | 1.219 | 1.279 |
| comparator output reversals | 0 | 0 | 0 | 0 |
| false edges in the hazard cases | 0 | 0 | 0 | 0 |
| edges from a 75 uA overload | 1 | 1 | 1 | 1 |
| delay of the 75 uA overload against 60 uA (ps) | at most 1000 | 0.7 | 77.2 | 16.8 |
| delay shift of 6 uA after a cleared 60 uA shot (ps) | at most 200 | 5.7 | 37.7 | 1.1 |
| delay shift from 2.5 and 5 uA of ambient light (ps) | at most 100 | 13.2 | 67.4 | 15.1 |
| walk with 0 to 5 uA of ambient light, 6 and 60 uA (ps) | at most 200 | 15.2 | 156.4 | 57.5 |
| wake shot on 5 uA of ambient light against settled (ps) | at most 100 | 2.5 | 4.3 | 0.7 |
| timing comparator switching point over 30 samples (mV) | -2 to 6, sigma at most 1.5 | -0.25 to 4.16, sigma 0.98 | | |
| arming comparator trip point over 30 samples (mV) | 14 to 26, sigma at most 2 | 17.05 to 23.18, sigma 1.29 | | |

The timing comparator's fitted delay constant B is 1.63 ns*sqrt(mV/ns) at typical, with t_dmin = 2.01 ns
(`tcomp_ramp`).

Two faults are planted and caught in that run: the bias start-up device with its drain on the wrong net
(`tests/faults/bias_startup_drain.patch`, caught by `bias_start`), and a feedback resistor of the drawn
core 3 um short (`tests/faults/short_feedback_resistor.patch`, caught by LVS).

Rows not met, and parts not built yet, are listed with their figures in `signoff/pending`, which CI
prints. The input-referred noise is out of reach with the specified post amplifier within 11 mW (the
post amplifier's split tails give 8.8 pA/rtHz of it, the preamplifier 1.9), and the lattice crossing walk
at slow is 128.8 ps against the project's 40 ps. The stretch walk row at typical is missed at 61.0 ps,
because the larger comparator input pairs that hold the mismatch walk raised B. The crossed corners, run
by hand, are recorded in `doc/design_notes.rst`.

## Model

`ariel/model.py` computes noise, walk and jitter from block simulations that its command bench (`model`)
runs at the same corner, and compares its walk with six whole-channel shots on transistors run in the same
bench. The decks it writes are in `benches/model/`, and every run simulates afresh.

The input-referred noise is the sum of three terms at the post amplifier outputs: the feedback resistors
(4kT/R of the 10 kOhm transimpedance), the preamplifier input devices' voltage noise shaped by the
capacitance at each input (photodiode, pad, gates, feedback capacitors and extracted wiring), and the post
amplifier's input noise. The transimpedance and post amplifier responses come from the `.ac` of the noise
bench's circuit, the input devices' noise from a `.noise` of copies of those devices at their operating
point, and the post amplifier's noise from its own `.noise` with the lattice as load. The figure is divided
as the specification's noise row divides it and is printed beside the `.noise` figure of `benches/noise.sp`,
run in the same bench.

The signal path takes the 40 ns photodiode pulse through the preamplifier's DC transfer and its normalized
transimpedance response, the post amplifier's DC transfer and its normalized response, and the response of
the lattice and coupling with the comparators attached. The responses come from an `.ac` of the whole
channel with `eq` released, and the DC transfers from a sweep of the photodiode current, so the post
amplifier's compression moves the crossing. Each shot's delay is t_cross + t_dmin + B / sqrt(SR) - U_off / SR,
with B and t_dmin fitted to the timing comparator's ramps of 3 to 40 mV/ns and U_off found by bisection, as
in `tcomp_ramp`. Jitter is sigma_v / SR at the crossing, where sigma_v is the rms noise at the comparator
inputs from a `.noise` of the whole channel to 1 GHz, and the SNR is the first lobe's peak at the comparator
inputs over sigma_v.

Figures of `signoff sim signoff/ariel.toml model` at commit 2a8a812:

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| walk agreement with the transistors over six amplitudes (ps) | at most 100 | 22.3 | 38.8 | 47.7 |
| jitter sigma at an SNR of 20 (ns) | at most 1.5 (stretch) | 0.55 | 0.73 | 0.46 |
| model walk / transistor walk (ps) | | 41.0 / 61.0 | 193.9 / 178.2 | 50.6 / 79.3 |
| input-referred noise, model / `.noise` (pA/rtHz) | | 8.93 / 8.99 | 8.51 / 8.55 | 9.45 / 9.55 |
| rms noise at the comparator inputs (mV) | | 0.344 | 0.335 | 0.355 |

The third planted fault, the post amplifier's RS2 drawn 2.85 um wide instead of 1.41 um
(`tests/faults/postamp_degeneration_width.patch`), is caught by `postamp_gain` (gain 1.99, 2.10 and 1.92 at
tt, slow and fast on a patched copy) and moves the model's walk at tt from 41.0 to 214.5 ps.

## Use

The project needs ngspice, xschem, Magic and KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the
specification, and only a last line of `SIGNOFF PASS` is signed off. Python 3.11 runs the measurement code
and the tests, and `make channel` and `make test` install the packages of `requirements.txt` themselves.
On a fresh machine:

| command | what it does |
| --- | --- |
| `make channel` | netlists every cell and runs the whole channel at typical: six timed shots and one below the threshold, printing each delay and the walk |
| `make test` | netlists every cell and runs the pytest suite (the test command of CI) |
| `make layout` | draws the preamplifier core in batch Magic into `build/layout/` (GDS and extraction stay out of the repository) |
| `make picture` | writes `doc/preamp_layout.png` from the drawn core with KLayout |
| `make pulses` | writes the typical post amplifier's pulses for the detector mismatch bench into `tests/cases/`, through `signoff sim` with the extracted preamplifier |
| `make walk-sweep` | fits the model afresh at typical (`signoff sim corners/model.toml model_fit`) and writes its walk over 6 to 60 uA in 55 amplitudes to `doc/walk_sweep.csv` and `doc/walk_sweep.png` |
| `make jitter` | fits the model the same way and writes its jitter sigma against SNR from 5 to 100 to `doc/jitter.csv` and `doc/jitter.png` |
| `make signoff` | runs `signoff run signoff/ariel.toml`, every bench at every corner |

`.ci/run` installs the Python packages, netlists every cell, draws the preamplifier, runs `make test`,
runs `signoff run` on `signoff/ariel.toml` and `signoff/preamp.toml`, and prints `signoff/pending`. It
fails on a verdict of SIGNOFF FAIL or ERROR from either.

The crossed corners (slow and hot, fast and cold, fast and hot at 1.71 V, sf, fs, and resistors and
capacitors against the transistors) are kept in `corners/crossed.toml` and run by hand, outside CI, with
`signoff sim corners/crossed.toml BENCH --corner NAME`. Their figures are recorded in
`doc/design_notes.rst`, and the cases that miss are listed in `signoff/pending`.

## Ports

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | photodiode; positive current flows into `inp` and out of `inn`; 0 to 5 uA of DC current on top of the pulses |
| en | input | high to run, low for power-down |
| clear | input | high for at least 100 ns, at least 1 us after a pulse, and low again at least 200 ns before the next pulse; resets `out` and equalizes the coupling |
| thr | input | arming threshold, referred to `vcm` (20 mV above it in every testbench) |
| vcm | output | detector common-mode reference, 0.61 vdd, off in power-down |
| out | output | rises at the timing point and holds until `clear` or `en` low; drives 100 fF |
| armed | output | high during the arming window |

The 200 ns after `clear` lets the charge injected by the equalize gates die away; a shot sooner than that
can move by tens of ps.

## Testbenches and CI time

Each whole-channel shot is its own transient run from the operating point, with `clear` pulsed first and
the pulse 210 ns after `clear` falls. The CPU times are user seconds of one `signoff sim` run at typical on
this project's 8-core machine, taken one bench after another while two other simulations ran.

| bench | what it runs | CPU at tt (s) |
| --- | --- | --- |
| `bias_start` | supply ramp and `en` step with the real consumers; every output must end in its window | 28.2 |
| `preamp_ac` | `.ac` with photodiode, pads and post amplifier load; `.op` headroom from the device table | 10.1 |
| `preamp_loop` | differential and common-mode loop gain, opened between `oap`/`oan` and `outp`/`outn` in the bench | 11.6 |
| `noise` | `.noise` of preamplifier and post amplifier with the lattice as load, with each one's share | 9.4 |
| `postamp_dc` | gain at 5 MHz with the lattice, DC linearity sweep, headroom (run at the corner and at 1.71 V, -40 C) | 11.9 |
| `tcomp_ramp` | comparator ramps of 3 to 40 mV/ns from the bias's own `vcm`, U_off by bisection, reversal sweeps | 15.9 |
| `comp_offset` | switching points of both comparators by bisection, 30 mismatch samples at tt | 117.0 (30 samples) |
| `channel` | whole channel, seven shots | 106.8 |
| `hazards` | whole channel: late `clear`, early pulse, faint pulse on the tail, `en` falling in a shot, memory after `clear`, 60 and 75 uA | 171.1 |
| `ambient` | whole channel: 6 and 60 uA on 0, 2.5 and 5 uA of DC current, and a wake shot on 5 uA | 84.2 |
| `wake` | whole channel, eight 20 uA shots from 0.2 to 2.0 us after `en` and a settled reference | 88.8 |
| `power` | whole channel, `en` low then high | 11.9 |
| `detector_mc` | detector replaying the typical post amplifier pulses, one mismatch sample | 39.7 a sample (30 at tt) |
| `model` | command bench: block simulations for the model, the model, and the six timed shots of the whole channel | 116.1 |
| `signoff run signoff/preamp.toml` | DRC, LVS and extraction of the drawn core, `preamp_ac` on it at three corners, the layout fault | 34.2 |

A whole `.ci/run` took 58.8 CPU minutes (11.2 minutes of wall time on 8 cores) for commit ea231b6,
timed side by side on this machine with the `.ci/run` of commit 978d44b, the first channel, which took
93.2 CPU minutes: a ratio of 0.63. Both ran from clean clones with an empty HOME, started 11 minutes apart and overlapping for 8 minutes.

## Files

| folder | contents |
| --- | --- |
| `cells/` | leaf cells, xschem schematics on the PDK's symbols |
| `spice/` | the `detector` and `ariel_channel` levels, hand-written SPICE |
| `layout/` | the preamplifier core in Magic Tcl and the script for its picture |
| `benches/` | ngspice testbenches, one deck a bench, and in `benches/model/` the decks that the model bench completes with its header and netlist |
| `ariel/` | measurement code (`measure.py`, `headroom.py`, `noise_split.py`), the pulse writer (`pulses.py`) and the model (`model.py`) |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, the copies of the locked limits and the pending list |
| `corners/` | the crossed corners, run by hand outside CI, and the typical-only configuration that fits the model for `make walk-sweep` and `make jitter` |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `doc/` | design review, design notes, the layout picture and the model's walk and jitter records |
