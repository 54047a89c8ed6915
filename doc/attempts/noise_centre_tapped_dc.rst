Input noise: centre-tapped post amplifier, DC-coupled
=====================================================

One tail at the centre of each pair's degeneration, as in the AC-coupled attempt, but with the stages
coupled directly, so that no coupling capacitor, bias resistor or equalize gate is added to the signal
path. The input level is then the preamplifier's output common mode (1.02 to 1.15 V over the corners,
1.07 V at 1.71 V and -40 C), and the tails and level shifts must fit under it.

Circuit
-------

Two versions were planned against the kept split-tail cell:

=======================  ==========================================  ========================================
part                     first version                                second version
=======================  ==========================================  ========================================
tails                    one per stage at the centre of the           one per stage at the centre of the
                         degeneration                                 degeneration
first pair               nfet_01v8_lvt                                native nfet_03v3_nvt
second pair              nfet_01v8_lvt, fed through lvt source        nfet_01v8, DC-coupled to the first
                         followers                                    stage's loads
linearity                diode-connected expansion pair               degenerated expansion pair
=======================  ==========================================  ========================================

Run and figures
---------------

Both versions were reviewed, not simulated as whole circuits. Each was reviewed from the specification
and its plan alone, with single-device runs of the kit (Design review, Review of the centre-tapped post
amplifier plans, V1 and V3). No noise figure at tt, slow and fast exists for either version.

A nearby circuit was simulated when the complete channel was reviewed: centre-tapped degeneration, one
tail a stage, two band-limit poles and an ideal 0.1 V level shift between the stages gave 2.52, 2.14 and
2.91 pA/rtHz at tt, slow and fast on 9.55 mW, with a linearity error of 6 to 9 % and 6.6 mV of headroom.
Its ideal level shift is no circuit of the kit, so the figures bound what the DC-coupled circuit could
reach rather than measure it (Design review of the architecture plan, Review of the complete channel,
D15).

Rows broken
-----------

- First version: the kit's lvt Vgs is 0.64 V at 0.45 mA at ss and -40 C, so under a 1.07 V input the
  centre node sits at 0.03 V and the first tail has no room. The lvt followers shift 0.6 V, not the
  planned 0.35 V, and the diode-connected expansion pair saturates within 0.1 to 0.2 V of output, so
  the chain's error against the small-signal line is 7.35 %. Headroom and linearity both fail.
- Second version: no level between the stages keeps both pairs saturated at four of the five corners
  checked, and the second pair's swing fraction of 0.87 compresses it by 9 to 11 % at 0.8 V out, beyond
  what the expansion pair can take back without cutting the swing. Headroom and linearity both fail.

Cause
-----

The same supply stack as in the AC-coupled attempt, V_DD >= V_tail + V_ov + (v_in + v_out)(1 + 1/x),
holds here, and the DC coupling adds the first pair's Vgs and the centre node's tail voltage under the
preamplifier's 1.07 V. At 1.71 V the second stage needs a swing fraction of at least 0.79, where its
pair compresses by about 10 %, and the first stage's tail has at most a few tens of mV below a standard
or lvt pair. A native first pair lowers Vgs but leaves the second stage's stack as it was. The noise row
cannot be met this way at 1.71 V without losing the linearity and headroom rows.
