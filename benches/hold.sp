ILKA hold at rest and hold level of the central cells over a 10 us evaluation

* CLK rises at 0.5 ns and stays high; 5 fF on every X. Each instance is one state in which
* the function is false: its static-high inputs are tied to VPWR and every other input hangs
* on the instance's own source, whose DC level is searched. An OR8 has one such state; the
* AO21 has three (none high, A1 high, A2 high).
.param ramp=66.7p rise=0.5n
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd})

vck lck 0 0
xck lck lck lck lck lck lck lck lck clk vgnd vgnd vpwr vpwr ck ilka_dor8_ck_1
cck ck 0 5f
vdk ldk 0 0
xdk ldk ldk ldk ldk ldk ldk ldk ldk clk vgnd vgnd vpwr vpwr dk ilka_dor8_dk_1
cdk dk 0 5f
vao lao 0 0
xao lao lao lao clk vgnd vgnd vpwr vpwr ao ilka_dao21_dk_1
cao ao 0 5f
va1 la1 0 0
xa1 vpwr la1 la1 clk vgnd vgnd vpwr vpwr a1 ilka_dao21_dk_1
ca1 a1 0 5f
va2 la2 0 0
xa2 la2 vpwr la2 clk vgnd vgnd vpwr vpwr a2 ilka_dao21_dk_1
ca2 a2 0 5f

.control
* vectors made before the first analysis live in the const plot and outlast each run
let vdd = 0
let start = 0.6e-9
let stop = 10.6e-6
let step = 0
let ck_lo = 0
let ck_hi = 0
let dk_lo = 0
let dk_hi = 0
let ao_lo = 0
let ao_hi = 0
let a1_lo = 0
let a1_hi = 0
let a2_lo = 0
let a2_hi = 0
let at = 0

* every searched input at 0 V: the hold at rest, and the lower end of the search
tran 5n 10.6u 0 5n
let vdd = v(vpwr)[0]
meas tran peak max v(ck) from=$&start to=$&stop
let rest_vdd = peak / vdd
echo "ilka_dor8_ck_1"
print rest_vdd
meas tran peak max v(dk) from=$&start to=$&stop
let rest_vdd = peak / vdd
echo "ilka_dor8_dk_1"
print rest_vdd
meas tran peak max v(ao) from=$&start to=$&stop
let rest_vdd = peak / vdd
echo "ilka_dao21_dk_1"
print rest_vdd
let ck_hi = vdd
let dk_hi = vdd
let ao_hi = vdd
let a1_hi = vdd
let a2_hi = vdd

* every searched input at VDD, the upper end, must raise X
foreach state ck dk ao a1 a2
  alter v$state = $&vdd
end
tran 5n 10.6u 0 5n
foreach state ck dk ao a1 a2
  meas tran peak max v($state) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    echo "$state holds with every searched input at VDD, so its hold level search has no upper end"
  end
end
destroy all

* ten halvings, every state in each run
while step lt 10
  let at = (ck_lo + ck_hi) / 2
  alter vck = $&at
  let at = (dk_lo + dk_hi) / 2
  alter vdk = $&at
  let at = (ao_lo + ao_hi) / 2
  alter vao = $&at
  let at = (a1_lo + a1_hi) / 2
  alter va1 = $&at
  let at = (a2_lo + a2_hi) / 2
  alter va2 = $&at
  tran 5n 10.6u 0 5n
  meas tran peak max v(ck) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    let ck_lo = (ck_lo + ck_hi) / 2
  else
    let ck_hi = (ck_lo + ck_hi) / 2
  end
  meas tran peak max v(dk) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    let dk_lo = (dk_lo + dk_hi) / 2
  else
    let dk_hi = (dk_lo + dk_hi) / 2
  end
  meas tran peak max v(ao) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    let ao_lo = (ao_lo + ao_hi) / 2
  else
    let ao_hi = (ao_lo + ao_hi) / 2
  end
  meas tran peak max v(a1) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    let a1_lo = (a1_lo + a1_hi) / 2
  else
    let a1_hi = (a1_lo + a1_hi) / 2
  end
  meas tran peak max v(a2) from=$&start to=$&stop
  if peak lt 0.1 * vdd
    let a2_lo = (a2_lo + a2_hi) / 2
  else
    let a2_hi = (a2_lo + a2_hi) / 2
  end
  destroy all
  let step = step + 1
end

* the highest level seen to hold in each state, and the least over the cell's states
let level_vdd = ck_lo / vdd
echo "ilka_dor8_ck_1"
print level_vdd
let level_vdd = dk_lo / vdd
echo "ilka_dor8_dk_1"
print level_vdd
let level_none_vdd = ao_lo / vdd
let level_a1_vdd = a1_lo / vdd
let level_a2_vdd = a2_lo / vdd
let level_vdd = level_none_vdd
if level_a1_vdd lt level_vdd
  let level_vdd = level_a1_vdd
end
if level_a2_vdd lt level_vdd
  let level_vdd = level_a2_vdd
end
echo "ilka_dao21_dk_1"
print level_none_vdd level_a1_vdd level_a2_vdd level_vdd
.endc
.end
