Input noise: split-tail post amplifier
======================================

This is the post amplifier that the channel keeps, and the attempts to lower its noise within that
circuit. The input-referred noise row (at most 3 pA/rtHz at every corner) is not met with it.

Circuit
-------

Two source-degenerated NFET pairs with resistor loads, each source fed by its own tail, so that the
degeneration resistor between the two sources carries no DC current:

=====================  ========================================  ========================================
stage                  devices                                   sizes
=====================  ========================================  ========================================
first pair             XM1A, XM1B, nfet_01v8_lvt, body on source 180/0.25 um, 18 fingers
first tails            XMT1A, XMT1B, nfet_01v8                   110/1 um, 22 fingers of the 5/1 unit
first degeneration     XRS1 between the sources                  1.41 x 19.73 um (4.83 kOhm)
first loads            XRL1A, XRL1B to a shared 60 Ohm           1.41 x 4.91 um (1.41 kOhm)
second pair            XM2A, XM2B, nfet_01v8                     320/0.35 um, 32 fingers
second tails           XMT2A, XMT2B, nfet_01v8                   85/1 um, 17 fingers
second degeneration    XRS2 between the sources                  1.41 x 4.04 um (1.21 kOhm)
second loads           XRL2A, XRL2B to vdd                       1.41 x 7.56 um
band limit             XCLA1/2, XCLB1/2                          two 22.58 um MIM units per output
=====================  ========================================  ========================================

The gain is about 0.55 in the first stage and 2.2 in the second (1.2 with the lattice as load), and the
cell draws 2.9 mW at typical.

Run and figures
---------------

``signoff run signoff/ariel.toml`` in the CI run of commit 4f3f2de, bench ``noise`` (``.noise`` of the
extracted preamplifier core and the post amplifier schematic with the lattice as load, integrated to
1 GHz at the post amplifier outputs, each amplifier's share printed beside the total):

========  ===========  ==========================  ==========================
corner    input noise  post amplifier share        preamplifier share
          (pA/rtHz)    (pA/rtHz)                   (pA/rtHz)
========  ===========  ==========================  ==========================
tt        9.04         8.83                        1.92
slow      8.64         8.50                        1.52
fast      9.58         9.28                        2.35
========  ===========  ==========================  ==========================

Every other row of the channel holds with this cell. The input noise row fails at every corner.

Variants tried on the same circuit
----------------------------------

On the first-cut sizing, three changes to the tails were simulated, and each broke the gain, linearity
or headroom row: tail degeneration (about 30 nV/rtHz at the post amplifier input; it removed the tails'
expansion that offset the pairs' compression, and linearity reached 2.7 % at ff, 1.71 V, -40 C),
common-mode load steering (about 22 nV/rtHz) and resistor tails (about 26 nV/rtHz). Which row each of the
last two broke was not recorded. The budget there is about 10 nV/rtHz. On the crossed-corner sizing,
tails of 10/2 um fingers (four times the area) gave 8.36, 7.61 and 9.02 pA/rtHz,
held the locked rows (headroom 36.5, 31.9 and 33.3 mV), but took the crossed-corner headroom to -0.4 mV
(ff, 1.71 V, 85 C, res and cap low), 5.4 mV (fs) and 17.4 mV (ss, 1.71 V, 85 C). These figures come
from ``signoff sim`` runs of the ``noise`` and ``postamp_dc`` benches recorded at the time in the design
notes; the variants' netlists were not kept.

Cause
-----

A split tail's noise current enters one source only and flows through the degeneration resistor to the
other side, so it appears differentially at the output. Referred to the input it is about

   v_n = (2 v_p / x) sqrt(8 k T gamma / (I V_ov))

for a peak input v_p per side, a swing fraction x of the tail current I at full swing and a tail
overdrive V_ov. At a fixed swing fraction the resistors scale as 1 / I, so more current lowers the noise
only as 1 / sqrt(I). A larger tail overdrive or area costs the tail headroom that 1.71 V leaves.

The resistors alone are too noisy at this power. The ``noise`` deck, rerun on the first-cut sizing with
each post amplifier device's output noise referred like the row, gave in pA/rtHz:

============================  =====  =====  =====
contribution                  tt     slow   fast
============================  =====  =====  =====
first-pair tails              6.70   6.60   6.85
second-pair tails             3.56   3.39   3.70
first loads                   1.53   1.31   1.71
second degeneration           1.26   1.07   1.42
first degeneration            1.22   1.05   1.36
second pair                   1.08   0.94   1.22
second loads                  0.95   0.79   1.08
first pair                    0.47   0.36   0.55
lattice resistors             0.29   0.24   0.33
rest (mostly preamplifier)    2.12   1.67   2.59
total                         8.36   7.97   8.78
============================  =====  =====  =====

Without its tails the post amplifier gives 2.79 pA/rtHz at tt and 3.12 at fast (the rows above in
quadrature). With the preamplifier at 2.35 pA/rtHz at fast, the post amplifier may add at most
sqrt(3^2 - 2.35^2) = 1.87 pA/rtHz there. Every term scales as 1 / sqrt(I), so even with noiseless tails
the post amplifier needs (3.12 / 1.87)^2 = 2.8 times its current (8.1 mW, which takes the channel from
8.56 to 13.8 mW against 11 mW), and with its tails as they are (9.28 / 1.87)^2 = 25 times. The row is
therefore out of reach with this circuit within the power row.
