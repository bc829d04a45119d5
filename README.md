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

The figures below come from `.ci/run` on a clean clone of commit 124d15d with the shared documents beside it, on 2026-12-20. `signoff/chargeamp.toml` ended SIGNOFF PASS and `signoff/laksense.toml` SIGNOFF OPEN, and CI took 1233 s on 8 cores, with 153.8 core-minutes in all and a longest single run of 257.9 s (a calibration sample at slow_cold). The charge amplifier is drawn, and every figure whose testbench holds it comes from its extracted netlist (capacitance only, with its parallel transistor units merged). The other blocks are schematics with estimated wire loads and junction areas. The specification's rows are listed in the following table, each with its worst value over the corners.

<!-- results begin -->
<!-- results end -->

The drawn amplifier passed the kit's DRC with zero errors and matched its schematic in LVS, and the planted layout fault (one Cf unit's top plate off sum) and the planted circuit fault (a short reset-phase delay) were both caught. The project's own rows were met in the same run except one. The least saturation margin at 5/8 VDD is 52.3 mV (slow_cold, limit 50), the tail stays between 16.1 and 22.1 uA at both range ends, the gain-boost loops keep at least 56.7 degrees of phase margin, and the comparator's offset sigma is 2.57 mV. The margin at the end of a 3 pF read (-130 mV at fast_hot) is out of reach for this output stage and is listed in `signoff/pending` with its analysis, as are the parts not built yet. The supply current at tt leaves 0.8 uA for the logic, which is not yet simulated at transistor level. The datasheet lists every row at every corner.

The shortest testbench of every block and the calibration and channel testbenches were also run at ten crossed corners (`make crossed`, record in `doc/crossed.md`, commit 2000e72). No run stopped on the simulator, and every row of the specification held at every crossing except the supply current, which the specification sets at tt only. The saturation margin at 5/8 VDD is at least 55.1 mV at every crossing and the tail stays between 16.3 and 23.1 uA. Two of the project's aims are missed there and listed in `signoff/pending`: the calibrated DC level is 5.008 mV against ±5 mV with fast MOS and wcs passives at 1.32 V and 85 C, and with fast NMOS at 1.08 V and 85 C the NMOS boost loop has no gain left at the end of a 3 pF read.

The charge amplifier as drawn is shown below (170 um by 327 um, Cf in the 6 by 6 array at the top with its ring of dummy units).

![Charge amplifier layout](doc/figures/chargeamp_layout.png)

## 3 Running it

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with gdstk and `signoff` on the path), the charge amplifier is drawn and extracted, and the whole channel runs at the typical corner, with

    make extract
    make channel

and the tests that CI runs pass with

    python3 -m pip install numpy scipy pytest matplotlib gdstk && make test

`make layout` draws the charge amplifier into `build/layout/chargeamp.gds`, and `make extract` extracts it with `signoff extract` and merges its parallel transistor units into the netlist that the channel testbenches simulate. `make crossed` runs the shortest testbench of every block and the calibration and channel testbenches at ten crossed corners and writes `doc/crossed.md`. `.ci/run` installs the Python packages, builds the logic for d_cosim, draws and extracts the amplifier, runs `make test`, and then runs `signoff run` on both configurations.

## 4 Sign-off

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row. The project has the two configurations in the following table.

| Configuration | Kind | What it checks |
|---|---|---|
| `signoff/chargeamp.toml` | analog | The drawn charge amplifier: zero DRC errors in the kit's deck, an LVS match, and its overshoot row at the four corners on the extracted netlist, with a planted layout fault that LVS must catch |
| `signoff/laksense.toml` | models | Every row of the specification and the project's block rows at the four corners of the specification (tt; slow_cold and slow_hot at ss, 1.08 V, -40 C and 85 C; fast_hot at ff, 1.32 V, 85 C) and the fixed-seed mismatch samples, with the charge amplifier extracted and the other blocks schematic, and a planted circuit fault that a row must catch |

## 5 Files

The repository is organised as in the following table.

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a block, and `channel.spice`, the top level with estimated wire loads |
| `layout/` | The charge amplifier's layout script and a check of its extracted Cf against the unit area |
| `benches/` | ngspice testbenches, one a figure group, their shared board and logic includes, and the margin reader of the headroom testbench |
| `rtl/`, `tb/` | SAR logic, and its one-vector wrapper for d_cosim |
| `model/` | gm/ID table generator |
| `tools/` | Run-time report, datasheet table, crossed-corner runs, unit merging of the extracted netlist and plots |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failures, crossed corners, gm/ID tables, figures and block notes |
| `tests/` | Tests of the project's own measurement code, test decks (`cases/`) and planted faults (`faults/`) |
