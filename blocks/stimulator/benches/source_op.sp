stimulator current source op bench, OUT held at mid-swing

* supply and references
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iidac ref idac 10u
iibias ref ibias 5u
ven en 0 {vdd}

* OUT held at mid-swing across the source
vhold outh 0 {{vdd} / 2}
vsense out outh 0

xdut vdd 0 idac ibias en out stimulator_source

* klu solves the extracted cell's tens of thousands of nodes about five times faster than sparse
.option klu

.control
set num_threads=1
op
let istim = i(vsense)
let error = 100 * (istim / (20 * 10u) - 1)
let overhead = 1e6 * (-i(vdd) - istim)
let va = v(xdut.a)
let vb = v(xdut.b)
let vd1 = v(xdut.d1)
let vg3 = v(xdut.g3)
echo "error_pct = $&error"
echo "overhead_ua = $&overhead"
echo "va_v = $&va"
echo "vb_v = $&vb"
echo "vd1_v = $&vd1"
echo "vg3_v = $&vg3"
.endc

.end
