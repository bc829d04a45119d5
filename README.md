# laksense

laksense is a self-calibrating capacitive-sensor input channel for a microcontroller, designed at transistor level on the IHP SG13G2 open PDK. It is designed to read one of four 2 pF MEMS pressure or touch sensors to about 1 fF at 1.08 to 1.32 V and -40 to 85 C. Each read steps the sensors' common plate from VSS to VDD, so the charge VDD·Cs flows through the selected pad into the 8 pF feedback capacitor of a charge amplifier, and the output falls by VDD·Cs/Cf from its calibrated level of 5/8 VDD. At enable a 6-bit successive-approximation search sets the amplifier's non-inverting input from a resistor-string DAC until the output sits at 5/8 VDD, with the amplifier offset and the reset injection inside the loop. There is no floating gate and no test-time trim.

## 1 Block diagram

```
 SNS0..SNS3 ──[esd_pad]──┐
                         ├─[mux4]── sum ──┬─────────────[chargeamp]────────── OUT ──> MCU ADC
 DRV ──[esd_pad]──[drive]◄── drv          │  inn   Cf 8 pF, reset switch  out  │
                         ▲                │  inp ◄── vp ──[dac]── tap (5/8 VDD)│
                         │                └─────────────────────┬──────────────┘
          [phase] ◄── rst_req, drv_req, sel ◄──[sar]◄── cmp ◄──[comparator]◄── OUT, tap
           CLK, EN, SEL[1:0] ──► [sar] ──► code[5:0], strobe, DONE;  [bias] ──► chargeamp
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, sized from the gm/ID tables in `doc/gmid/`. The SAR search and read sequencer is synthesisable SystemVerilog in `rtl/`, and runs inside the ngspice testbenches through d_cosim with Icarus Verilog.

## 2 Results

The figures below come from `signoff run signoff/laksense.toml` in the CI run of commit 40f31bb on 2026-12-20 (`.ci/run` on a clean clone, 840 s on 8 cores, verdict SIGNOFF OPEN). They are schematic figures with estimated wire loads and junction areas, since no layout is drawn yet. The specification's rows are listed in the following table, each with its worst value over the corners.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output DC level after calibration, from 5/8 VDD | ±20 mV | 7.91 mV | slow_hot | met |
| DC level within 20 mV, 20 mismatch samples at slow_cold | at least 0.95 | 1.0 (20 of 20) | slow_cold | met |
| Calibration done after EN, worse EN phase | at most 10 us | 9.50 us | slow_cold | met |
| Transfer against -VDD/Cf at 400 ns, mux and ESD included | ±5 % | -0.38 % | slow_hot | met |
| Output noise, 1 kHz to 10 MHz, reset open (.noise estimate) | at most 300 uV | 127 uV | slow_hot | met |
| Droop over 10 us after the drive step | ±2 mV | 0.59 mV | fast_hot | met |
| Supply current, plate toggling at 1 MHz into four sensors | at most 70 uA | 64.5 uA | tt | met |
| Whole channel works, typical and every corner | 1 | 1 | all | met |
| Charge amplifier overshoot, reset closed and open | at most 5 % | 0.26 % | slow_cold | met |
| Bias settled within 2 % after EN or a supply ramp | at most 2 us | 0.78 us | slow_hot | met |
| Crosstalk from a 200 mV step on an off channel (stretch) | ±0.5 mV | 0.013 mV | slow_hot | met |
| Model agreement, resolution (stretch) | ±3 %, 1 fF | | | open: model not built |
| Logic testbench, reset test, flow slack and routing | | | | open: not built |

The plan's own block rows (DAC settling and tree resistance, comparator offset and decision time, non-overlap gaps, plate edges, path resistance, the calibration near both range ends, and the amplifier's read transfer) were all met in the same run, and the datasheet lists every row at every corner. The parts that are not built yet stand in `signoff/pending`.

## 3 Running it

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff` on the path), the whole channel runs at the typical corner with

    make channel

and the tests that CI runs pass with

    python3 -m pip install numpy scipy pytest matplotlib && make test

`.ci/run` installs the Python packages, builds the logic for d_cosim, runs `make test`, and then runs `signoff run signoff/laksense.toml` over every corner.

## 4 Sign-off

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It runs every testbench at the four corners of the specification (tt; slow_cold and slow_hot at ss, 1.08 V, -40 C and 85 C; fast_hot at ff, 1.32 V, 85 C), runs the fixed-seed mismatch samples, and holds each figure to the locked limits in `signoff/laksense.limits.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row.

## 5 Files

The repository is organised as in the following table.

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a block, and `channel.spice`, the top level with estimated wire loads |
| `benches/` | ngspice testbenches, one a figure group, and their shared board and logic includes |
| `rtl/`, `tb/` | SAR logic, and its one-vector wrapper for d_cosim |
| `model/` | gm/ID table generator |
| `tools/` | Run-time report and datasheet table of a sign-off |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failures, gm/ID tables and block notes |
| `tests/` | Tests of the project's own measurement code |
