ideal 200 uA source behind 5 kohm, alone and with 100 Mohm across it
.options reltol=1e-6 abstol=1e-15

vdd vdd 0 5

* I = min(I0, V_across / R), 1 % point at 0.99 I0 R = 0.99 V across
bideal vdd out i = min(200u, (v(vdd) - v(out)) / 5k)
vout out 0 0

* the same with a finite output resistance
bparallel vdd outp i = min(200u, (v(vdd) - v(outp)) / 5k)
rparallel vdd outp 100meg
voutp outp 0 0

.control
set num_threads=1
dc vout 0 5 0.01
let istim = i(vout)
wrdata ideal.data istim

dc voutp 0 5 0.01
let istim = i(voutp)
wrdata parallel.data istim
.endc

.end
