# ariel-timer

ariel-timer is the receive channel of a pulsed time-of-flight distance sensor in SKY130 at 1.8 V. It takes
one photodiode current pulse (6 to 60 uA peak, 40 ns wide) and gives one walk-compensated timing edge.
The channel is fully differential. A 10 kOhm transimpedance preamplifier and a post amplifier of gain 1.2
drive a high/lowpass lattice with a 2 MHz corner, whose all-pass output crosses zero at the same time for
every amplitude. A continuous-time comparator fires at that crossing, and a small offset in its first
stage, made from the comparator's own bias current, makes faint pulses cross earlier so that the
comparator's slope-dependent delay cancels. An arming comparator against a pin-set threshold lets the
edge through only for pulses above the threshold and only within about 150 ns of arming. The channel
sleeps with `en` low and is ready to time a pulse 0.8 to 1.0 us after `en` rises.

```
          +--------+   +---------+   +-----------+   +-----------+   +-------+   +----------+
 inp ---->|        |-->|         |-->|           |-->|           |-->| tcomp |-->|          |--> out
 (2 pF)   | preamp |   | postamp |   | rc_lattice|   | ac_couple |   +-------+   | arm_gate |--> armed
 inn ---->| 10 k   |-->|  x1.2   |-->|   2 MHz   |-->|  eq, vcm  |-->| acomp |-->|          |
          +--------+   +---------+   +-----------+   +-----------+   +---^---+   +----^-----+
 en, clear --> wake_timer (pd, eq)           bias (ib_*, vcm)             thr           eq
```

The design follows the high/lowpass timing discriminator with offset walk compensation described in
"Laser Pulse Timing Detector" (section 4, Timing Detection).

## Results

Every figure below comes from the schematic (transistor-level netlists from xschem, with estimated wire
loads, no extracted layout). The whole channel, with every analog block on transistors and the logic
from the PDK's standard cells, times every shot at every corner.

Figures of the CI run of commit 8c75327 on 2026-12-19 (`signoff run signoff/ariel.toml`, verdict
SIGNOFF OPEN), schematic at tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff,
1.89 V, 85 C, res and cap low):

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| correct shots of seven | 7 | 7 | 7 | 7 |
| walk over 6 to 60 uA (ps) | at most 200 (50 at tt, stretch) | 13.2 | 39.9 | 19.6 |
| walk across 30 mismatch samples (ps) | at most 1000 | 8 of 30 samples miss the 6 uA edge | | |
| wake-up (us) | at most 2 | 0.80 | 1.00 | 0.80 |
| active power (mW) | at most 11 | 7.98 | | |
| power-down current (uA) | at most 5 | 0.004 | 0.0003 | 0.87 |
| preamplifier bandwidth (MHz) | at least 10 | 18.0 | 13.8 | 24.5 |
| transimpedance (kOhm) | 9.5 to 10.5 | 9.99 | | |
| differential phase margin (deg) | at least 50 | 80.6 | 96.8 | 69.5 |
| common-mode phase margin (deg) | at least 50 | 71.2 | 86.4 | 58.6 |
| input-referred noise (pA/rtHz) | at most 3 | 8.36 | 7.97 | 8.78 |
| post amplifier gain at 5 MHz | 1.1 to 1.3 | 1.195 | 1.244 | 1.168 |
| post amplifier linearity at 1.71 V, -40 C (%) | at most 2 | 0.33 | 1.12 | 1.17 |
| bias start-up (us) | at most 1 | 0.51 | 0.63 | 0.41 |

The project's own rows from the same run:

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| lattice crossing walk, no comparator (ps) | at most 40 | 7.2 | 79.3 | 16.5 |
| preamplifier headroom (mV) | at least 50 | 121.6 | 99.3 | 90.3 |
| post amplifier headroom over the swing (mV) | at least 25 | 44.1 | 37.9 | 44.1 |
| comparator offset U_off (mV) | 1 to 3 | 1.57 | 1.47 | 1.73 |
| comparator output reversals | 0 | 0 | 0 | 0 |
| false edges in the hazard cases | 0 | 0 | 0 | 0 |
| edges from a 75 uA overload | 1 | 1 | 1 | 1 |
| delay shift of 6 uA after a cleared 60 uA shot (ps) | at most 200 | 0.05 | 0.48 | 0.004 |

The comparator's fitted delay constant B is 1.15 ns*sqrt(mV/ns) at typical, with t_dmin = 1.13 ns.

Rows not met yet, and parts not built yet, are listed with their figures in `signoff/pending`, which CI
prints.

## Use

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the
sign-off command installed on the design machines. `signoff run` judges every row of the specification,
and only a last line of `SIGNOFF PASS` is signed off. Python 3.11 with the packages in `requirements.txt`
runs the measurement code and the tests. On a fresh machine, install them with
`python3 -m pip install -r requirements.txt`, then:

| command | what it does |
| --- | --- |
| `make channel` | netlists every cell and runs the whole channel at typical: six timed shots and one below the threshold, printing each delay and the walk |
| `make test` | netlists every cell and runs the pytest suite (the test command of CI) |
| `make pulses` | writes the typical post amplifier's pulses for the detector mismatch bench into `tests/cases/` |
| `make signoff` | runs `signoff run signoff/ariel.toml`, every bench at every corner |

`.ci/run` installs the Python packages, netlists every cell, runs `make test`, runs `signoff run` on
`signoff/ariel.toml` and prints `signoff/pending`. It fails on a verdict of SIGNOFF FAIL or ERROR.

## Ports

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | photodiode; positive current flows into `inp` and out of `inn` |
| en | input | high to run, low for power-down |
| clear | input | high for at least 100 ns, at least 1 us after a pulse, before each shot; resets `out` and equalizes the coupling |
| thr | input | arming threshold, referred to `vcm` (20 mV above it in every testbench) |
| vcm | output | detector common-mode reference, 0.61 vdd, off in power-down |
| out | output | rises at the timing point and holds until `clear` or `en` low; drives 100 fF |
| armed | output | high during the arming window |

## Testbenches and CI time

Each whole-channel shot is its own transient run from the operating point, with `clear` pulsed first.
The CPU times are user seconds of one `signoff sim` run at typical on this project's machine.

| bench | what it runs | CPU at tt (s) |
| --- | --- | --- |
| `bias_start` | supply ramp and `en` step with the real consumers | 5.9 |
| `preamp_ac` | `.ac` with photodiode, pads and post amplifier load; `.op` headroom | 2.1 |
| `preamp_loop` | differential and common-mode loop gain, broken without changing loads | 3.3 |
| `noise` | `.noise` of preamplifier and post amplifier with the lattice as load | 2.5 |
| `postamp_dc` | gain at 5 MHz with the lattice, DC linearity sweep, headroom (run at the corner and at 1.71 V, -40 C) | 6.4 |
| `tcomp_ramp` | comparator ramps of 3 to 40 mV/ns, offset sweep, reversal sweep | 33.8 |
| `channel` | whole channel, seven shots | 73.2 |
| `hazards` | whole channel, late `clear`, early pulse, faint pulse on the tail, memory after `clear`, overload | 111.1 |
| `wake` | whole channel, ten 20 uA shots from 0.2 to 2.0 us after `en` and a settled reference | 198.9 |
| `power` | whole channel, `en` low then high | 4.1 |
| `detector_mc` | detector replaying the typical post amplifier pulses, one mismatch sample | 47.1 (30 samples at tt) |

The benches add up to about 440 CPU seconds a corner, and the mismatch run to about 1,410, so a whole
sign-off run takes about 46 CPU minutes, which `signoff run` spreads over the machine's cores. The CI
run of commit 8c75327 took 7.0 minutes on 8 cores, 416 s of it in the sign-off benches.

## Files

| folder | contents |
| --- | --- |
| `cells/` | leaf cells, xschem schematics on the PDK's symbols |
| `spice/` | the `detector` and `ariel_channel` levels, hand-written SPICE |
| `benches/` | ngspice testbenches, one deck a bench |
| `ariel/` | measurement code (`measure.py`) and the pulse writer (`pulses.py`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |
| `doc/` | design review and design notes |
