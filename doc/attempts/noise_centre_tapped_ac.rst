Input noise: centre-tapped post amplifier, AC-coupled
=====================================================

One tail at the centre of each pair's degeneration makes the tail's noise common mode, so it no longer
reaches the output. This attempt coupled both stages through capacitors, so that each pair could sit at
the input level its centre-tapped tail needs, independent of the preamplifier's 1.07 V.

Circuit
-------

Against the kept split-tail cell:

=======================  ==========================================  ========================================
part                     kept cell                                    this attempt
=======================  ==========================================  ========================================
tails                    two per stage, one on each source            one per stage at the centre of the
                                                                      degeneration, 0.9 mA and 0.8 mA
degeneration             one resistor between the sources             two equal halves from the sources to
                                                                      the tail
pairs                    lvt first pair, standard second pair         nfet_01v8_lvt in both stages
input and interstage     DC-coupled                                   20 pF cap_mim_m3_1 couplings with
                                                                      2 MOhm res_high_po bias resistors to
                                                                      replica references, and equalize gates
=======================  ==========================================  ========================================

A first version biased the coupled nodes with pseudo-resistors (3e12 to 3e14 Ohm); the operating point
then left them at the level set by gmin, so the 2 MOhm res_high_po resistors replaced them.

Run and figures
---------------

Simulated on transistors in a scratch netlist with the extracted preamplifier core, photodiode and pads,
through the ``noise`` and ``postamp_dc`` benches, during the work that led to commit b396a39. The netlist
and the exact command lines were not kept, so the run cannot be repeated from the repository.

========  ===========  ===============================================
corner    input noise  linearity error at 1.71 V, -40 C, 0.8 V out
          (pA/rtHz)    (%)
========  ===========  ===============================================
tt        2.99         22.7
slow      2.42         14.9
fast      3.58         0.8 V not reached
========  ===========  ===============================================

The attempt broke the post amplifier's linearity row (at most 2 %) at every corner, and still missed the
noise row at fast. It was not kept.

Where the noise goes once the tails are common mode, at fast: the second pair (0.91 pA/rtHz each), its
loads (0.78), the first loads (0.71), the second-stage degeneration R2 (0.70 body, 0.69 head) and the interstage
bias resistors (0.67), all reaching the input through a first-stage gain of 0.55.

Cause
-----

A centre-tapped degeneration carries DC. For a stage with per-side peak input v_in and output v_out at a
swing fraction x of its tail current, the high-current side drops v_out (1 + 1/x) across its load and
v_in (1 + 1/x) across its half of the degeneration, so the stage needs

   V_DD >= V_tail + V_ov + (v_in + v_out)(1 + 1/x)

with V_tail and V_ov the tail's and the pair's saturation voltages. For the second stage at 0.8 V
differential out (v_out = 0.4 V, v_in = 0.18 V at a gain of 2.2) and V_tail + V_ov = 0.4 V, 1.71 V allows
1 + 1/x <= 2.26, so x >= 0.79; the first stage (v_in = 0.33 V, v_out = 0.18 V) needs x >= 0.64. Coupling
capacitors free the input level but not this stack. At such a swing fraction the pairs compress by far
more than 2 % at full swing, which is what the simulation shows. The noise row cannot be met this way at
1.71 V without losing the linearity row.
