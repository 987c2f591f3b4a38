pfet_g5v0d10v5 of 800/4 um at 200 uA, drain swept coarse for the routine and fine for meas
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-6 abstol=1e-15

vdd vdd 0 5

* bias copy, its gate servoed until 200 uA flows at V_SD of 2.5 V
xbias1 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias2 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias3 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias4 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias5 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias6 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias7 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xbias8 dbias gbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
ibias dbias 0 200u
vmid mid 0 2.5
eservo gbias 0 dbias mid 1e4

* swept copy, gate set from the bias copy
xswept1 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept2 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept3 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept4 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept5 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept6 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept7 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
xswept8 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1
vgate gate 0 0
vout out 0 0

.control
set num_threads=1
op
let gate_bias = v(gbias)
let vsg = v(vdd) - v(gbias)
let vsd = v(vdd) - v(dbias)
let vdsat = abs(@m.xbias1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let gds = 8 * @m.xbias1.msky130_fd_pr__pfet_g5v0d10v5[gds]
echo "bias_vsg_v = $&vsg"
echo "bias_vsd_v = $&vsd"
echo "bias_vdsat_v = $&vdsat"
echo "bias_gds_s = $&gds"
alter vgate dc = $&gate_bias

dc vout 0 5 0.05
let istim = i(vout)
wrdata dc.data istim

* the 1 % point lies near 3.07 V on V_OUT, and mid-swing is 2.5 V
dc vout 2 4.5 0.001
let istim = i(vout)
meas dc istim_mid find istim at=2.5
let target = 0.99 * istim_mid
meas dc vout_fall when istim=$&target fall=1
let compliance = 5 - vout_fall
echo "fine_istim_mid_a = $&istim_mid"
echo "fine_compliance_v = $&compliance"
.endc

.end
