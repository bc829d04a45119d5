# SAR flow

## 1 Design

The SAR logic (rtl/laksense_sar.sv) is taken from SystemVerilog to a detailed route by the stock OpenROAD flow scripts on the kit's ihp-sg13g2 platform. flow/run.py runs the flow from synthesis to the route with flow/config.mk and flow/constraint.sdc, then times the routed layout once at each of the platform's two corners, each in its own OpenROAD session with only that corner's Liberty loaded. It prints the worst setup slack and the worst hold slack over both corners and the router's violation count after its last iteration. All of its output goes under $SIGNOFF_DIR when signoff runs it, or under build/flow otherwise, and every run starts from an empty folder.

The flow settings that differ from the platform's are listed in the following table.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | The flow repairs both corners, with the platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C) |
| HOLD_SLACK_MARGIN | 0.05 ns | Hold repair aims 50 ps above zero |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | A small die for about 100 cells |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | The platform's tracks miss the cell grid and slow the router |
| FASTROUTE_TCL | layer adjustment 0.3 | Shorter routing |
| FILL_CELLS | fill_1, fill_2 | No decap cells |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 50 um, 100 um | The Liberty fanout limit of 8 holds on the clock tree too |
| NUM_CORES | 1 | One thread, so the run takes one core of the CI machine |
| SKIP_REPORT_METRICS | 1 | The flow's own reports are replaced by the corner runs |

The timing after the route uses parasitics extracted by OpenRCX with the platform's rules. The rules hold one nominal corner, so the extracted resistance and capacitance are scaled by 1.1 at the slow corner and by 0.9 at the fast corner.

## 2 Constraints

CLK is 1 MHz with a 50 % duty cycle, and every cell and net is derated by 0.95 early and 1.05 late. Inputs come from the channel's pin buffers, and every output drives one small input inverter of its block (about 2 fF), so loads and edges are small. The constraints are listed in the following table.

| Item | Constraint | Reason |
|---|---|---|
| CLK | period 1000 ns, edges at 0 and 500 ns | Clock from the microcontroller |
| Derate | 0.95 early, 1.05 late | Margin for on-chip variation on every cell and net |
| Input edges | 0.1 ns on CLK, EN and SEL, 0.5 ns on cmp | Pin buffers, and the comparator's minimum-size NOR latch |
| Output loads | 5 fF, 22 fF on strobe | One input inverter and a short wire, plus the channel's 20 fF strobe line |
| SEL[1:0] | input delay 50 ns (min) and 950 ns (max) after CLK fall | SEL is held 50 ns either side of the CLK fall at which it is registered, so each slack is the margin within that window |
| cmp | input delay 0 ns (min) and 20 ns (max) after CLK rise | The latch holds its decision within 20 ns of CLK rise until the next strobe |
| EN | max delay 20 ns to the synchroniser's clear pins, no hold or removal check | EN has no clock. Its rise is resolved by the two flops. Its fall clears the synchroniser at once, and the cleared en_sync forces rst_req high and clears the other registers |
| code[5:0], sel_req[1:0], DONE | max delay 50 ns, output delay 0 ns | Each must settle within 50 ns of the CLK edge, register or cmp change that starts it, a tenth of the CLK phase in which the DAC and the mux settle, and must not change before that edge |
| strobe, rst_req, drv_req | max delay 10 ns, output delay 0 ns | Each carries CLK, so its edges must stay within 1 % of the cycle of the CLK edges |
| Request gates | data checks between the gate's CLK input and each register input | The register input may change only while CLK holds the gate's output, so the request is glitch-free |

Each request comes from one gate that merges CLK with register outputs: strobe from an AND of CLK and strobe_en, rst_req from a NAND of inverted CLK, en_sync and inverted hold, drv_req from a NOR of CLK and inverted plate. OpenSTA infers no clock gating check where the gated clock clocks no register, so the SDC finds each gate by tracing back from the port and sets the data checks itself. A register input passes only when it is launched by the CLK edge that starts the phase in which CLK holds the gate's output, and settles before the next edge (setup) and after the gate's own copy of that edge (hold). An input launched by the other edge fails setup, which the tests show on a small netlist with each register moved to the wrong edge. The SDC stops with an error when a request gate has no single CLK input or is no AND or OR type, so a changed netlist cannot silently lose the check.

EN's assertion reaches rst_req and the other registers through clear arcs, which OpenSTA does not follow, so it is not timed. It is asynchronous by design and monotonic (rst_req rises and stays high until EN is high again and two CLK rises have passed). The release of en_sync is synchronous with CLK rise and is timed as recovery and removal at every register it clears.

code is combinational from cmp and the registers and is timed by its 50 ns bound. From the strobe until the registers have updated at the CLK fall it is selected by the judged register, which equals the step from the CLK rise until the fall's update, so the update leaves its value unchanged. The SAR testbench checks that code changes once at most at each edge in RTL. No gate-level simulation was run to show whether the gates of the code logic glitch while the step register changes.

## 3 Results

The figures of the CI run of commit d857092 (`.ci/run` on a clean clone, 2026-12-20) are given in the following table. That RTL holds the judged register, which keeps the code steady at the CLK fall.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns | 8.644 | at least 0 |
| hold_slack_ns | 0.0938 | at least 0 |
| route_violations | 0 | at most 0 |

The routed logic has 154 cells with 2284 um² of cell area at 43 % utilisation. Synthesis gives 1936 um² with 22 registers. In that CI run the flow took 141.1 s of wall time with every core of the machine busy.

The worst slack of each group of checks at each corner is given in the following table, from the development run `signoff sim signoff/laksense.toml flow --corner tt --samples 0` on commit 95b1c19 with the flow files of this note added, before the judged register was added to the RTL.

| Check | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| SEL into its registers | 50.10 | 49.70 | 50.05 | 49.86 |
| cmp to code | 28.55 | 0.91 | 29.38 | 0.40 |
| strobe, rst_req, drv_req bounds | 8.09 | 0.68 | 9.17 | 0.31 |
| Request gates (data checks) | 499.25 | 0.27 | 499.69 | 0.12 |
| Register to register | 498.64 | 0.29 | 499.44 | 0.12 |
| Release of en_sync (recovery, removal) | 498.48 | 1.30 | 499.36 | 0.54 |
| EN to the synchroniser's clear pins | 20.05 | not checked | 20.03 | not checked |
| Whole design | 8.09 | 0.27 | 9.17 | 0.12 |

That run had 153 cells (including 24 clock tree buffers and loads) with 2297 um² of cell area, in a die of 106.24 um by 106.24 um around a core of 70.56 um by 68.04 um, and took 110 s of CPU time (94.3 s user, 15.3 s system) on a machine shared with other jobs, of which the detailed route took 53 s.
