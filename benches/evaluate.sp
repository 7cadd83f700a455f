ILKA evaluate and precharge delay of the central cells, by single path and with every input high

* CLK from 20% to 80% in 40 ps, high for 3 ns; 5 fF on every X
.param ramp=66.7p rise=0.5n high=3n
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vhi hi 0 {vdd}
vclk clk 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {rise+high} {vdd} {rise+high+ramp} 0)

* inputs from a stage on the same clock stay high through the CLK fall, and these start to fall
* 170 ps after CLK crosses VDD/2, with a 100 ps rail-to-rail ramp
.param late=170p slope=100p
.param drop={rise+high+ramp/2+late}
vlate late 0 pwl(0 {vdd} {drop} {vdd} {drop+slope} 0)

* ilka_dor8_ck_1 and ilka_dor8_dk_1, one instance for each input A0 to A7
xck0 hi vgnd vgnd vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr ck0 ilka_dor8_ck_1
cck0 ck0 0 5f
xck1 vgnd hi vgnd vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr ck1 ilka_dor8_ck_1
cck1 ck1 0 5f
xck2 vgnd vgnd hi vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr ck2 ilka_dor8_ck_1
cck2 ck2 0 5f
xck3 vgnd vgnd vgnd hi vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr ck3 ilka_dor8_ck_1
cck3 ck3 0 5f
xck4 vgnd vgnd vgnd vgnd hi vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr ck4 ilka_dor8_ck_1
cck4 ck4 0 5f
xck5 vgnd vgnd vgnd vgnd vgnd hi vgnd vgnd clk vgnd vgnd vpwr vpwr ck5 ilka_dor8_ck_1
cck5 ck5 0 5f
xck6 vgnd vgnd vgnd vgnd vgnd vgnd hi vgnd clk vgnd vgnd vpwr vpwr ck6 ilka_dor8_ck_1
cck6 ck6 0 5f
xck7 vgnd vgnd vgnd vgnd vgnd vgnd vgnd hi clk vgnd vgnd vpwr vpwr ck7 ilka_dor8_ck_1
cck7 ck7 0 5f
xdk0 hi vgnd vgnd vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr dk0 ilka_dor8_dk_1
cdk0 dk0 0 5f
xdk1 vgnd hi vgnd vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr dk1 ilka_dor8_dk_1
cdk1 dk1 0 5f
xdk2 vgnd vgnd hi vgnd vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr dk2 ilka_dor8_dk_1
cdk2 dk2 0 5f
xdk3 vgnd vgnd vgnd hi vgnd vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr dk3 ilka_dor8_dk_1
cdk3 dk3 0 5f
xdk4 vgnd vgnd vgnd vgnd hi vgnd vgnd vgnd clk vgnd vgnd vpwr vpwr dk4 ilka_dor8_dk_1
cdk4 dk4 0 5f
xdk5 vgnd vgnd vgnd vgnd vgnd hi vgnd vgnd clk vgnd vgnd vpwr vpwr dk5 ilka_dor8_dk_1
cdk5 dk5 0 5f
xdk6 vgnd vgnd vgnd vgnd vgnd vgnd hi vgnd clk vgnd vgnd vpwr vpwr dk6 ilka_dor8_dk_1
cdk6 dk6 0 5f
xdk7 vgnd vgnd vgnd vgnd vgnd vgnd vgnd hi clk vgnd vgnd vpwr vpwr dk7 ilka_dor8_dk_1
cdk7 dk7 0 5f

* every input high through the CLK fall (high), and falling after it (late)
xckhigh hi hi hi hi hi hi hi hi clk vgnd vgnd vpwr vpwr ckhigh ilka_dor8_ck_1
cckhigh ckhigh 0 5f
xcklate late late late late late late late late clk vgnd vgnd vpwr vpwr cklate ilka_dor8_ck_1
ccklate cklate 0 5f
xdkhigh hi hi hi hi hi hi hi hi clk vgnd vgnd vpwr vpwr dkhigh ilka_dor8_dk_1
cdkhigh dkhigh 0 5f
xdklate late late late late late late late late clk vgnd vgnd vpwr vpwr dklate ilka_dor8_dk_1
cdklate dklate 0 5f

* ilka_dao21_dk_1 through B1, and through A1 with A2
xao0 vgnd vgnd hi clk vgnd vgnd vpwr vpwr ao0 ilka_dao21_dk_1
cao0 ao0 0 5f
xao1 hi hi vgnd clk vgnd vgnd vpwr vpwr ao1 ilka_dao21_dk_1
cao1 ao1 0 5f
xaohigh hi hi hi clk vgnd vgnd vpwr vpwr aohigh ilka_dao21_dk_1
caohigh aohigh 0 5f
xaolate late late late clk vgnd vgnd vpwr vpwr aolate ilka_dao21_dk_1
caolate aolate 0 5f

.control
tran 1p 4.5n
let half = v(vpwr)[0] / 2
meas tran clock_rise when v(clk)=$&half rise=1
meas tran clock_fall when v(clk)=$&half fall=1

* a path whose X does not rise, or does not fall again, keeps the half cycle as its delay,
* which fails both rows, and an every-input state whose X does not fall fails the precharge row
let dead = clock_fall - clock_rise

* ilka_dor8_ck_1, greatest over its paths, and in precharge over every-input states too
let evaluate = 0
let precharge = 0
foreach path 0 1 2 3 4 5 6 7
  let rise_ck = dead
  let fall_ck = dead
  meas tran rise_ck trig v(clk) val=$&half rise=1 targ v(ck$path) val=$&half rise=1
  meas tran fall_ck trig v(clk) val=$&half fall=1 targ v(ck$path) val=$&half fall=1
  if rise_ck gt evaluate
    let evaluate = rise_ck
  end
  if fall_ck gt precharge
    let precharge = fall_ck
  end
end
foreach state high late
  let fall_ck = dead
  meas tran fall_ck trig v(clk) val=$&half fall=1 targ v(ck$state) val=$&half fall=1
  if fall_ck gt precharge
    let precharge = fall_ck
  end
end
let delay_ps = evaluate * 1e12
let precharge_ps = precharge * 1e12
echo "ilka_dor8_ck_1"
print delay_ps precharge_ps

* ilka_dor8_dk_1, greatest over its paths, and in precharge over every-input states too
let evaluate = 0
let precharge = 0
foreach path 0 1 2 3 4 5 6 7
  let rise_dk = dead
  let fall_dk = dead
  meas tran rise_dk trig v(clk) val=$&half rise=1 targ v(dk$path) val=$&half rise=1
  meas tran fall_dk trig v(clk) val=$&half fall=1 targ v(dk$path) val=$&half fall=1
  if rise_dk gt evaluate
    let evaluate = rise_dk
  end
  if fall_dk gt precharge
    let precharge = fall_dk
  end
end
foreach state high late
  let fall_dk = dead
  meas tran fall_dk trig v(clk) val=$&half fall=1 targ v(dk$state) val=$&half fall=1
  if fall_dk gt precharge
    let precharge = fall_dk
  end
end
let delay_ps = evaluate * 1e12
let precharge_ps = precharge * 1e12
echo "ilka_dor8_dk_1"
print delay_ps precharge_ps

* ilka_dao21_dk_1, greatest over its paths, and in precharge over every-input states too
let evaluate = 0
let precharge = 0
foreach path 0 1
  let rise_ao = dead
  let fall_ao = dead
  meas tran rise_ao trig v(clk) val=$&half rise=1 targ v(ao$path) val=$&half rise=1
  meas tran fall_ao trig v(clk) val=$&half fall=1 targ v(ao$path) val=$&half fall=1
  if rise_ao gt evaluate
    let evaluate = rise_ao
  end
  if fall_ao gt precharge
    let precharge = fall_ao
  end
end
foreach state high late
  let fall_ao = dead
  meas tran fall_ao trig v(clk) val=$&half fall=1 targ v(ao$state) val=$&half fall=1
  if fall_ao gt precharge
    let precharge = fall_ao
  end
end
let delay_ps = evaluate * 1e12
let precharge_ps = precharge * 1e12
echo "ilka_dao21_dk_1"
print delay_ps precharge_ps

.endc
.end
