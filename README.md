# laksense

laksense is a self-calibrating capacitive-sensor input channel for a microcontroller, designed at transistor level on the IHP SG13G2 open PDK. It reads one of four 2 pF MEMS pressure or touch sensors to about 1 fF at 1.08 to 1.32 V and -40 to 85 C. Each read steps the sensors' common plate from VSS to VDD, so the charge VDD·Cs flows through the selected pad into the 8 pF feedback capacitor of a charge amplifier, and the output falls by VDD·Cs/Cf from its calibrated level of 5/8 VDD. At enable a 6-bit successive-approximation search sets the amplifier's non-inverting input from a resistor-string DAC until the output sits at 5/8 VDD, with the amplifier offset and the reset injection inside the loop. There is no floating gate and no test-time trim.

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

RESULTS_TABLE

## 3 Running it

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff` on the path), the whole channel runs at the typical corner with

    make channel

and the tests that CI runs pass with

    python3 -m pip install numpy scipy pytest && make test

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
| `tools/` | Run-time report of a sign-off |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failures, gm/ID tables and block notes |
| `tests/` | Tests of the project's own measurement code |
