mirror ratio error of the pfet [1, 20] mirror at 10 uA

* supply and ring
vdd s 0 {vdd}

* reference branch, D1 diode-connected
xdut d1p d2p d1 s s mirror_p1x20
vsense1 d1p d1 0
iref d1 0 10u

* D2 held at the V_SD of D1, plus vextra
vsense2 d2p d2 0
ehold d2 shift d1 0 1
vextra shift 0 0

.control
set num_threads=1
op
let error_equal = 100 * (i(vsense2) / (20 * i(vsense1)) - 1)
echo "ratio_error_pct = $&error_equal"
set equal_plot = $curplot

* one volt more of V_SD on D2, same sample
alter vextra dc = -1
op
let error_1v = 100 * (i(vsense2) / (20 * i(vsense1)) - 1)
let systematic = error_1v - {$equal_plot}.error_equal
echo "systematic_error_1v_pct = $&systematic"
.endc

.end
