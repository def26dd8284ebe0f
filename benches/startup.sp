* areastrobe start-up of the bias path from a supply ramp
* The supply rises in 20 ns with the logic in reset: PFD held, pump off, band 0 and the pump's fast preset.
* The clocks are static, since the cells' bias and gate loads and the preset's dividers, not their switching,
* set how vctrl and vbn settle; the pump's reference, which runs on ck, has its own start-up row in the cp
* bench.
.include $ROOT/circuits/line.sp

.param ramp=20n
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* LOGIC PINS IN RESET, ON THE RAMPING SUPPLY
bhigh high 0 v=v(vdd)
vlow low 0 0

xline low high t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n
+ t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vctrl vbn high high high vdd 0 line
xrbias vctrl vbn vdd 0 rbias
xdda capp capn vctrl rail vdd 0 dda
xcp low high low high low low high low low vctrl capp capn vdd 0 cp

* A shunt of 0.4 GOhm on every node, as in the line bench: at 1 GOhm the step collapses at ff near 32 ns.
.options method=trap rshunt=4e8 klu
.control
save v(vdd) v(vctrl) v(vbn) v(capp) v(capn)
* The step ceiling of 200 ps is the largest that passes the line's first tens of ns (at 500 ps the
* step collapses near 35 ns); the swing settles within 1.5 us at tt, so 5 us leaves it flat.
tran 1p 5u 0 200p
let swing = v(vdd) - v(vctrl)
let vd = v(capp) - v(capn)
meas tran swing_end find swing at=5u
meas tran vbn_end find v(vbn) at=5u
meas tran vd_end find vd at=5u
let swing_error = abs(swing - swing_end)
let vbn_error = abs(v(vbn) - vbn_end)
meas tran swing_settle when swing_error=1m cross=last
meas tran vbn_settle when vbn_error=1m cross=last
let settle = swing_settle + (vbn_settle gt swing_settle) * (vbn_settle - swing_settle)
let settle_ns = (settle - 20n) * 1e9
let swing_ns = (swing_settle - 20n) * 1e9
let vbn_ns = (vbn_settle - 20n) * 1e9
print swing_end vbn_end vd_end settle_ns swing_ns vbn_ns
.endc
.end
