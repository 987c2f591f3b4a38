stimulator bridge switch drops and switching order at 200 uA

.include header.spice
.include bridge.spice

vdd vdd 0 5.0

* drops, one copy set to each state in turn
xdc outd e1d e2d end drv1d drv2d ret1d ret2d dumpbd vdd 0 stimulator_bridge
vlevel level 0 0.02
rlink level outd 1m
iout 0 outd 0
ie1 e1d 0 0
ie2 e2d 0 0
ven end 0 5
vdrv1d drv1d 0 0
vdrv2d drv2d 0 0
vret1d ret1d 0 0
vret2d ret2d 0 0

* switching sequence on the load, EN high
xtr outt e1t e2t vdd drv1 drv2 ret1 ret2 dumpbt vdd 0 stimulator_bridge
ioutt 0 outt 200u
rload e1t load 10k
cload load e2t 10n
vdrv1 drv1 0 pwl(0 0 25n 0 26n 5 75n 5 76n 0)
vret1 ret1 0 pwl(0 5 25n 5 26n 0 125n 0 126n 5 225n 5 226n 0 300n 0 301n 5)
vret2 ret2 0 pwl(0 5 100n 5 101n 0 200n 0 201n 5)
vdrv2 drv2 0 pwl(0 0 125n 0 126n 5 175n 5 176n 0 250n 0 251n 5 350n 5 351n 0)

.control
set num_threads=1

* S1, cathodic state, OUT swept
alter vdrv1d dc = 5
alter vret2d dc = 5
alter ie1 dc = 200u
dc vlevel 0.02 4.6 0.02
let drop = 1000 * (v(outd) - v(e1d))
let s1_drop = vecmax(drop)
let at_worst = (drop ge s1_drop) * v(level)
let s1_worst_out = vecmax(at_worst)
let s1_low = drop[0]
let s1_high = drop[length(drop) - 1]
let last_level = v(level)[length(drop) - 1]
meas dc s1_mid find drop at=2.5
echo "s1_drop_mv = $&s1_drop"
echo "s1_drop_low_mv = $&s1_low"
echo "s1_drop_mid_mv = $&s1_mid"
echo "s1_drop_high_mv = $&s1_high"
echo "s1_high_out_v = $&last_level"
echo "s1_worst_out_v = $&s1_worst_out"
set s1_drop = "$&s1_drop"

* S2, anodic state, OUT swept
alter vdrv1d dc = 0
alter vret2d dc = 0
alter ie1 dc = 0
alter vdrv2d dc = 5
alter vret1d dc = 5
alter ie2 dc = 200u
dc vlevel 0.02 4.6 0.02
let drop = 1000 * (v(outd) - v(e2d))
let s2_drop = vecmax(drop)
echo "s2_drop_mv = $&s2_drop"
set s2_drop = "$&s2_drop"

* S3, S4 and S5, idle state, 200 uA into each of E1, E2 and OUT
alter vdrv2d dc = 0
alter vret2d dc = 5
alter vlevel dc = 0.02
alter rlink resistance = 1e12
alter iout dc = 200u
alter ie1 dc = -200u
alter ie2 dc = -200u
op
let s3_drop = 1000 * v(e1d)
let s4_drop = 1000 * v(e2d)
let s5_drop = 1000 * v(outd)
echo "s3_drop_mv = $&s3_drop"
echo "s4_drop_mv = $&s4_drop"
echo "s5_drop_mv = $&s5_drop"
let switch_drop = s3_drop
if s4_drop > switch_drop
  let switch_drop = s4_drop
end
if s5_drop > switch_drop
  let switch_drop = s5_drop
end
if $s1_drop > switch_drop
  let switch_drop = $s1_drop
end
if $s2_drop > switch_drop
  let switch_drop = $s2_drop
end
echo "switch_drop_mv = $&switch_drop"

* dump with EN low while DRV1 and RET2 ask for a cathodic phase
alter ven dc = 0
alter vdrv1d dc = 5
alter vret1d dc = 0
alter ie1 dc = 0
alter ie2 dc = 0
op
let dump_en_low = 1000 * v(outd)
echo "dump_en_low_mv = $&dump_en_low"

* order, every switch taken at half supply on its gate
tran 0.02n 375n
meas tran dump_open_c when v(xtr.s5_g)=2.5 fall=1
meas tran dump_open_a when v(xtr.s5_g)=2.5 fall=2
meas tran dump_open_l when v(xtr.s5_g)=2.5 fall=3
meas tran dump_close_c when v(xtr.s5_g)=2.5 rise=1
meas tran dump_close_a when v(xtr.s5_g)=2.5 rise=2
meas tran dump_close_l when v(xtr.s5_g)=2.5 rise=3
meas tran s1_n_on when v(xtr.s1_ng)=2.5 rise=1
meas tran s1_p_on when v(xtr.s1_pg)=2.5 fall=1
meas tran s1_n_off when v(xtr.s1_ng)=2.5 fall=1
meas tran s1_p_off when v(xtr.s1_pg)=2.5 rise=1
meas tran s2_n_on_a when v(xtr.s2_ng)=2.5 rise=1
meas tran s2_p_on_a when v(xtr.s2_pg)=2.5 fall=1
meas tran s2_n_off_a when v(xtr.s2_ng)=2.5 fall=1
meas tran s2_p_off_a when v(xtr.s2_pg)=2.5 rise=1
meas tran s2_n_on_l when v(xtr.s2_ng)=2.5 rise=2
meas tran s2_p_on_l when v(xtr.s2_pg)=2.5 fall=2
meas tran s2_n_off_l when v(xtr.s2_ng)=2.5 fall=2
meas tran s2_p_off_l when v(xtr.s2_pg)=2.5 rise=2
meas tran s3_on_a when v(xtr.s3_g)=2.5 rise=1
meas tran s3_on_l when v(xtr.s3_g)=2.5 rise=2
meas tran dump_held_min min v(xtr.s5_g) from=80n to=125n
meas tran dump_gap_min min v(xtr.s5_g) from=180n to=300n

* starts: the dump opens after the drive switch and the opposite return switch have both closed
let start_c = dump_open_c - s1_n_on
if s1_p_on > s1_n_on
  let start_c = dump_open_c - s1_p_on
end
let closed_a = s2_n_on_a
if s2_p_on_a > closed_a
  let closed_a = s2_p_on_a
end
if s3_on_a > closed_a
  let closed_a = s3_on_a
end
let start_a = dump_open_a - closed_a
let closed_l = s2_n_on_l
if s2_p_on_l > closed_l
  let closed_l = s2_p_on_l
end
if s3_on_l > closed_l
  let closed_l = s3_on_l
end
let start_l = dump_open_l - closed_l
let start_drive = start_c
if start_a < start_drive
  let start_drive = start_a
end
let start_order = start_drive
if start_l < start_order
  let start_order = start_l
end

* ends: the drive switch opens after the dump has closed, at whichever of its gates leaves first
let open_c = s1_n_off
if s1_p_off < open_c
  let open_c = s1_p_off
end
let open_a = s2_n_off_a
if s2_p_off_a < open_a
  let open_a = s2_p_off_a
end
let open_l = s2_n_off_l
if s2_p_off_l < open_l
  let open_l = s2_p_off_l
end
let end_c = open_c - dump_close_c
let end_a = open_a - dump_close_a
let end_l = open_l - dump_close_l
let end_order = end_c
if end_a < end_order
  let end_order = end_a
end
if end_l < end_order
  let end_order = end_l
end

let dump_closed_min = dump_held_min
if dump_gap_min < dump_closed_min
  let dump_closed_min = dump_gap_min
end
let start_order_ns = 1e9 * start_order
let start_drive_ns = 1e9 * start_drive
let start_return_ns = 1e9 * start_l
let end_order_ns = 1e9 * end_order
let dump_open_delay_ns = 1e9 * (dump_open_c - 25.5e-9)
let dump_close_delay_ns = 1e9 * (dump_close_c - 75.5e-9)
let drive_open_delay_ns = 1e9 * (open_c - 75.5e-9)
echo "start_order_ns = $&start_order_ns"
echo "start_drive_ns = $&start_drive_ns"
echo "start_return_ns = $&start_return_ns"
echo "end_order_ns = $&end_order_ns"
echo "dump_open_delay_ns = $&dump_open_delay_ns"
echo "dump_close_delay_ns = $&dump_close_delay_ns"
echo "drive_open_delay_ns = $&drive_open_delay_ns"
echo "dump_closed_min_v = $&dump_closed_min"
.endc

.end
