* cint_ota: PMOS-input folded cascode with switched-capacitor CMFB

.subckt cint_ota inp inn outp outn vcmc ib_cint p1 p1b p3 p3b cmfb_sense cmfb_gate vdd vss

* bias, 10 uA sunk at ib_cint
xmref ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ 3 um fingers shared by every PMOS mirror
xmb1 bias_n ib_cint vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ 5 uA, half the reference
xmb2 bias_n bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1:12 of the sinks
xmb3 cascode_n ib_cint vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xmb4 cascode_n cascode_n replica vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ one cascode finger
xmb7 replica cascode_n vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ triode, puts the folding nodes near 0.15 V
xmb5 cascode_p bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmb6 cascode_p cascode_p vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, leaves the top sources about 0.3 V

* input pair, own n-well on the common source
xmtail tail ib_cint vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 ad=20.52p as=21.42p pd=121.7u ps=128.3u $ 90 uA, 0.1 V of margin at slow_cold
xm1 foldn inp tail tail sg13_lv_pmos w=60u l=0.4u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ near weak inversion for gm
xm2 foldp inn tail tail sg13_lv_pmos w=60u l=0.4u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* folded cascode
xm3 foldp bias_n vss vss sg13_lv_nmos w=48u l=2u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ 60 uA, long for output resistance
xm4 foldn bias_n vss vss sg13_lv_nmos w=48u l=2u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xm5 outp cascode_n foldp vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 15 uA, wide for a low saturation voltage
xm6 outn cascode_n foldn vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm7 outp cascode_p topp vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm8 outn cascode_p topn vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm9 topp cmfb_gate vdd vdd sg13_lv_pmos w=18u l=0.5u ng=6 ad=3.42p as=4.32p pd=20.28u ps=26.88u $ 15 uA, set by the CMFB
xm10 topn cmfb_gate vdd vdd sg13_lv_pmos w=18u l=0.5u ng=6 ad=3.42p as=4.32p pd=20.28u ps=26.88u

* common-mode feedback
* The sampled caps are refreshed in phase 3 and shared in phase 1, so the
* outputs take the kick while the integrator is being reset.
xccp cmfb_sense outp cap_cmim w=9.95u l=9.95u $ 150 fF, about the gate load it drives
xccn cmfb_sense outn cap_cmim w=9.95u l=9.95u
xcrp sample_p sample_b cap_cmim w=12.86u l=12.86u $ 250 fF, a start-up error halves every cycle
xcrn sample_n sample_b cap_cmim w=12.86u l=12.86u
xs1 sample_p p1 outp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2 sample_n p1 outn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs4 sample_p p3 vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs5 sample_n p3 vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs3 sample_b p1b cmfb_sense vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS alone at the gate level of the top sources
xs6 sample_b p3b ib_cint vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends cint_ota
