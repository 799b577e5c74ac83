* ashcap bench references, each through 100 ohm of source resistance

.subckt bench_references vrl vrh vfb vcmc vcm params: vfb=0.9
vvrl srl 0 0.25
vvrh srh 0 0.65
vvfb sfb 0 {vfb}
vvcmc scmc 0 0.35
vvcm scm 0 0.70
rrl srl vrl 100
rrh srh vrh 100
rfb sfb vfb 100
rcmc scmc vcmc 100
rcm scm vcm 100
.ends bench_references
