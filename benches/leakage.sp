laksense sum-node leakage testbench
* ------------------------------------------------------------------------------
* leakage.sp : DC leakage of every device at the sum node
* ------------------------------------------------------------------------------
* Read-hold state: channel 0 selected, plate high, reset open. The amplifier
* holds sum at vp, and OUT sits 0.37 V lower after a read. Every current is
* printed in pA, positive into the sum node or the selected pad.

* PSP gives terminal currents into the device for NMOS and out of it for
* PMOS, so PMOS currents are taken with the other sign below. The device
* lines are an account of where the current goes; the ammeter totals are the
* measured figures. The amplifier's devices are renumbered in its extracted
* netlist, so its share (reset switch and input gate) is the ammeter total at
* its port alone.

* ==============================================================================
* Supplies and held nodes
* ==============================================================================
VSUP   VDD    0  {vdd}
VVP    vp     0  {0.625 * vdd}
VSUM   sumh   0  {0.625 * vdd}
VOUT   out    0  {0.625 * vdd - 0.37}
VEN    en     0  {vdd}
VRST   rst    0  0
VRSTB  rstb   0  {vdd}
VSEL0  sel0   0  0
VSEL1  sel1   0  0

* ammeters into the sum node and the selected pad
VAMUX  sumh   sum_mux  0
VAAMP  sumh   sum_amp  0
VAESD  sns0   pad0     0

* ==============================================================================
* Devices at the sum node
* ==============================================================================
XESD0  pad0  VDD  0  esd_pad
XESD1  sns1  VDD  0  esd_pad
XESD2  sns2  VDD  0  esd_pad
XESD3  sns3  VDD  0  esd_pad
XMUX   sns0 sns1 sns2 sns3 sum_mux vp sel0 sel1 en VDD 0  mux4
XAMP   vp sum_amp out rst rstb ibn en VDD 0                 chargeamp
XBIAS  en ibn VDD 0                                         bias

* one unit of Cf, for Cf at this corner
XCFREF 0 0 cap_cmim w=18.24u l=18.24u

.control
op

* total into sum and droop it gives over 10 us on this corner's Cf
let cf = 16 * @c.xcfref.c1[capacitance]
let total = -(i(VAMUX) + i(VAAMP)) * 1e12
let droop = total * 1e-12 * 10e-6 / cf * 1000
echo "leak_total_pa = $&total"
echo "droop_estimate_mv = $&droop"

* selected pad
let esd = i(VAESD) * -1e12
let esd_n = -(@n.xesd0.xdn.nsg13_lv_nmos[ide] + @n.xesd0.xdn.nsg13_lv_nmos[ise]) * 1e12
let esd_p = (@n.xesd0.xdp.nsg13_lv_pmos[ide] + @n.xesd0.xdp.nsg13_lv_pmos[ise]) * 1e12
let park  = -@n.xmux.xka0.nsg13_lv_nmos[ide] * 1e12
let mux = -i(VAMUX) * 1e12
echo "leak_mux_port_pa = $&mux"
let pad_n = -@n.xmux.xt1n0.nsg13_lv_nmos[ige] * 1e12
let pad_p = @n.xmux.xt1p0.nsg13_lv_pmos[ige] * 1e12
echo "leak_esd_pa = $&esd"
echo "leak_esd_nmos_pa = $&esd_n"
echo "leak_esd_pmos_pa = $&esd_p"
echo "leak_park_pa = $&park"
echo "leak_pad_gate_nmos_pa = $&pad_n"
echo "leak_pad_gate_pmos_pa = $&pad_p"

* sum-side switches, selected and off
let selected = (-@n.xmux.xt2n0.nsg13_lv_nmos[ise] + @n.xmux.xt2p0.nsg13_lv_pmos[ise]) * 1e12
let off = 0
foreach channel 1 2 3
  let off = off + (-@n.xmux.xt2n{$channel}.nsg13_lv_nmos[ise] + @n.xmux.xt2p{$channel}.nsg13_lv_pmos[ise]) * 1e12
end
echo "leak_sum_switch_selected_pa = $&selected"
echo "leak_sum_switches_off_pa = $&off"

* reset switch and amplifier input
let amp = -i(VAAMP) * 1e12
echo "leak_amp_port_pa = $&amp"
.endc

.end
