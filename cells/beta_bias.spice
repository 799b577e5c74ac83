* beta_bias: beta-multiplier bias on rppd with start-up

.subckt beta_bias ib_cint ib_int ib_cmp vdd vss

* core, 2.5 uA a branch
* Every mirror keeps the finger of its own type (2/8 um NMOS, 4/2 um PMOS)
* and sets its ratio with fingers. The kit's current per um of width changes
* with the finger width, so wider fingers would skew the ratios.
xmn1 gn gn vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ L = 8 um keeps the output conductance low
xmn2 gp gn rs vss sg13_lv_nmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ K = 4
xr rs vss vss rppd w=0.5u l=98u $ about 50 kohm, sets 2.5 uA at tt
xmp1 gn gp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ vsg 0.45 V at tt, 0.49 V at slow_cold
xmp2 gp gp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* start-up
* While the core is off, xms_pull holds kick high and xms_kick drives current
* from gp into gn. Once the core runs, xms_sense sinks 2.5 uA against the
* 0.2 uA of xms_pull and the kick turns off. Without it the core stays at
* zero current on a slow ramp at slow_cold.
xms_pull kick vss vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, its current counts in the budget
xms_sense kick gn vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xmn1
xms_kick gp kick gn vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoupling
* The comparator's strobe kicks ib_cmp, and through it gn and gp, which sit at
* 2.5 uA on long devices. These capacitors hold both lines and the start-up
* node steady across a strobe.
xcdn gn vss cap_cmim w=25.8u l=25.8u $ 1 pF
xcdp vdd gp cap_cmim w=25.8u l=25.8u $ 1 pF
xcdk kick vss cap_cmim w=8.16u l=8.16u $ 100 fF

* outputs
* A second axis adds its own mirrors on gn and gp.
xmo_cint ib_cint gn vss vss sg13_lv_nmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ sinks 10 uA
xmo_int ib_int gp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ sources 10 uA
xmo_cmp ib_cmp gp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ sources 5 uA
.ends beta_bias
