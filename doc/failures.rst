==============================
laksense design failures
==============================

1 Purpose
=========

Each failure met while the channel was designed is kept here with its cause
and its fix, so that the same mistake is recognised when it comes back. Each
entry names the block or testbench where it was seen. The figures come from
the development runs in which the failures were seen, ``signoff sim`` of the
block or channel testbench at the corner named, on the schematic.

2 Analog blocks
===============

The failures of the analog blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - chargeamp
     - Open-loop gain read 52 to 58 dB when inp was driven inside a 1e8 H DC
       loop, because common-mode gain corrupted the ratio.
     - The noise testbench excites sum through the sensor capacitor, keeps inp
       fixed and takes vout / (vinp - vsum) at 10 Hz.
   * - chargeamp
     - Plain cascodes gave 36 to 58 dB, because the kit's NMOS reaches a
       gm/gds of only about 30 even at L = 2 um, and the PMOS cascodes left
       saturation at low drain-source voltage at the hot corners.
     - A gain-boost loop on each side of the output branch.
   * - chargeamp
     - The bottom mirror sat in triode at slow_cold (b1 and b2 at 0.05 V)
       with a single-diode cascode bias.
     - Replica cascode-gate bias over long devices in triode, which keeps
       about 0.2 V across the mirror at every corner.
   * - chargeamp
     - 12.4 % overshoot at slow_cold with the reset closed, from a slow tail
       that a 10 kOhm reset switch made with Cf.
     - Reset switch widened to 4 um / 10 um (1.9 kOhm), which gives 0.43 %
       and still leaks only 33 pA when open at fast_hot.
   * - bias
     - The start-up node stayed at 0.70 V at slow_cold because its pull-up
       (0.57 uA) was too strong, so the start-up device stayed half on.
     - Four long PMOS in series (0.14 uA) and a pull-down sized like the core.
   * - bias
     - A plain beta multiplier moved from 0.64 to 1.43 of its nominal current
       over the corners.
     - A VGS/R current is added at 4:1, which holds ibn within -6 % and +2 %
       of 4.93 uA.
   * - mux4
     - The sum node leaked -486 pA at fast_hot with 16 um PMOS switches,
       through the gate oxide of the selected PMOS (about 330 pA each at
       0.825 V).
     - PMOS switches of 12 um, which trade 2.95 kOhm at slow_cold against
       -203 pA at fast_hot.
   * - esd_pad
     - A 10 um / 10 um junction pair leaked -43 pA net at fast_hot because the
       p+/n-well junction dominated.
     - NMOS doubled to 20 um, which brings the net to about -7 pA.
   * - phase
     - A plain select latch enabled by rst raced the logic, which updates the
       select request about 1 ns before rst falls.
     - A master-slave register that takes the select when rst rises.
   * - dac
     - A six-level binary tree of 126 gates put about 2.8 pF on the string,
       so the tap's time constant after EN was 320 ns at tt.
     - A two-level 8 x 8 tree (two gates in series, two 3-to-8 NAND3
       decoders), which gives 148 to 210 ns.
   * - dac
     - Short NMOS tree switches were nearly off near 0.53 V at slow_cold,
       the bottom of the range.
     - Tree NMOS at L = 0.5 um, whose lower threshold keeps the path at
       18.8 kOhm or less at slow_cold.
   * - comparator
     - The input pair had 4 um2, not 8, because ``w`` of the kit's device is
       the total width and not the width of one finger.
     - ``w=8u l=1u ng=2`` for 8 um2.
   * - comparator
     - A NAND latch wired straight to the StrongARM outputs loaded them by an
       amount that depended on q, which gave -6.6 mV of offset with no
       mismatch and could hold q.
     - Identical inverters between the StrongARM and a NOR latch, which gives
       0.007 mV.
   * - comparator
     - Offset sigma of 4.2 mV with a fast tail, a 4 um2 pair and a short
       latch.
     - A 1 um / 0.5 um tail, the 8 um2 pair and a 2 um / 0.5 um latch give
       2.46 mV at slow_cold over 20 samples.

3 Testbenches and logic
=======================

The failures of the testbenches and the logic interface are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Where
     - Failure and cause
     - Fix
   * - d_cosim
     - The first release came one cycle early. d_cosim hands an input to
       Icarus only at its first change, so EN was unknown at the first CLK
       rise and the synchroniser took the unknown as high.
     - The simulation wrapper takes an input that is still unknown as low, as
       the pins are at power-up. The SAR itself is unchanged.
   * - d_cosim
     - A testbench that ran a second transient after ``reset`` stopped with
       "This VVP simulation has already run and can not be reused".
     - The calibration testbench enables the channel twice in one transient,
       once at each EN phase, with the off state between them.
   * - testbenches
     - ``meas`` echoes "name = value" lines, which sign-off reads as figures.
     - Every ``meas`` in a testbench sends its own output to /dev/null, and
       only the figures are echoed.
   * - testbenches
     - In ngspice control code, ``>`` inside ``let`` or ``if`` is taken as an
       output redirection.
     - Comparisons are written with ``gt``, ``lt`` and ``eq``.
   * - phase testbench
     - The first select check caught the register's power-up edge, whose
       state after the operating point is arbitrary.
     - The check starts after 1 us.
   * - mux testbench
     - Crosstalk read as a voltage on a 10 pF sum node was at the simulator's
       numerical floor.
     - The testbench holds sum with a source and integrates its current.
   * - channel
     - Every trial decided that OUT was below the tap and the search ended at
       code 63. The ADC model connected its discharged 2 pF capacitor at the
       CLK rise, the moment of the strobe, and pulled OUT down by 340 mV.
     - The ADC's acquisition starts 50 ns after the CLK rise, once the reset
       has closed, as the timing rule of the ADC requires.
   * - channel
     - The operating point of the whole channel did not converge at slow_cold
       (NaN on the pad nodes after gmin and source stepping), although every
       block converged on its own.
     - The channel testbenches start from an uncharged circuit with ``uic``
       and ramp the supply up in 0.5 us, which is also the power-up.
   * - comparator testbench
     - "Timestep too small" voided 1 of 20 mismatch samples near a
       metastable decision.
     - Each bisection run strobes at 10 ns and stops at 25 ns with a 25 ps
       step limit.
   * - dac testbench
     - 64 separate operating points to find the tree resistance took 2.5
       minutes.
     - One DC sweep over the codes, with a probe current that is switched off
       during the transient.

4 Second revision
=================

The failures met while the first cut was given margin, made to run at crossed
corners and drawn are listed in the following table. Unless an entry names
another run, its figures come from ``signoff sim`` of the testbench named, at
the corner named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Where
     - Failure and cause
     - Fix
   * - comparator in the loop
     - The trip point sat 5.2 to 9.6 mV above the tap (calibration, slow_cold).
       During the 1 to 2 ns decision OUT presents only about 0.4 pF, because
       the sensor sits behind the mux, against 0.97 pF on the tap, so OUT
       dipped 35 mV at the strobe and the tap 16 mV.
     - 50 kOhm of rppd and 0.5 pF of cap_cmim at each comparator input, which
       moves the trip by under 0.015 mV.
   * - dac
     - The search leaves OUT between zero and one step below its trip point,
       so a centred comparator gives a DC error of minus half a step on
       average.
     - The comparator reference is taken half a string unit above node 150,
       built from two pairs of parallel units so that the string total is
       kept.
   * - dac
     - With the comparator's input network on it, the tap time constant
       reached 252 to 256 ns at the slow corners (limit 250 ns).
     - Tap decoupling cut from 0.94 to 0.5 pF (221 ns).
   * - mux4
     - OUT fell to -0.15 V at fast_hot after a channel change (-0.34 V with
       trapezoidal integration), because the newly selected pad, parked at
       0 V, joined the sum node at once.
     - The sum-side gates of a channel turn on over 146 to 241 ns, so the
       pad is charged at a rate that the amplifier supplies.
   * - chargeamp
     - A cascode on the diode side of the bottom mirror (XM7) was in triode at
       tt, slow_hot and fast_hot. VGS of XM9 is below the two VDSAT and their
       margins for any size that leaves room for the read.
     - XM7 removed and XM9 a plain diode. The NMOS boost loop holds b2 at the
       replica level q2.
   * - chargeamp
     - After the first resize the folding ratio was 0.985 at slow_cold,
       because XM3 and XM4 sat within 10 mV of VDSAT and lost current against
       the diode XMB2.
     - A longer replica XMB5 raises their VSD, which mends both the margin
       and the ratio.
   * - chargeamp
     - The folding current was fixed while the tail moved by about 6 % over
       the DAC range.
     - The folding current is mirrored from ibn through a cascode XMBC whose
       gate is inp, so it tracks the tail.
   * - chargeamp
     - Overshoot of 5.5 % at slow_cold with the reset closed and the ADC
       detached, from a wide XM6 at L 0.5 um and a slow PMOS boost loop.
     - Shorter cascodes, a smaller mirror and faster boost loads give 1.84 %.
   * - chargeamp
     - The NMOS boost loop had 46 to 48 degrees of phase margin, because the
       gate-source capacitance of XM8 couples b2 back into g8.
     - 37.5 fF of cap_cmim at g8 gives 67 to 70 degrees.
   * - chargeamp
     - The PMOS boost amplifier's tail XMH0 was 20 mV into triode at
       slow_cold, because the followers put lf too high.
     - Followers of 0.3/3 um and a boost pair of 3/1 um give 53 mV of margin.
   * - chargeamp
     - The booster diode loads were only 17 to 26 mV above VDSAT at fast_hot
       once the boost tails were halved, because a weak-inversion diode loses
       margin as its current falls.
     - Boost tails kept near 0.4 uA with loads of 0.3/4 um.
   * - chargeamp
     - Reweighting the bias's two currents (1:8 and 3:6) to flatten the tail
       moved slow_cold and slow_hot in opposite directions.
     - The 2:7 weighting was kept.
   * - chargeamp
     - The output side cannot keep 50 mV above VDSAT at the end of a 3 pF
       read at tt, slow_hot and fast_hot. XM8 over XM10 needs about
       2 (4.3 kT/q + 50 mV), 0.32 V at 27 C and 0.37 V at 85 C, while OUT
       ends that read at 0.27 to 0.31 V. Three attempts were run (headroom
       testbench): a diode-side cascode XM7 with XM8 at 6/1 um (triode at
       three corners); XM8 at 16/0.5 um over a plain diode mirror of 8/1 um
       (-33.3, -65.0 and -137.2 mV at tt, slow_hot and fast_hot, schematic;
       -29.8 mV at tt extracted); and the same three times wider, deeper in
       weak inversion (-31.5, -63.0 and -124.5 mV, schematic, which also cut
       the margin at 5/8 VDD to 0.4 mV at fast_hot). A 2.2 pF read ends at
       0.40 to 0.42 V, where the margin holds.
     - None within this output stage. The row ``headroom_read_end`` stays
       open with its best figures.
   * - chargeamp layout
     - At a track pitch of 0.6 um the boost nodes carried 60 to 70 fF of
       wiring, and the light-load overshoot at slow_cold rose from 2.6 % to
       7.1 % with the reset closed and 9.3 % with it open (extracted, first
       amplifier).
     - Tracks at 1.2 um, with the boost devices first in their rows and
       their tracks nearest the rows.
   * - chargeamp layout
     - Turning every other unit round put the drains of XM3 and XM4 side by
       side, 30.7 fF from f1 to f2.
     - A unit is turned round only where its neighbour then faces the same
       net or a supply (3.6 fF).
   * - chargeamp layout
     - 46 LU.a latch-up errors once the rows grew.
     - A tie strip on both sides of every row.
   * - chargeamp layout
     - The dummy capacitors' top plates floated in LVS, because their
       TopMetal1 tab started outside the plate.
     - The tab overlaps the plate.
   * - chargeamp layout
     - Single-track port spines failed M4.d (minimum area) and their pin
       shapes stuck out (Pin.f).
     - A 1 um minimum spine with the label inside it.
   * - chargeamp layout
     - XMB8's gate was open in LVS. At w = 0.25 um the PCell shifts its gate,
       which left the drawn gate extension 25 nm short.
     - Every unit is placed from the PCell's own measured outline.
   * - testbenches
     - With the drawn amplifier in the models configuration, every testbench
       that named an amplifier device (Cf units, tail current, device
       margins) stopped with "no such device", because extraction renumbers
       the devices.
     - Cf is taken from one reference unit in the testbench. Margins and
       currents are read from a device listing by benches/margins.py, which
       finds each schematic device by its nets. Start-up settles on the
       supply currents of the bias and the amplifier.
   * - channel testbench
     - Transfer of -7.97 % at fast_hot with trapezoidal integration, because
       the read's start was taken at the plate's 2 % crossing, on OUT's slope.
     - The start is averaged over the 10 ns before the plate edge.
   * - channel testbench
     - The first read after a reset-only cycle is 0.14 mV (0.46 % of the
       0.2 pF step) off the later reads, so reads of different histories
       mixed in the transfer.
     - Each compared pair of reads has the same history.
   * - channel testbenches
     - A step limit of 10 ns gave a wrong trial decision at slow_cold (code
       48, 73.8 mV of DC error).
     - The step limit stays small. 4 ns gives the same codes as 2 ns and DC
       errors within 0.01 mV of them (calibration at tt on the extracted
       amplifier), and codes 30 to 32 with 2.2 to 3.5 mV at the other three
       corners.
   * - channel testbenches
     - On the extracted amplifier a calibration run at tt took 574 s against
       392 s on the schematic, because Magic extracts each one-finger unit
       and dummy as a device of its own (222 transistors for 44).
     - The simulated netlist merges the parallel units (tools/merge_units.py,
       68 devices), and the step limit is 4 ns, which gives 375 s with four
       other runs on the machine. The 300 s aim is still missed.
   * - dac testbench
     - The supply current read 26 to 90 uA, because the comparator load's
       latch sat metastable with a static clock.
     - One strobe at 20 ns.
   * - boost testbench
     - With g6 held, the PMOS loop's return ratio read -0.12 at 180 degrees,
       because that boost amplifier also senses f1, which the main loop moves.
     - The testbench holds lf2 instead.
   * - crossed corners
     - At 1.08 V and 85 C with a fast NMOS or PMOS (ff, fs and sf) the least
       saturation margin at 5/8 VDD fell to 35.5, 42.4 and 8.6 mV, the tail
       at the bottom of the DAC range to 15.86 uA at fs, and at ff and sf the
       NMOS boost loop had no gain left at the end of a 3 pF read
       (``make crossed``). With fast MOS and wcs passives at 1.32 V and
       85 C the tail fell to 15.17 uA, because the bias's rppd sits at its
       high corner while the devices are fast, and the locked transfer row
       read -5.61 %. Every other locked row was met at every crossing.
     - Not mended in this revision. Each miss is listed as open with its
       figure.

5 Third revision
================

The failures met while the run time was brought within the aims are listed
in the following table. The CPU times are those of single runs with the
extracted amplifier at slow_cold, with three or four other runs on the
machine.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Where
     - Failure and cause
     - Fix
   * - channel testbenches
     - The longest run took 489 s in CI (calibration at slow_cold) against
       the 300 s aim, and CI took 36 minutes. Loading the devices was 82 %
       of a run (50 of 61 s in the first 6 us at tt), nearly all of it the
       600 PSP transistors, half of them in the DAC. Replacing every rppd by
       an ideal resistor saved nothing. Between clock edges 40 % of the time
       steps sat at the 4 ns limit, and each CLK rise, CLK fall and ADC
       switching took 40 to 80 steps.
     - KLU in place of the default sparse solver (293 s to 244 s), a 10 ns
       step limit, and the ADC capacitor emptied through 1 kOhm instead of
       10 Ohm (199 s in all). The DC errors stay within 0.06 mV and the
       transfers within 0.07 % of the 4 ns figures of the CI run of 23039a5
       at the four corners, and at slow_cold every trial decision and the
       code are the same. A 20 ns limit gave no further gain, because the clock
       and ADC edges set most steps. The range testbench runs once for each
       end (120 to 150 s a run instead of 336 s). In the CI run of 124d15d
       the longest run took 257.9 s and CI 1233 s on 8 cores.
   * - calibration testbench
     - With the 10 ns limit, 2 of 20 mismatch samples of a second seed set
       (``--seed 2`` at slow_cold) stopped with 'timestep too small', one
       during the supply ramp (0.34 us, with a singular-matrix warning in
       the DAC string) and one in a trial (7.5 us). Both ran through at 4
       and 8 ns, and the second also at 10 ns with the sparse solver, so the
       exact sequence of time steps decided it.
     - A 1 TOhm shunt from every node to ground (``rshunt``) in every channel
       deck, which carries at most 1.3 pA. Both samples then ran through at
       the 10 ns limit.
   * - channel and range testbenches
     - With the 10 ns limit the channel testbench gave no figures at four
       of the five crossings at 85 C, because the 10 ns window of a start
       level held no time point and its average failed.
     - Each 10 ns start level is the mean of three points found at the
       window's start, middle and end, which ngspice interpolates.
   * - chargeamp at crossed corners
     - The least margin at 5/8 VDD was 8.6 mV at sf, 1.08 V, 85 C (XMG1),
       where the schematic showed 43 mV. The output NMOS was drawn in 4 um
       fingers, and the kit gives such narrow fingers about 37 mV more VT,
       which raises g8 against the boost amplifier's input.
     - XM8 is drawn as one 16 um finger, and XMG1 and XMG2 are 3.5 um long,
       which raises their VSG over VGS of XM8.
   * - chargeamp bias
     - XMB3, at another length than the ibn mirror, took 0.72 of a unit of
       ibn at slow_cold and 0.98 at ff, 1.08 V, 85 C, which raised the VSD of
       XM3 at fast and hot corners.
     - XMB3 is one unit of the ibn mirror (1.5/3 um).
   * - bias
     - The tail fell to 15.2 uA with fast MOS and wcs passives at 1.32 V and
       85 C and to 15.9 uA at fs, 1.08 V, 85 C, while it reached 23.6 uA at
       ss, 1.08 V, -40 C with bcs passives. The threshold-referenced current
       is lowest at fast and hot corners.
     - The output takes three units of the PTAT current instead of two, and
       R1 and R2 are longer, so that slow_cold keeps 16 uA. The tail then
       spans 16.1 to 23.1 uA over the four corners and ten crossings. Only
       rppd differs between slow_cold and ss at -40 C with bcs passives, and
       these two alone span a ratio of 1.44 of the 1.5 that 16 to 24 uA
       allow.
   * - chargeamp boost loops
     - Followers 0.15 um wide gave XMH0 its room but cut the PMOS boost
       loop's phase margin from 52.5 to 48.1 degrees at slow_cold.
     - XMF3 and XMF4 sink a whole unit of ibn (0.5 uA) instead, and the
       followers keep their width.
   * - chargeamp read end
     - The larger tail at hot corners lowered the margin at the end of a
       3 pF read from -134.1 to -146.9 mV at fast_hot.
     - The q2 replica was reshaped (XMB7 8 um long, XMB8 31.1 um), so q2
       rises less with temperature. The margin is -130.3 mV at fast_hot.
   * - channel at ff, wcs, 1.32 V, 85 C
     - After the margins were mended the read there still lost 2.18 %,
       because XM1 pushes its gate charge into vp during the plate edge,
       which the DAC restores only slowly.
     - The input pair and XMBC are 0.8 um long. The read transfer there is
       -1.85 % and the channel's transfer -3.46 %.

6 Logic sign-off
================

The failures met while the logic was verified are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Where
     - Failure and cause
     - Fix
   * - SAR code at the CLK fall
     - The self-checking SAR testbench found that code changed twice at every
       CLK fall of the search (for example 010000, 100000 and back to 010000
       at the fall at 7 us), 1254 failed checks in all. The code mux chose
       the decided code by CLK, so it fell back to the old trial code before
       the falling-edge registers had taken the decision. In silicon this is
       a pulse of about one clock-to-output delay on the DAC inputs.
     - A 3-bit register takes the step at each CLK rise, and the code uses
       the decision while that register equals the step, so the code holds
       until the registers have updated. The calibration testbench at tt gave
       the same DC error, code and calibration time before and after.
   * - channel with the logic as kit cells
     - The run stopped with 'timestep too small' (trouble with node drvpad)
       at a CLK edge or in the supply ramp. A kit cell's node holds 1 to
       3 fC, below ngspice's default chgtol of 10 fC, so the logic's edges
       never shortened the step, and Newton diverged to NaN when a flop
       switched within one step.
     - The gate-level path sets chgtol=1e-17 in the control section. 1e-16
       was enough at tt and fast_hot, but slow_cold and slow_hot still stopped
       at the CLK fall that registers a SEL change.
   * - channel testbench options
     - ngspice applies an .options line in both branches of an .if, so a
       cshunt meant for the gate-level path also added 802 capacitors to the
       d_cosim path, which CI runs.
     - Options of the gate-level path are set with the option command under
       ``if gate_level eq 1`` in the control section.
   * - logic supply ammeter
     - A 0 V source between VDD and the logic's supply pin stalled KLU, and
       the gate-level runs reached signoff's 30-minute time-out.
     - The ammeter sits in the logic's ground return, which carries the same
       average current over whole clock periods.
