mux4 testbench: path resistance, leakage into sum and crosstalk

* ------------------------------------------------------------------------------
* mux.sp : mux4 path, leakage and crosstalk testbench
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and references
* ==============================================================================
VDD    vdd    0      {vdd}
VSUM   sum    0      {0.625*vdd}
VP     vp     0      {0.625*vdd}
VPLT   plate  0      0

* ==============================================================================
* Path and leakage copy
* ==============================================================================
XMUXA  sns0 sns1 sns2 sns3 sum vp sela0 sela1 ena vdd 0  mux4
XEA0   sns0   vdd  0  esd_pad
XEA1   sns1   vdd  0  esd_pad
XEA2   sns2   vdd  0  esd_pad
XEA3   sns3   vdd  0  esd_pad
CSA0   sns0   plate  2p
CSA1   sns1   plate  2p
CSA2   sns2   plate  2p
CSA3   sns3   plate  2p
CBA0   sns0   0      0.3p   $ bond pad and board trace
CBA1   sns1   0      0.3p
CBA2   sns2   0      0.3p
CBA3   sns3   0      0.3p

* test current into each pad, stepped in turn for the path resistance
ITA0   0  sns0  0
ITA1   0  sns1  0
ITA2   0  sns2  0
ITA3   0  sns3  0

* select lines through 1 kOhm
VSA0   sa0    0      dc 0  pwl(0 0  0.1u 0  0.1001u {vdd})
VSA1   sa1    0      0
VENA   ea     0      {vdd}
RSA0   sa0    sela0  1k
RSA1   sa1    sela1  1k
RENA   ea     ena    1k

* ==============================================================================
* Crosstalk copy
* ==============================================================================
XMUXB  snb0 snb1 snb2 snb3 sumb vp 0 0 enb vdd 0  mux4
XEB0   snb0   vdd  0  esd_pad
XEB1   snb1   vdd  0  esd_pad
XEB2   snb2   vdd  0  esd_pad
XEB3   snb3   vdd  0  esd_pad
CSB0   snb0   plate  2p
CSB1   snb1   plate  2p
CSB2   snb2   plate  2p
CSB3   snb3   plate  2p
CBB0   snb0   0      0.3p
CBB1   snb1   0      0.3p
CBB2   snb2   0      0.3p
CBB3   snb3   0      0.3p
VENB   eb     0      {vdd}
RENB   eb     enb    1k

* Sum is held like the amplifier's virtual ground, and the charge drawn from
* its source is divided by 10 pF, so the figure reads as a sum-node step.
VSUMB  sumb   0      {0.625*vdd}

* 200 mV steps through 2 pF on the off pads 1 and 3
VST1   st1    0      pulse(0 0.2 1u 1n 1n 10u 20u)
VST3   st3    0      pulse(0 0.2 3u 1n 1n 10u 20u)
RST1   st1    stc1   50
RST3   st3    stc3   50
CST1   stc1   snb1   2p
CST3   stc3   snb3   2p

.options method=gear reltol=1e-4

.control
save i(vsumb)
tran 1n 4u
meas tran ileak1 avg i(vsumb) from=0.8u to=1u > /dev/null
meas tran ileak3 avg i(vsumb) from=2.8u to=3u > /dev/null
let charge = integ(i(vsumb)) - ileak1 * time
meas tran sum0 avg charge from=0.99u to=1u > /dev/null
meas tran sum1max max charge from=1u to=2u > /dev/null
meas tran sum1min min charge from=1u to=2u > /dev/null
let charge = integ(i(vsumb)) - ileak3 * time
meas tran sum2 avg charge from=2.99u to=3u > /dev/null
meas tran sum3max max charge from=3u to=4u > /dev/null
meas tran sum3min min charge from=3u to=4u > /dev/null
let dev1 = max(abs(sum1max - sum0), abs(sum1min - sum0))
let dev3 = max(abs(sum3max - sum2), abs(sum3min - sum2))
let xtalk = 1e6 * max(dev1, dev3) / 10p
let okx = (sum1max ge sum1min) & (sum3max ge sum3min)
set xtalk = "$&xtalk"
set okx = "$&okx"

* join time of a newly selected channel, select 0 to 1 at 0.1 us
delete all
save v(sela0) v(xmuxa.son1) v(xmuxa.soff1) v(vdd)
tran 1n 1u
let vj = v(vdd)[0]
let v_half = vj / 2
let v_high = vj * 0.9
let v_low = vj * 0.1
let t_sel = -1
let t_son = -1
let t_soff = -1
meas tran t_sel when v(sela0)=$&v_half rise=1 > /dev/null
meas tran t_son when v(xmuxa.son1)=$&v_high rise=1 > /dev/null
meas tran t_soff when v(xmuxa.soff1)=$&v_low fall=1 > /dev/null
let join = t_son
if t_soff gt join
  let join = t_soff
end
let join_ns = (join - t_sel) * 1e9
set okj = 0
if (t_sel gt 0) & (t_son gt 0) & (t_soff gt 0)
  set okj = 1
end
set join_ns = "$&join_ns"

* select each channel in turn
delete all
save v(vdd) v(sum) v(sns0) v(sns1) v(sns2) v(sns3) i(vsum)
op
let vd = v(vdd)
set vd = "$&vd"
set ron = 0
set leaksum = 0
set leakpark = 0
set connected = 1
foreach ch 0 1 2 3
  if $ch = 0
    alter vsa0 dc=0
    alter vsa1 dc=0
  end
  if $ch = 1
    alter vsa0 dc=$vd
    alter vsa1 dc=0
  end
  if $ch = 2
    alter vsa0 dc=0
    alter vsa1 dc=$vd
  end
  if $ch = 3
    alter vsa0 dc=$vd
    alter vsa1 dc=$vd
  end

  * leakage with the plate steady, positive into the node
  op
  let leak = 1e12 * i(vsum)
  let park = -1e12 * @n.xmuxa.xka{$ch}.nsg13_lv_nmos[ide]
  let worst = $leaksum
  if abs(leak) gt abs(worst)
    set leaksum = "$&leak"
  end
  let worst = $leakpark
  if abs(park) gt abs(worst)
    set leakpark = "$&park"
  end

  * path resistance from 1 uA into the pad, which must reach sum
  alter ita{$ch} dc=1u
  op
  let r = (v(sns{$ch}) - v(sum)) / 1e-6 / 1e3
  alter ita{$ch} dc=0
  if r le 0
    set connected = 0
  end
  let worst = $ron
  if r gt worst
    set ron = "$&r"
  end
end

if $okx = 1
  echo "xtalk_uv = $xtalk"
end
if $okj = 1
  echo "join_ns = $join_ns"
end
if $connected = 1
  echo "ron_kohm = $ron"
end
echo "leak_sum_pa = $leaksum"
echo "leak_park_pa = $leakpark"
.endc
.end
