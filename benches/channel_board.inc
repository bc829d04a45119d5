* ------------------------------------------------------------------------------
* channel_board.inc : sensors, board, ADC load and supply
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and corner sense
* ==============================================================================
* The supply ramps up in 0.5 us from an uncharged circuit, so the transient
* starts without an operating point, which did not converge at slow_cold.
VSUP  VDD  0  pwl(0 0 0.5u {vdd})
BTS   tsense  0  V=temper

* ==============================================================================
* Sensors and board
* ==============================================================================
* Off-chip MEMS sensors are plain capacitors, so they keep their value at
* every corner while the kit's Cf moves.
CS0   drvpad  sns0  2.0p
CS1   drvpad  sns1  2.0p
CS2   drvpad  sns2  2.0p
CS3   drvpad  sns3  2.0p
CTR0  sns0    0     0.1p
CTR1  sns1    0     0.1p
CTR2  sns2    0     0.1p
CTR3  sns3    0     0.1p
CPLT  drvpad  0     0.5p

* ==============================================================================
* Cf reference
* ==============================================================================
* One unit of Cf on its own, both plates grounded, gives the kit's Cf at this
* corner. The extracted amplifier's units are renumbered and can't be probed.
XCFREF  0  0  cap_cmim  w=18.24u  l=18.24u

* ==============================================================================
* Microcontroller ADC
* ==============================================================================
* Acquisition starts 50 ns after each CLK rise, once the reset has closed,
* with a discharged 2 pF capacitor behind 1 kOhm, and ends 30 ns before the
* next rise. While clk_gate holds CLK low the capacitor stays on OUT, as in a
* held read. The capacitor is emptied through 1 kOhm, which leaves 35 uV of
* 0.75 V after 20 ns. A 10 Ohm switch there cost 9 % of a calibration run
* in 20 ps time steps, although it never touches OUT.
CWIRE  out     0      0.2p
SACQ   out     adc_in  acq  0  adc_switch
RADC   adc_in  adc_c   1k
CADC   adc_c   0       2p
SDIS   adc_c   0       dis  0  adc_reset
VACQ   acq_raw 0  pulse(0 1 0.55u 1n 1n 0.918u 1u)
VDIS   dis_raw 0  pulse(0 1 1.475u 1n 1n 20n 1u)
BACQ   acq     0  V = max(v(acq_raw), 1 - v(clk_gate))
BDIS   dis     0  V = v(dis_raw) * v(clk_gate)
.model adc_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.model adc_reset  sw vt=0.5 vh=0.1 ron=1k roff=1e12
