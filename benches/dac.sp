dac testbench
* ------------------------------------------------------------------------------
* dac.sp : string DAC range, step, settling and tree resistance
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and device under test
* ==============================================================================
VSUP   vdd  0  {vdd}

XDAC   c5 c4 c3 c2 c1 c0 en vp tap vdd 0  dac

* ==============================================================================
* Loads
* ==============================================================================
CVP    vp   0  50f    $ OTA input gate

* The comparator is the tap's load. One strobe at 20 ns settles its output
* latch, which an operating point leaves metastable and drawing current.
VOUT   outs  0  {0.625 * vdd}
ROUT   outs  out  5k
VSTB   stb   0  pulse(0 {vdd} 20n 100p 100p 20n 1)
RSTB   stb   clk  1k
XCMP   out  tap  clk  q  vdd  0  comparator
CQ     q    0  5f

* Tree resistance probe, 5 MOhm from VDD in the code sweep and open in the
* transient. A plain current source into vp made the sweep ten times slower.
VPROBE  probe  0   dc 1  pwl(0 0  1 0)
BPROBE  vdd    vp  i = v(probe) * (v(vdd) - v(vp)) / 5meg

* ==============================================================================
* Logic drive
* ==============================================================================
* Sources with 100 ps edges behind 2 kOhm stand in for logic outputs. EN rises
* at t0 with code 100000, and the code then steps to 000000, 111111, 011111 and
* 100000 at t1 to t4.
.param t0 = 0.3u
.param t1 = 3.0u
.param t2 = 4.5u
.param t3 = 6.0u
.param t4 = 7.5u
.param te = 100p

VEN  ens  0    dc {vdd}  pwl(0 0  {t0} 0  {t0+te} {vdd})
VC5  c5p  0    dc 0      pwl(0 {vdd}  {t1} {vdd}  {t1+te} 0  {t2} 0  {t2+te} {vdd}  {t3} {vdd}  {t3+te} 0  {t4} 0  {t4+te} {vdd})
VC4  c4p  0    dc 0      pwl(0 0  {t2} 0  {t2+te} {vdd}  {t4} {vdd}  {t4+te} 0)
VC3  c3p  0    dc 0      pwl(0 0  {t2} 0  {t2+te} {vdd}  {t4} {vdd}  {t4+te} 0)
VC2  c2p  0    dc 0      pwl(0 0  {t2} 0  {t2+te} {vdd}  {t4} {vdd}  {t4+te} 0)
VC1  c1p  0    dc 0      pwl(0 0  {t2} 0  {t2+te} {vdd}  {t4} {vdd}  {t4+te} 0)
VC0  c0p  0    dc 0      pwl(0 0  {t2} 0  {t2+te} {vdd}  {t4} {vdd}  {t4+te} 0)

* static codes for the resistance sweep, zero in the transient
VCODE  code  0  dc 0
.func bit(x, k) {floor((x + 0.25) / 2**k) - 2 * floor((x + 0.25) / 2**(k + 1))}
BC5  c5s  c5p  v = {vdd} * bit(v(code), 5)
BC4  c4s  c4p  v = {vdd} * bit(v(code), 4)
BC3  c3s  c3p  v = {vdd} * bit(v(code), 3)
BC2  c2s  c2p  v = {vdd} * bit(v(code), 2)
BC1  c1s  c1p  v = {vdd} * bit(v(code), 1)
BC0  c0s  c0p  v = {vdd} * bit(v(code), 0)

REN  ens  en  2k
RC5  c5s  c5  2k
RC4  c4s  c4  2k
RC3  c3s  c3  2k
RC2  c2s  c2  2k
RC1  c1s  c1  2k
RC0  c0s  c0  2k

.options method=gear reltol=1e-4

.control
* ==============================================================================
* Tree resistance at every code
* ==============================================================================
* The probe feeds about 100 nA into vp at each static code. No other
* current flows in the tree, so the drop from string node to vp is the probe's.
let rmax = -1
let code = 0
let vhigh = 0

* a measure that fails keeps these markers, and its figure is left out
let t_tap = -1
let t_zero = -1
let t_full = -1
let t_back = -1

save vp tap vdd
save xdac.s118 xdac.s119 xdac.s120 xdac.s121 xdac.s122 xdac.s123 xdac.s124 xdac.s125 xdac.s126
save xdac.s127 xdac.s128 xdac.s129 xdac.s130 xdac.s131 xdac.s132 xdac.s133 xdac.s134 xdac.s135
save xdac.s136 xdac.s137 xdac.s138 xdac.s139 xdac.s140 xdac.s141 xdac.s142 xdac.s143 xdac.s144
save xdac.s145 xdac.s146 xdac.s147 xdac.s148 xdac.s149 xdac.s150 xdac.s151 xdac.s152 xdac.s153 xdac.s154
save xdac.s155 xdac.s156 xdac.s157 xdac.s158 xdac.s159 xdac.s160 xdac.s161 xdac.s162 xdac.s163
save xdac.s164 xdac.s165 xdac.s166 xdac.s167 xdac.s168 xdac.s169 xdac.s170 xdac.s171 xdac.s172
save xdac.s173 xdac.s174 xdac.s175 xdac.s176 xdac.s177 xdac.s178 xdac.s179 xdac.s180 xdac.s181
option reltol=1e-6
dc vcode 0 63 1
option reltol=1e-4
while code < 64
  let node = 118 + code
  let vnode = v(xdac.s$&node)[code]
  let iprobe = (v(vdd)[code] - v(vp)[code]) / 5meg
  let rtree = (v(vp)[code] - vnode) / iprobe
  if rtree > rmax
    let rmax = rtree
  end
  let code = code + 1
end
let vhigh = v(vdd)[0]

* ==============================================================================
* Enable and code steps
* ==============================================================================
delete all
save vp tap xdac.s150 i(vsup)
tran 10n 9u

* tap after enable
meas tran tap_end    find v(tap) at=2.95u
let tap_band = tap_end + 1m
meas tran t_tap      when v(tap)=tap_band cross=last from=0.3u to=2.95u

* vp at the end of each code
meas tran vp_mid     find v(vp) at=2.95u
meas tran vp_zero    find v(vp) at=4.45u
meas tran mid_zero   find v(xdac.s150) at=4.45u
meas tran vp_full    find v(vp) at=5.95u
meas tran mid_full   find v(xdac.s150) at=5.95u
meas tran vp_31      find v(vp) at=7.45u
meas tran vp_32      find v(vp) at=8.95u
meas tran mid_32     find v(xdac.s150) at=8.95u

* 1 percent points of the three large steps
let level_zero = vp_zero + 0.01 * (vp_mid - vp_zero)
let level_full = vp_full + 0.01 * (vp_zero - vp_full)
let level_back = vp_31   + 0.01 * (vp_full - vp_31)
meas tran t_zero   when v(vp)=level_zero cross=last from=3.0u to=4.45u
meas tran t_full   when v(vp)=level_full cross=last from=4.5u to=5.95u
meas tran t_back   when v(vp)=level_back cross=last from=6.0u to=7.45u

* supply current, enabled and off
meas tran i_on       avg i(vsup) from=2.5u to=2.95u
meas tran i_off      avg i(vsup) from=0.1u to=0.29u

* ==============================================================================
* Figures
* ==============================================================================
* Both time constants are single-pole equivalents of the settling times. They
* include the slow mode that vp and tap share through the string, which a
* 63 percent point would miss.
let step_mv        = 1000 * (vp_full - vp_zero) / 63
* vp is taken from string node 150 (5/8 VDD), and the tap from its own ideal
* level half a unit higher
let vp_low_mv      = 1000 * (vp_zero - mid_zero)
let vp_high_mv     = 1000 * (vp_full - mid_full)
let vp_mid_mv      = 1000 * (vp_32 - mid_32)
let tap_error_mv   = 1000 * (tap_end - 150.5 / 240 * vhigh)
let tap_settle_ns  = 1e9 * (t_tap - 0.3u)
let tap_tau_ns     = tap_settle_ns / ln((vhigh - tap_end) / 1m)
let settle_zero    = t_zero - 3.0u
let settle_full    = t_full - 4.5u
let settle_back    = t_back - 6.0u
let settle_max     = settle_zero
if settle_full > settle_max
  let settle_max = settle_full
end
if settle_back > settle_max
  let settle_max = settle_back
end
let vp_settle_ns   = 1e9 * settle_max
let vp_tau_ns      = vp_settle_ns / ln(100)
let tree_rmax_kohm = rmax / 1000
let idd_ua         = -1e6 * i_on
let ioff_na        = -1e9 * i_off

echo "step_mv = $&step_mv"
echo "vp_low_mv = $&vp_low_mv"
echo "vp_high_mv = $&vp_high_mv"
echo "vp_mid_mv = $&vp_mid_mv"
echo "tap_error_mv = $&tap_error_mv"
if rmax > 0
  echo "tree_rmax_kohm = $&tree_rmax_kohm"
end
if t_zero > 0 & t_full > 0 & t_back > 0
  echo "vp_settle_ns = $&vp_settle_ns"
  echo "vp_tau_ns = $&vp_tau_ns"
end
if t_tap > 0
  echo "tap_settle_ns = $&tap_settle_ns"
  echo "tap_tau_ns = $&tap_tau_ns"
end
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
.endc

.end
