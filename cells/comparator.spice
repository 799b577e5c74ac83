* comparator: three-stage preamplifier, double-tail latch and set-reset output latch

.subckt comparator inp inn bit bitb strobe done ib_cmp vdd vss

* bias mirror
xmref ib_cmp ib_cmp vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* first stage, 10 uA
* Resistor loads keep every stage free of positive feedback, so the preamplifier
* has no hysteresis, and put each output 0.3 to 0.7 V under vdd at every corner.
xmtail1 tail1 ib_cmp vss vss sg13_lv_nmos w=5u l=2u ng=2 ad=1.2p as=1.7p pd=7.48u ps=11.16u $ 2x the reference, same finger width
xmin1a outa1 inp tail1 vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 20 um2 for 1.2 mV sigma, near weak inversion for gm
xmin1b outb1 inn tail1 vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xrl1a vdd outa1 vss rppd w=0.5u l=177u $ 90 kohm, gain about 7.5
xrl1b vdd outb1 vss rppd w=0.5u l=177u

* second stage, 5 uA
xmtail2 tail2 ib_cmp vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmin2a outa2 outb1 tail2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.44u $ 8 um2, its offset divided by the first gain
xmin2b outb2 outa1 tail2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.44u
xrl2a vdd outa2 vss rppd w=0.5u l=295u $ 150 kohm, gain about 6
xrl2b vdd outb2 vss rppd w=0.5u l=295u

* third stage, 5 uA
xmtail3 tail3 ib_cmp vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmin3a pre_p outa2 tail3 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmin3b pre_n outb2 tail3 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrl3a vdd pre_p vss rppd w=0.5u l=295u
xrl3b vdd pre_n vss rppd w=0.5u l=295u
xcpre pre_p pre_n cap_cmim w=5.77u l=5.77u $ 50 fF, holds off the kick of the integrating pair's drains

* integrating stage, precharged high while strobe is low
* The 5 uA tail stays on between strobes and flows through the precharge
* devices, so itail never floats and keeps no memory of the last decision.
* fn and fp fall over about 3 ns, and the solver always lands time points while
* they differ. A latch that settled within one time step lost the input and
* stayed at its balanced point.
* The tail's gate is fed through an RC, so the steps of itail barely reach
* ib_cmp. Coupled into ib_cmp directly, they stopped the solver in the bias at
* the falling strobe at slow_cold.
xrfilt ib_cmp ib_latch vss rppd w=0.5u l=98u $ 50 kohm
xcfilt ib_latch vss cap_cmim w=5.77u l=5.77u $ 50 fF
xmisrc itail ib_latch vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 5 uA
xmia fn pre_p itail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmib fp pre_n itail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpra fn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmprb fp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch, released by whichever of fn and fp falls first
* The pull-downs are as wide as the pull-ups, so set and reset stay low until
* fn and fp are well apart. With half-width pull-downs both rose together and
* the latch regenerated inside one time step, where the trapezoidal rule can
* reverse the growing difference, and at fast_hot it settled at its balanced
* point.
xmstrobep strobeb strobe vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ inv_1 sizes
xmstroben strobeb strobe vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmltail ltail strobeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlhold ltail strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds ltail low between strobes
xmlpa set reset ltail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlpb reset set ltail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlna set reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlnb reset set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrla set fn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrlb reset fp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output latch, written only between the strobe and done
* done is the phase logic's p4d, which rises after every decision. The
* regenerative latch can flip again as the strobe falls, and the solver has
* shown it doing so while the strobe was still high, so the window closes on
* done, not on the strobe. The bit then holds from the decision to the next
* strobe, for the feedback, the bitstream and the search alike.
* With only gate loads on hold and holdb, the solver flipped this latch too, in
* one 1 ns step across the falling strobe at slow_cold, with both of its inputs
* high. A few femtofarads moved by a volt stay under the charge tolerance, so
* nothing rejected the step. With 20 fF on each side every bit held.
xcapture capture strobeb done vdd vss sg13g2_nor2_1
xsetgate set_n set capture vdd vss sg13g2_nand2_1
xresetgate reset_n reset capture vdd vss sg13g2_nand2_1
xholdgate hold set_n holdb vdd vss sg13g2_nand2_1
xholdbgate holdb reset_n hold vdd vss sg13g2_nand2_1
xchold hold vss cap_cmim w=3.65u l=3.65u $ 20 fF
xcholdb holdb vdd cap_cmim w=3.65u l=3.65u $ to vdd, so the latch powers up with bit = 0

* When done closes the window, set_n or reset_n rises while the stack node of
* its gate floats. With gate loads only, the Newton iteration cycled between
* the two nodes in every step of 0.35 ns or more, once a cycle, and each such
* step was thrown away after 100 iterations. 20 fF on each spreads the edge over
* several time points.
xcsetn set_n vss cap_cmim w=3.65u l=3.65u $ 20 fF
xcresetn reset_n vss cap_cmim w=3.65u l=3.65u
xbuf bit holdb vdd vss sg13g2_inv_1
xbufb bitb hold vdd vss sg13g2_inv_1

* wire loads
xcwib ib_cmp vss cparasitic c=20f
xcwstrobe strobe vss cparasitic c=10f
xcwdone done vss cparasitic c=5f
xcwfn fn vss cparasitic c=3f
xcwfp fp vss cparasitic c=3f
xcwset set vss cparasitic c=3f
xcwreset reset vss cparasitic c=3f
xcwhold hold vss cparasitic c=2f
xcwholdb holdb vss cparasitic c=2f

.ends comparator
