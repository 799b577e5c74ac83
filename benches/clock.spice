* ashcap bench clock: four non-overlapping phases at 150 kHz
* Each phase is high for 1.647 us (5 ns edges included) in a 1.6667 us slot, so the
* gaps between phases are 20 ns. The drivers have 200 ohm of source resistance.

.subckt bench_clock phi1 phi2 phi3 phi4 params: vhigh=1.2 tstart=0
.param tslot=1.666667u tedge=5n tgap=20n
.param twidth={tslot-tgap-2*tedge} tperiod={4*tslot}
v1 c1 0 pulse(0 {vhigh} {tstart+tgap/2} {tedge} {tedge} {twidth} {tperiod})
v2 c2 0 pulse(0 {vhigh} {tstart+tgap/2+tslot} {tedge} {tedge} {twidth} {tperiod})

* phases 3 and 4 with a corner in the middle of each edge
* The ramp is the same straight 5 ns edge, but the corner is a breakpoint, so
* the solver lands a time point where the phase buffers switch. On these edges
* the comparator, the feedback select and the electrode reset all switch, and
* a 2 ns step from the start of the edge across them was thrown away after 100
* Newton iterations in most cycles of the whole axis.
.param rise_mid={tgap/2+tedge/2} rise_end={tgap/2+tedge}
.param fall_start={tgap/2+tedge+twidth} fall_mid={tgap/2+tedge+twidth+tedge/2}
.param fall_end={tgap/2+2*tedge+twidth}
v3 c3 0 pwl(0 0 {tgap/2} 0 {rise_mid} {vhigh/2} {rise_end} {vhigh} {fall_start} {vhigh}
+ {fall_mid} {vhigh/2} {fall_end} 0 {tperiod} 0) r=0 td={tstart+2*tslot}
v4 c4 0 pwl(0 0 {tgap/2} 0 {rise_mid} {vhigh/2} {rise_end} {vhigh} {fall_start} {vhigh}
+ {fall_mid} {vhigh/2} {fall_end} 0 {tperiod} 0) r=0 td={tstart+3*tslot}

r1 c1 phi1 200
r2 c2 phi2 200
r3 c3 phi3 200
r4 c4 phi4 200
.ends bench_clock
