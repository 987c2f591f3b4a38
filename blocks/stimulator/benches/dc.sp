stimulator dc bench, E1 swept from below mid-swing to VDD in the cathodic phase

.options reltol=1e-6 abstol=1e-15

* supply and references
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iidac ref idac 10u
iibias ref ibias 5u

* cathodic state: OUT drives E1, E2 returns to VSS
ven en 0 {vdd}
vdrv1 drv1 0 {vdd}
vdrv2 drv2 0 0
vret1 ret1 0 0
vret2 ret2 0 {vdd}
vhold e1h 0 2.3
vsense e1 e1h 0

xdut vdd 0 idac ibias e1 e2 en drv1 drv2 ret1 ret2 stimulator

.control
set num_threads=1
op
let supply = v(vdd)
dc vhold 2.3 $&supply 50m
let istim = i(vsense)
wrdata dc.data istim
.endc

.end
