drive testbench: plate edge, settling, overshoot and supply current

* ------------------------------------------------------------------------------
* drive.sp : plate driver edge and current testbench
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and input
* ==============================================================================
VDD    vdd    0      {vdd}
VIN    inp    0      pulse(0 {vdd} 100n 0.1n 0.1n 499.9n 1u)
RIN    inp    in     1k

* ==============================================================================
* Driver, pad and plate load
* ==============================================================================
XDRV   in     pad    vdd  0  drive
XESD   pad    vdd    0    esd_pad
CLOAD  pad    0      9.5p   $ four 2 pF sensors and 1.5 pF of pads and board

.options method=gear reltol=1e-4

.control
save v(pad) v(vdd) i(vdd)
tran 0.2n 3.1u
let vd = v(vdd)[0]
meas tran trise10 when v(pad)=0.1*vd rise=1 > /dev/null
meas tran trise90 when v(pad)=0.9*vd rise=1 > /dev/null
meas tran tfall90 when v(pad)=0.9*vd fall=1 > /dev/null
meas tran tfall10 when v(pad)=0.1*vd fall=1 > /dev/null
meas tran vsettle find v(pad) at=500n > /dev/null
meas tran vmax max v(pad) from=0 to=3.1u > /dev/null
meas tran vmin min v(pad) from=0 to=3.1u > /dev/null
meas tran isup avg i(vdd) from=1.1u to=3.1u > /dev/null
let rise = 1e9 * (trise90 - trise10)
let fall = 1e9 * (tfall10 - tfall90)
let settle = 100 * vsettle / vd
let peak = 1e3 * (vmax - vd)
let dip = -1e3 * vmin
let iavg = -1e6 * isup
echo "edge_rise_ns = $&rise"
echo "edge_fall_ns = $&fall"
echo "drv_settle_pct = $&settle"
echo "pad_peak_mv = $&peak"
echo "pad_dip_mv = $&dip"
echo "iavg_ua = $&iavg"
.endc
.end
