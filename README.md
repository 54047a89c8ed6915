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

The preamplifier core and the four analog leaves of the timing detector (`tcomp`, `acomp`, `rc_lattice`,
`ac_couple`) are drawn in Magic Tcl from the kit's device generators (`layout/*.tcl`), and every bench
simulates their extracted netlists with wiring capacitance. The post amplifier and the bias are simulated
from their schematics with estimated wire loads, and so are the two logic leaves, `wake_timer` and
`arm_gate`, which are standard-cell logic with a kit RC and stay schematics. The wire loads between the
blocks are estimated from the drawn blocks' sizes.

| preamplifier core | timing comparator | arming comparator | lattice | coupling |
| --- | --- | --- | --- | --- |
| ![preamplifier core](doc/preamp_layout.png) | ![timing comparator](doc/tcomp_layout.png) | ![arming comparator](doc/acomp_layout.png) | ![lattice](doc/rc_lattice_layout.png) | ![coupling](doc/ac_couple_layout.png) |

The design follows the high/lowpass timing discriminator with offset walk compensation described in
"Laser Pulse Timing Detector" (section 4, Timing Detection).

## Results

Figures of the CI run of commit 49eeed7 on 2026-12-20 (`.ci/run` on a clean clone with an empty HOME), at tt
(1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V, 85 C, res and cap low).
`signoff run signoff/ariel.toml` ended SIGNOFF OPEN, with 41 of 48 spec items passed and the seven open ones
listed in `signoff/pending`, and the configurations of the preamplifier core, `tcomp`, `acomp`, `rc_lattice`
and `ac_couple` each ended SIGNOFF PASS: zero DRC errors in the PDK's KLayout deck and in Magic, an LVS match
and their own row at every corner. The view column says what each figure was simulated on: extracted (the
block that the row judges is drawn and simulated from its layout with extracted capacitance), mixed (the
whole channel or the detector, with the preamplifier core and the detector's four analog leaves extracted and
the post amplifier, bias and logic as schematics with estimated wire loads), schematic (the judged block is a
schematic, driven as in the channel), model, mismatch, RTL or routed. The last column is the CI run of
commit 0c35975, run side by side with it, in which only the preamplifier core was drawn; its post amplifier
rows were taken over 0.8 V with an 80 uA triangle.

| figure | view | limit | tt | slow | fast | before the drawing, tt / slow / fast |
| --- | --- | --- | --- | --- | --- | --- |
| preamplifier bandwidth (MHz) | extracted | at least 10 | 15.8 | 12.4 | 20.8 | 15.8 / 12.4 / 20.8 |
| transimpedance (kOhm) | extracted | 9.5 to 10.5 | 9.99 |  |  | 9.99 |
| differential phase margin (deg) | extracted | at least 50 | 109.8 | 128.2 | 93.2 | 109.8 / 128.2 / 93.2 |
| common-mode phase margin (deg) | extracted | at least 50 | 80.8 | 87.4 | 66.7 | 80.8 / 87.4 / 66.7 |
| input-referred noise (pA/rtHz) | mixed | at most 3 | 8.93 | 8.55 | 9.44 | 9.04 / 8.64 / 9.58 |
| post amplifier gain at 5 MHz | schematic | 1.1 to 1.3 | 1.21 | 1.27 | 1.17 | 1.21 / 1.27 / 1.17 |
| post amplifier linearity at 1.71 V, -40 C (%) | schematic | at most 2 | 0.539 | 0.907 | 1.16 | 0.571 / 0.995 / 1.30 |
| bias start-up (us) | schematic | at most 1 | 0.332 | 0.408 | 0.267 | 0.319 / 0.394 / 0.255 |
| correct shots of seven, typical | mixed | at least 7 | 7 |  |  | 7 |
| correct shots of seven | mixed | at least 7 | 7 | 7 | 7 | 7 / 7 / 7 |
| walk over 6 to 60 uA (ps) | mixed | at most 200 | 45.2 | 66.0 | 58.2 | 29.3 / 69.1 / 44.2 |
| walk over 6 to 60 uA, typical (stretch) (ps) | mixed | at most 50 | 45.2 |  |  | 29.3 |
| detector walk over 30 mismatch samples (ps) | mismatch | at most 1000 | 25.1 to 477.2 |  |  | 15.7 to 645.9 |
| wake-up (us) | mixed | at most 2 | 0.8 | 1 | 0.8 | 0.8 / 1 / 0.8 |
| active power (mW) | mixed | at most 11 | 8.56 |  |  | 8.56 |
| power-down current (uA) | mixed | at most 5 | 0.00396 | 0.000475 | 0.869 | 0.00375 / 0.0003 / 0.864 |
| model walk against transistors (ps) | model | at most 100 | 3.34 | 9.19 | 26.1 | 7.71 / 18.9 / 22.8 |
| model jitter at SNR 20 (stretch) (ns) | model | at most 1.5 | 0.655 | 0.827 | 0.559 | 0.636 / 0.789 / 0.558 |
| controller testbench mismatches | RTL | at most 0 | 0 |  |  | 0 |
| controller outputs unknown after reset | RTL | at most 0 | 0 |  |  | 0 |
| controller setup slack, slow (ns) | routed | at least 0 | 7.02 |  |  | 7.02 |
| controller hold slack, slow (ns) | routed | at least 0 | 0.62 |  |  | 0.62 |
| controller setup slack, fast (ns) | routed | at least 0 | 10.6 |  |  | 10.6 |
| controller hold slack, fast (ns) | routed | at least 0 | 0.149 |  |  | 0.149 |
| controller route violations | routed | at most 0 | 0 |  |  | 0 |

The project's own rows from the same run:

| figure | view | limit | tt | slow | fast | before the drawing, tt / slow / fast |
| --- | --- | --- | --- | --- | --- | --- |
| preamplifier headroom (mV) | extracted | at least 50 | 124.5 | 104.4 | 127.3 | 124.5 / 104.4 / 127.3 |
| post amplifier headroom over 0.9 V (mV) | schematic | at least 25 | 36.9 | 13.9 | -8.28 | 82.7 / 41.0 / 65.6 |
| post amplifier linearity at the corner's supply and temperature (%) | schematic | at most 2 | 2.28 | 0.907 | 3.55 |  |
| post amplifier linearity at 1.71 V, -40 C, 30 samples (%) | mismatch | at most 2 | 0.34 to 2.87 |  |  |  |
| post amplifier headroom at 1.71 V, -40 C, 30 samples (mV) | mismatch | at least 25 | 3.38 to 31.3 |  |  |  |
| timing comparator offset U_off (mV) | extracted | 1 to 3 | 1.49 | 1.26 | 1.69 | 1.19 / 1.02 / 1.34 |
| U_off over delay constant B | extracted | 1.19 to 1.36 | 1.29 | 1.28 | 1.31 | 1.29 / 1.29 / 1.33 |
| comparator output reversals | extracted | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 |
| lattice crossing walk (ps) | mixed | at most 40 | 31.5 | 37.0 | 32.2 | 28.3 / 40.6 / 28.4 |
| 6 uA first lobe over the arming trip point | mixed | at least 1.5 | 1.86 | 2.07 | 1.58 | 1.95 / 2.20 / 1.66 |
| false edges in the hazard cases | mixed | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 |
| edges from a 75 uA overload | mixed | 1 to 1 | 1 | 1 | 1 | 1 / 1 / 1 |
| 75 uA overload delay against 60 uA (ps) | mixed | at most 1000 | 53.6 | 44.2 | 45.1 | 54.5 / 29.3 / 44.7 |
| 6 uA shift after a cleared 60 uA shot (ps) | mixed | at most 200 | 8.57 | 44.1 | 0.532 | 7.16 / 37.9 / 0.814 |
| delay shift from ambient light (ps) | mixed | at most 100 | 28.7 | 26.8 | 15.3 | 25.9 / 22.6 / 17.7 |
| walk with 0 to 5 uA of ambient light (ps) | mixed | at most 200 | 52.2 | 28.8 | 61.9 | 37.4 / 50.5 / 46.7 |
| wake shot on ambient light against settled (ps) | mixed | at most 100 | 1.92 | 4.09 | 0.558 | 0.763 / 4.49 / 0.482 |
| timing comparator switching point, 30 samples (mV) | mismatch | -2 to 6 | -2.64 to 4.33 |  |  | -1.65 to 4.12 |
| timing comparator switching point sigma (mV) | mismatch | at most 1.5 | 1.62 |  |  | 1.33 |
| arming comparator trip point, 30 samples (mV) | mismatch | 14 to 26 | 17.4 to 22.8 |  |  | 17.1 to 23.2 |
| arming comparator trip point sigma (mV) | mismatch | at most 2 | 1.55 |  |  | 1.29 |
| controller on the channel, wrong reports | mixed | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 |
| controller on the channel, clear width (ns) | mixed | at least 100 | 120.1 | 120.2 | 120.1 | 120.1 / 120.2 / 120.1 |
| controller on the channel, pulse after clear (ns) | mixed | at least 200 | 298.2 | 298.0 | 298.3 | 298.2 / 298.0 / 298.3 |
| controller on the channel, trigger after clear (ns) | mixed | at least 200 | 219.8 | 219.8 | 219.9 | 219.8 / 219.8 / 219.9 |

Each drawn block's own configuration, on its extracted layout alone:

| figure | view | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| preamplifier bandwidth, preamplifier configuration (MHz) | extracted | at least 10 | 15.8 | 12.4 | 20.8 |
| U_off over B, timing comparator configuration | extracted | 1.19 to 1.36 | 1.29 | 1.29 | 1.31 |
| arming trip point with thr at 20 mV, arming comparator configuration (mV) | extracted | 18 to 22 | 20.1 | 21.0 | 19.8 |
| lattice crossing walk, drawn against schematic lattice (ps) | extracted | at most 4 | 1.34 | 0.26 | 2.82 |
| comparator input step when eq falls, coupling configuration (uV) | extracted | at most 20 | 4.19 | 1.56 | 7.33 |

| block | area (um2) | width x height (um) | extracted wiring (fF, all nets) |
| --- | --- | --- | --- |
| preamp | 53,064 | 252.3 x 210.3 | 2,281 |
| tcomp | 4,537 | 50.6 x 89.7 | 372 |
| acomp | 2,004 | 40.0 x 50.1 | 219 |
| rc_lattice | 2,309 | 57.8 x 39.9 | 167 |
| ac_couple | 4,326 | 67.9 x 63.8 | 337 |

The timing comparator's fitted delay constant B is 1.15, 0.98 and 1.29 ns*sqrt(mV/ns) at tt, slow and fast,
with t_dmin 1.86, 2.09 and 1.62 ns (the `model` bench's fit to the comparator's ramps). The drawn comparator's
wiring raised B by about a quarter, and its U_off load step was raised from 1.6 to 1.95 % to keep U_off / B in
its band, which moved U_off by more than its margin (design notes, Wiring raises the timing comparator's B).
The wider offset spread of the drawn comparator over mismatch is listed in `signoff/pending`.

The channel benches set `thr` 16 mV above `vcm`, the datasheet's setting, and the comparator benches
(`tcomp_ramp`, `comp_offset`) 20 mV, because their rows hold the trip point's offset from the setting. The
`ambient` bench times its 6 and 60 uA shots on 0, 2.5 and 5 uA of DC current 209 ns after `clear` falls,
and 6 uA on 0 and 5 uA at 220 ns, where the controller's trigger comes, and at 700 ns. Each shot is
compared with its twin without DC current at the same amplitude and time.

Five faults are planted and caught in that run: the bias start-up device with its drain on the wrong net
(`tests/faults/bias_startup_drain.patch`, caught by `bias_start`, which printed no start-up time), a post
amplifier degeneration resistor drawn 2.85 um wide instead of 1.41 um
(`tests/faults/postamp_degeneration_width.patch`, caught by `postamp_gain`), the controller's second
synchroniser flop fed from `out` directly (`tests/faults/synchroniser_bypass.patch`, caught by
`logic_bench`), a feedback resistor of the drawn core 3 um short (`tests/faults/short_feedback_resistor.patch`,
caught by LVS), and the output taps of the drawn timing comparator's two U_off loads exchanged
(`tests/faults/tcomp_offset_taps_swapped.patch`, caught by LVS; on a patched copy run by hand at tt, `tcomp_ramp` read U_off as -1.52 mV).
On a patched copy of the design of commit 4f3f2de run by hand at tt (`signoff sim signoff/ariel.toml model
--corner tt`), the post amplifier fault moved the model's walk from 28.6 to 245.9 ps and its sigma_v from
0.362 to 0.538 mV.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, the controller's registers and
timing, the electrical table of this run with min, typ and max and the view of every row, the model, the
plots and the layouts.

Rows not met are listed with their figures and runs in `signoff/pending`, which CI prints. The input-referred
noise is out of reach with the specified post amplifier on 1.71 V within 11 mW: the post amplifier's split
tails give 8.7 pA/rtHz of it and the preamplifier 1.9, and its three attempts are recorded under
`doc/attempts/`. The post amplifier misses 2 % of linearity at the corners' own supply and temperature at tt
and fast, and 25 mV of headroom over the real 0.9 V peak at slow and fast, and both miss in some mismatch
samples; one attempt to mend the linearity is recorded in `doc/design_notes.rst`. The crossed corners, run by
hand, are recorded in `doc/design_notes.rst` with their misses in `signoff/pending`.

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
in `tcomp_ramp`. Jitter is the rms noise at the decision over SR at the crossing. That noise is sigma_v, the
rms noise at the comparator inputs from a `.noise` of the whole channel to 1 GHz, and the timing
comparator's own input-referred noise, added as powers. The SNR is the first lobe's peak at the comparator
inputs over sigma_v alone.

The comparator's own noise comes from a `.noise` of `tcomp` held at U_off from the ramp deck, on the
channel's amplifiers, lattice and coupling with `eq` released and with `acomp` and `arm_gate` as load
(`benches/model/comparator.sp`). The output noise of the comparator's devices at its second stage's
differential output, integrated from 1 kHz to 1 GHz as sigma_v is, is divided by the gain from the
comparator inputs to that node at 100 kHz. The gain falls above about 40 MHz, so the input pair's white
noise counts only within the comparator's own bandwidth. The bench prints the comparator's noise
(`comparator_noise_mv`) and, beside the jitter at an SNR of 20 (`jitter_ns`), the jitter of the 6 uA shot
(`jitter_6ua_ns`). A first lobe of 20 sigma_v belongs to a pulse of about 1.4 uA, which never arms the
channel.

Figures of the `model` bench in the CI run of commit 49eeed7, with the preamplifier core and the detector's
analog leaves extracted:

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| walk agreement with the transistors over six amplitudes (ps) | at most 100 | 3.3 | 9.2 | 26.1 |
| jitter sigma at an SNR of 20 (ns) | at most 1.5 (stretch) | 0.655 | 0.827 | 0.559 |
| jitter sigma of the 6 uA shot (ns) | | 0.148 | 0.155 | 0.154 |
| model walk / transistor walk (ps) | | 44.5 / 45.2 | 68.2 / 66.0 | 43.8 / 58.2 |
| input-referred noise, model / `.noise` (pA/rtHz) | | 8.86 / 8.93 | 8.51 / 8.55 | 9.35 / 9.44 |
| noise terms: feedback resistors, input devices, post amplifier (pA/rtHz) | | 1.11, 1.07, 8.73 | 0.95, 0.78, 8.42 | 1.26, 1.39, 9.16 |
| rms noise at the comparator inputs, sigma_v (mV) | | 0.336 | 0.330 | 0.346 |
| timing comparator's input-referred noise (mV) | | 0.185 | 0.143 | 0.230 |

`make walk-sweep` and `make jitter` fit the model afresh at tt and write `doc/walk_sweep.csv` and
`doc/jitter.csv` with their plots. `make plots` draws the datasheet's plots into `doc/plots/` from fresh
runs at tt. On the design of commit 32db71b, whose circuits are those of the CI run above, the model's walk
over 55 amplitudes from 6 to 60 uA was 44.5 ps, as over the six shot amplitudes.

## Use

The project needs ngspice, xschem, Magic and KLayout, Icarus Verilog, Yosys and OpenROAD with its flow
scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the
specification, and only a last line of `SIGNOFF PASS` is signed off. Python 3.11 runs the measurement code
and the tests, and `make channel` and `make test` install the packages of `requirements.txt` themselves.
On a fresh machine:

| command | what it does |
| --- | --- |
| `make channel` | netlists every cell, draws every layout and runs the whole channel at typical: six timed shots and one below the threshold, printing each delay, the walk and the 6 uA shot's margin over the arming trip point |
| `make test` | netlists every cell and runs the pytest suite (the test command of CI) |
| `make layout` | draws the preamplifier core and the detector's four analog leaves in batch Magic into `build/layout/` (GDS and extraction stay out of the repository) |
| `make picture` | writes `doc/CELL_layout.png` of every drawn block with KLayout |
| `make pulses` | writes the typical post amplifier's pulses for the detector mismatch bench into `tests/cases/`, through `signoff sim` with the drawn blocks extracted |
| `make nodesets` | writes the whole-channel benches' initial guesses of the operating point into `benches/channel_nodesets.inc`, from the tt channel; a test fails when they are older than the netlists |
| `make rtl` | compiles the controller's testbench and reset test into `build/logic/`, and the `sequence` bench's image into `build/rtl/sequence.vvp`, with Icarus |
| `make logic` | runs both and prints `failures` and `unknown_outputs` |
| `make flow` | runs the controller through the OpenROAD flow and prints its slack and route figures |
| `make walk-sweep` | fits the model afresh at typical (`signoff sim corners/model.toml model_fit`) and writes its walk over 6 to 60 uA in 55 amplitudes to `doc/walk_sweep.csv` and `doc/walk_sweep.png` |
| `make jitter` | fits the model the same way and writes its jitter sigma against SNR from 5 to 100 to `doc/jitter.csv` and `doc/jitter.png` |
| `make plots` | runs `preamp_ac`, `noise`, `wake` and `model` at typical and draws the datasheet's plots into `doc/plots/`, after `make walk-sweep jitter picture` |
| `make datasheet-table` | writes the datasheet's electrical table, `doc/electrical.rst`, from the values of the last `signoff run` of both configurations in `build/signoff/`; `RUN='...'` names the run |
| `make signoff` | runs `signoff run signoff/ariel.toml`, every bench at every corner |

`.ci/run` first runs `make channel` on the fresh clone, as a new user would, which installs the Python
packages, netlists every cell, draws every layout and times the channel at typical. It then compiles the
controller's testbenches and the `sequence` bench's Icarus image (`make rtl`), runs `make test`, runs
`signoff run` on the channel's configuration and on each drawn block's own (`signoff/ariel.toml`,
`preamp.toml`, `tcomp.toml`, `acomp.toml`, `rc_lattice.toml`, `ac_couple.toml`), and prints
`signoff/pending`. It fails on a verdict of SIGNOFF FAIL or ERROR from any of them.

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
| clear | input | high for at least 100 ns, at least 1 us after a pulse; resets `out` and equalizes the coupling |
| thr | input | arming threshold, referred to `vcm`; 14 to 16.5 mV above it (16 mV in the channel testbenches, 20 mV in the comparator testbenches, whose rows hold the trip's offset from the setting) |
| vcm | output | detector common-mode reference, 0.61 vdd, off in power-down |
| out | output | rises at the timing point and holds until `clear` or `en` low; drives 100 fF |
| armed | output | high during the arming window |

The equalize and bypass gates inject charge when `clear` falls, and with DC photodiode current the lattice and
coupling then relax for a while. On 5 uA of DC current a 6 uA shot 29 ns after `clear` falls moved by -99 ps
at tt and -126 ps at slow against the same shot without DC current, beside the 100 ps of the `ambient_shift`
row (run by hand on a copy of the `ambient` bench with the pulse moved), so the channel needs 200 ns after
`clear` falls before a pulse. The shot controller keeps this gap itself. It fires the laser with its `fire`
output 220 ns after `clear` falls and opens the listen window from that trigger, so the pulse must follow the
trigger, and no other timing of the pulse against `clear` is required. The `ambient` bench times 6 uA on
5 uA of DC current at the trigger and 700 ns after `clear` falls, where it moved by at most 19 ps at tt, slow
and fast (see Results).

## Shot controller

`rtl/ariel_ctrl.sv` runs one shot of the channel at a time on the sensor's 50 MHz clock. A request raises
`en`, waits the programmed wake time, pulses `clear`, waits for the equalize charge to die away, raises
the laser trigger `fire`, opens the listen window with it, judges `out` through a two-flop synchroniser,
reports hit or miss with `done` and lowers `en`. `en` and `clear` drive the channel and `fire` the laser
driver directly, so each is the output of its own flop and cannot glitch. Every flop is reset by `rst_n`,
and the RTL has no initial values.

| port | direction | width | function |
| --- | --- | --- | --- |
| clk | input | 1 | 50 MHz sensor clock |
| rst_n | input | 1 | asynchronous reset, active low; must be released synchronously to `clk` |
| request | input | 1 | shot request, synchronous to `clk`, sampled on every rising edge |
| wake_cycles | input | 8 | wake time W in clock periods, taken with the request |
| listen_cycles | input | 8 | listen window L in clock periods, taken with the request |
| out | input | 1 | the channel's timing output, asynchronous |
| en | output | 1 | channel enable |
| clear | output | 1 | channel clear |
| fire | output | 1 | laser trigger, high for 2 periods once a shot |
| busy | output | 1 | a shot is running or a request is held |
| done | output | 1 | high for one period when the result is valid |
| hit | output | 1 | result, valid with `done` and held until the next `done` |

| register | width | function |
| --- | --- | --- |
| state | 3 | idle, wake, clear, settle, listen or drain |
| count | 8 | periods left in the present state |
| listen_last | 8 | L - 1 of the running shot |
| recovery | 6 | periods left before the next `clear` may rise |
| fire_left | 1 | `fire` stays high for one more period |
| held, held_wake, held_listen | 1, 8, 8 | the request held during a shot, with its two lengths |
| out_meta, out_sync | 1, 1 | synchroniser on `out` |
| out_last | 1 | previous synchronised sample, for the rising edge |
| sampled_in_window, judged_in_window | 1, 1 | window flag, delayed alongside the synchroniser |
| seen | 1 | a rising edge was judged inside the window |
| en, clear, fire, busy, done, hit | 1 each | the outputs |

### Timing

The rising edge of `clk` that samples a request also raises `en`. The shot then runs as below, with W and
L taken as 1 where they are programmed as 0.

| interval | periods | at 50 MHz |
| --- | --- | --- |
| `en` rising to `clear` rising (wake) | W, longer while the recovery runs | 20 ns to 5.1 us |
| `clear` high | 6 | 120 ns |
| `clear` falling to `fire` rising (settle) | 11 | 220 ns |
| `fire` high | 2 | 40 ns |
| `fire` rising to the end of the window (listen) | L | 20 ns to 5.1 us |
| end of the window to `done`, with `en` falling on the same edge | 2 | 40 ns |
| end of the window to the next `clear` rising (recovery) | at least 50 | 1 us |
| `en` low between two shots | at least 1 | 20 ns |

`clear` lasts 6 periods, one more than the 100 ns that the channel needs, so that unequal rise and fall delays
on the `clear` net cannot make the pulse shorter than 100 ns. For the same reason `fire` rises 11 periods
after `clear` falls, one more than the channel's 200 ns, so that unequal delays on the `clear` and `fire` nets
cannot bring an echo within 200 ns of `clear` falling at the channel. `fire` falls before `en`, even with L of
1, because `done` and `en` falling come two periods after the window. The controller does not enforce the
channel's own wake-up, which takes 0.8 to 1.0 us from `en` rising. A timed shot needs W of at least 50, and
smaller values are accepted for test.

The window holds the edges of `out` that come after the clock edge on which `fire` rises and no later than the
edge L periods after it. `out` is sampled on every edge by `out_meta`, and a hit is a sample of 1 taken on one
of the L window edges whose previous sample was 0. The window flag is delayed by the same two flops as the
samples, so the synchroniser's latency moves the judgement but not the window. The two periods of drain after
the window bring its last sample through the synchroniser before `done`. An `out` that is already high when
the window opens, after an edge between `clear` falling and the trigger for example, is therefore a miss, as
is an edge in the period after the window. An edge within a flop's setup and hold time of the first or last
window edge may fall either way.

### Requests and reset

A request during a shot is held one deep, with the `wake_cycles` and `listen_cycles` present at that
request, and further requests are dropped while one is held. A request in the last period of a shot (the
period before `done`) is held too. The held request starts one period after `done`, so `en` is low for
that period, and its `clear` still waits out the 1 us of recovery. A request in the period in which `done`
is high is taken as in idle and starts on the next edge. `busy` rises with `en` and falls with `done`,
unless a request is held, in which case it stays high.

`rst_n` clears every flop at once, so `en`, `clear`, `fire`, `busy`, `done` and `hit` are low during reset.
The held request and the recovery time are cleared too, so the first shot after a reset can clear the channel
sooner than 1 us after a window that the reset cut short.

### Verification

`sh benches/logic/run.sh` (the `logic` bench) compiles both testbenches from source with Icarus into
`build/logic/` and runs them. `benches/logic/ariel_ctrl_tb.sv` checks every output on every cycle against a
reference model in the testbench, which computes each shot as a schedule of clock edges. A channel model
drives `out` low while `clear` is high or `en` is low, and raises it at a time drawn from eleven plans for
each shot, placed against the trigger: no edge, inside the window, in its first or last period, just after it,
later, during the wake, during `clear`, between `clear` falling and the trigger, during the wake and inside
the window, and held high through `clear`. Apart from the model, the testbench checks hit or miss against the
plan, the width of `clear`, `clear` and `fire` only with `en` and out of reset, the time of `fire` after
`clear` falls (at least 200 ns and exactly 11 periods), the width of `fire` (exactly 2 periods), exactly one
trigger in every shot, and the recovery in time from the end of the window. It covers requests during a shot,
on and before the `done` period, held high for back to back shots, lengths of 0, 1, 2, 255 and random values,
and reset asserted in each of the six states with and without a held request, with a fixed seed. Coverage bins
that are hit too few times count as failures. `benches/logic/ariel_ctrl_reset_tb.sv` starts with every input
and flop unknown, asserts reset, and counts unknown outputs on every cycle afterwards while it runs shots and
asserts reset again with unknown inputs.

`sh flow/run.sh` (the `flow` bench) takes the controller through the stock OpenROAD flow scripts on sky130hd
with `flow/config.mk` and `flow/ariel_ctrl.sdc`, entirely under `build/flow/`, with `OR_SEED` fixed and
`NUM_CORES` from the environment (2 by default). The flow repairs at the ss_n40C_1v60 and ff_n40C_1v95 Liberty
corners. The script then times the routed database in OpenSTA with one corner loaded at a time
(`flow/sta.tcl`), with parasitics extracted by OpenRCX from the PDK's max (slow) and min (fast) calibre rules,
and counts detailed-route violations and unrouted nets. The SDC sets a 20 ns clock, a 5 % derate on early and
late paths, 8 ns of input and output delay (1 ns and 0 ns minimum), the output delay on every output including
`fire`, and bounds `out`, which is asynchronous, to one period into the synchroniser with no hold check.

| figure | limit | value |
| --- | --- | --- |
| mismatching cycles and failed checks of the testbench | 0 | 0 (256,029 cycles, 1,709 shots, 1,628 triggers) |
| unknown outputs after reset | 0 | 0 |
| setup slack at slow (ns) | at least 0 | 7.020 |
| hold slack at slow (ns) | at least 0 | 0.620 |
| setup slack at fast (ns) | at least 0 | 10.557 |
| hold slack at fast (ns) | at least 0 | 0.149 |
| detailed-route violations and unrouted nets | 0 | 0 |

These figures come from `signoff sim signoff/ariel.toml logic --corner tt` and `... flow --corner tt` on the
controller with the trigger. The shots cut short by a reset before their trigger account for the
difference between shots and triggers. The planted logic fault (`tests/faults/synchroniser_bypass.patch`)
feeds the synchroniser's second flop from `out` directly, which judges the window one period late. Applied
by hand to a copy of the sources, it made `sh benches/logic/run.sh` report 57,557 failures.

## Testbenches and CI time

Each whole-channel shot is its own transient run from the operating point, with `clear` pulsed first and
the pulse 210 ns after `clear` begins to fall (209 ns between their 50 % points), unless the table gives
other times. The whole-channel benches start their operating points from the guesses of `make nodesets`, and
hold their step limit only from 10 ns before each pulse until `out` rises or the record's required tail
ends. The CPU times are user seconds of one `signoff sim` run at typical of the design of commit 49eeed7 on
this project's 8-core machine, with four such runs going at once.

| bench | what it runs | CPU at tt (s) |
| --- | --- | --- |
| `bias_start` | supply ramp and `en` step with the real consumers; every output must end in its window | 39.6 |
| `preamp_ac` | `.ac` with photodiode, pads and post amplifier load; headroom from the device table | 7.8 |
| `preamp_loop` | differential and common-mode loop gain, opened between `oap`/`oan` and `outp`/`outn` in the bench | 11.2 |
| `noise` | `.noise` of preamplifier and post amplifier with the lattice as load, with each one's share | 8.7 |
| `postamp_dc` | the extracted preamplifier with photodiode and pads drives the post amplifier: gain at 5 MHz with the lattice, linearity and headroom over a slow triangle of photodiode current to 100 uA (`ariel.linearity`), run at the corner and at 1.71 V, -40 C; 30 mismatch samples at the latter | 18.0 (both runs; about 9 a sample) |
| `tcomp_ramp` | comparator ramps of 3 to 40 mV/ns from the bias's own `vcm`, U_off by bisection, reversal sweeps, input capacitance | 32.5 |
| `comp_offset` | switching points of both comparators by bisection, 30 mismatch samples at tt | 12.2 (one run) |
| `channel` | whole channel, seven shots, and the arming comparator's trip point from a slow triangle | 59.2 |
| `hazards` | whole channel: late `clear`, early pulse, faint pulse on the tail, `en` falling in a shot, memory after `clear`, 60 and 75 uA | 111.5 |
| `ambient` | whole channel: 6 and 60 uA on 0, 2.5 and 5 uA of DC current 209 ns after `clear` falls, 6 uA on 0 and 5 uA at 220 and 700 ns, and a wake shot on 5 uA | 74.8 |
| `wake` | whole channel, eight 20 uA shots from 0.2 to 2.0 us after `en` and a settled reference | 72.8 |
| `power` | whole channel, `en` low then high | 15.0 |
| `sequence` | `ariel_ctrl` in Icarus on the whole channel: a 20 uA shot and an empty window | 79.1 |
| `detector_mc` | detector replaying the typical post amplifier pulses, 30 mismatch samples | 85.3 for the nominal run and two samples (about 28 a sample) |
| `logic` | controller testbench against its model, and reset test, in Icarus | 6.9 |
| `flow` | controller through the OpenROAD flow, timed at slow and fast | 146.9 (NUM_CORES = 2), not timed again |
| `model` | command bench: block simulations for the model, the comparator's noise, the model, and the six timed shots of the whole channel | 124.2 |
| `preamp_ac` in `signoff/preamp.toml` | the drawn core's own row | 6.1 |
| `tcomp_ramp` in `signoff/tcomp.toml` | the drawn timing comparator's own row | 27.0 |
| `comp_offset` in `signoff/acomp.toml` | the drawn arming comparator's own row | 9.2 |
| `lattice_match` in `signoff/rc_lattice.toml` | two whole channels, one with the drawn lattice and one with its schematic, 6 and 60 uA | 34.7 |
| `equalize_step` in `signoff/ac_couple.toml` | whole channel without a pulse, the differential step at the comparator inputs when `eq` falls | 8.3 |

The `flow` figure is that of commit 2c9ecf9.

The whole `.ci/run` of commit 49eeed7 took 88.0 CPU minutes (5,175 s user and 108 s system, 23.6 minutes of
wall time on 8 cores), timed with `/usr/bin/time` side by side on this machine with the `.ci/run` of commit
0c35975, which took 76.6 CPU minutes (4,527 s user and 69 s system, 19.5 minutes of wall time): a ratio of
1.15. Both ran from clean clones with an empty HOME and were started together, so each ran on about half of
the machine. The same base commit took 3,959 to 4,596 CPU seconds in the four pairs run on this machine,
so one pair's ratio is known to about 0.1; the pair before this one, on commit 0ef5afd, whose benches
differ only in the detector bench's initial guesses (which changed its time by nothing measurable), gave
1.21 (4,817 s against 3,976 s).

### Controller on the channel

The `sequence` bench runs the shot controller `ariel_ctrl` on the whole transistor channel at every corner.
Icarus simulates the controller inside ngspice through the XSPICE model `d_cosim`, from the image that
`make rtl` compiles. The image's top, `benches/sequence_top.sv`, joins the controller's ports into one input
and one output vector, makes the 50 MHz clock, the reset and two requests, and holds the settings: a wake
time of 60 periods (1.2 us, against the channel's 0.8 to 1.0 us) and a listen window of 20 periods (0.4 us
from the trigger). `en` and `clear` reach the channel, and `fire` the laser driver's input, through
sky130_fd_sc_hd__buf_2 cells on the channel's supply, and `out` returns through an ADC bridge. The first
shot carries a 20 uA pulse placed as the echo of its trigger, 80 ns after the clock edge that raises
`fire` (1.67 us, from the bench's fixed schedule of reset, requests and lengths), and must be reported as a
hit. The second wakes the channel again from power-down with no pulse and must be a miss.
`ariel/sequence.py` reads each report as `hit` half a clock period after `done` rises.

| figure | meaning | limit |
| --- | --- | --- |
| `wrong_reports` | reports that differ from hit then miss, plus a missing or extra `done` | 0 |
| `clear_ns` | least width of `clear` at the channel's pin | at least 100 |
| `trigger_after_clear_ns` | least time from `clear` falling at the channel's pin to `fire` rising at its buffer, over both shots | at least 200 |
| `pulse_after_clear_ns` | time from `clear` falling to the pulse | at least 200 |
| `pulse_after_trigger_ns` | time from `fire` rising to the pulse, printed only | |

The clock is made in the Icarus image rather than by an XSPICE source, because `d_cosim` advances Icarus at
every accepted analog step and a bridged clock would add two input events a period. Only hit or miss is
judged, so the bench runs with a 1 ns step limit. `signoff sim signoff/ariel.toml sequence --corner tt`
reported hit then miss (`wrong_reports` 0), with `clear` 120.1 ns wide, the trigger 219.8 ns after `clear`
falls, and the pulse 298.2 ns after `clear` and 78.4 ns after the trigger.

## Files

| folder | contents |
| --- | --- |
| `cells/` | leaf cells, xschem schematics on the PDK's symbols |
| `spice/` | the `detector` and `ariel_channel` levels, hand-written SPICE |
| `layout/` | the drawn blocks in Magic Tcl, one script a block, the drawing primitives they share, and the script for their pictures |
| `benches/` | ngspice testbenches, one deck a bench; `benches/model/` holds the decks that the model bench completes with its header and netlist, `benches/logic/` the controller's Icarus testbenches, and `benches/sequence_top.sv` the Icarus top of the `sequence` bench |
| `rtl/` | the shot controller `ariel_ctrl` |
| `flow/` | the controller's OpenROAD flow script, its configuration, SDC and timing script |
| `ariel/` | measurement code (`measure.py`, `headroom.py`, `linearity.py`, `noise_split.py`, `sequence.py`), the pulse writer (`pulses.py`), the model (`model.py`), and the datasheet's table and plots (`datasheet.py`, `plots.py`) |
| `signoff/` | the sign-off configurations of the channel and of each drawn block, the corners the blocks' configurations share, the copies of the locked limits and the pending list |
| `corners/` | the crossed corners, run by hand outside CI, and the typical-only configuration that fits the model for `make walk-sweep` and `make jitter` |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `doc/` | datasheet and its generated electrical table, design review, design notes, the layout picture, the plots and the model's walk and jitter records |
