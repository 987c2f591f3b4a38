diffpair input offset of an nfet and a pfet pair at 10 uA a side

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 2.5

* nfet pair, tail sunk from S, drains held at the common mode
xn dn1 dn2 cm gn2 sn 0 diffpair_n2x2_abba
vdrain_n1 dn1 cm 0
vdrain_n2 dn2 cm 0
itail_n sn 0 20u

* pfet pair, tail sourced into S, drains held at the common mode
xp dp1 dp2 cm gp2 sp vdd diffpair_p3x3_abba
vdrain_p1 dp1 cm 0
vdrain_p2 dp2 cm 0
itail_p vdd sp 20u

* servos move G2 until the drain currents are equal
* the servo swing is bounded to 0.5 V about the common mode, because an unbounded one
* can also settle with G2 hundreds of volts above the drains, where the model's gate-induced
* drain leakage stands in for the channel current
bservo_n gn2 0 v = v(cm) + 0.5 * tanh(2e8 * (i(vdrain_n2) - i(vdrain_n1)))
bservo_p gp2 0 v = v(cm) + 0.5 * tanh(2e8 * (i(vdrain_p2) - i(vdrain_p1)))

.control
set num_threads=1
op
let offset_n = 1000 * (v(cm) - v(gn2))
let offset_p = 1000 * (v(cm) - v(gp2))

* an offset past 100 mV, twenty sigma or more, means the servo did not balance the currents
if abs(offset_n) > 100 or abs(offset_p) > 100
  echo "servo at its bound, offsets $&offset_n and $&offset_p mV"
  quit 1
end
echo "offset_n_mv = $&offset_n"
echo "offset_p_mv = $&offset_p"
.endc

.end
