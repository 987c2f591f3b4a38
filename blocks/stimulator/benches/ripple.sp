stimulator ripple bench, 100 mV peak to peak at 10 kHz on VDD with E1 held at mid-swing

* supply with ripple, references from a quiet supply
vdd vdd 0 dc {vdd} sin({vdd} 50m 10k)
vref ref 0 {vdd}
iidac ref idac 10u
iibias ref ibias 5u

* cathodic state: OUT drives E1, E2 returns to VSS
ven en 0 {vdd}
vdrv1 drv1 0 {vdd}
vdrv2 drv2 0 0
vret1 ret1 0 0
vret2 ret2 0 {vdd}
vhold e1h 0 {{vdd} / 2}
vsense e1 e1h 0

xdut vdd 0 idac ibias e1 e2 en drv1 drv2 ret1 ret2 stimulator

.control
set num_threads=1
tran 0.5u 400u 200u
let istim = i(vsense)
meas tran istim_pp pp istim from=300u to=400u
meas tran vdd_pp pp v(vdd) from=300u to=400u
let gm = 1e6 * istim_pp / vdd_pp
echo "gm_ua_per_v = $&gm"
.endc

.end
