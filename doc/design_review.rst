=====================================
laksense design review findings
=====================================

1 Scope
=======

The channel plan was reviewed before any circuit existed. Each finding was
worked as a concrete failing case against the kit's model files and the plan's
budgets, and each was fixed in the plan before design started. No requirement
was eased. The table in section 2 keeps the result, with the testbench and
figure that now covers each finding, or the pending row that stands in for it
while the covering part is not built.

2 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot every NMOS held off at Vgs = 0 between the sum node or the
       selected pad and VSS leaks 1 to 17 nA/um, so droop reaches 9 to 118 mV
       over 10 us against 2 mV. A long channel lowers VTN and makes it worse.
     - blocks droop
     - ESD diodes are junction-only MOS. Each mux channel is a T-switch with
       its middle node held at vp while off. The park path is a series NMOS
       pair whose middle node is pulled to VDD while the pad is selected.
     - ``channel.droop_mv`` at fast_hot; ``leakage`` bench
       (``make leakage``), one current for each device at the sum node
   * - R2
     - With only the decided bit on the DAC during CLK high, the next trial
       bit arrived at the release and moved OUT by (1 + C_T/Cf) of its weight.
       At slow_cold with +22 mV of offset the search ended at code 23 instead
       of 27.
     - blocks dc_level
     - While CLK is high the DAC receives the whole next trial code, with the
       new decision taken from the comparator latch. The register update at
       CLK fall leaves the DAC inputs unchanged.
     - ``calibration.code`` and ``calibration.dc_error_mv``; the logic
       testbench check of a constant DAC code from reset close to strobe is
       pending with the logic testbench
   * - R3
     - Sensors drawn as cap_cmim scale by 0.9 or 1.1 with the cap corner,
       while the reference divides by the nominal 0.2 pF step, so a correct
       circuit reads -10 % or +10 %.
     - blocks transfer
     - Sensors are off-chip parts and are plain testbench capacitors. The
       testbench prints the step and the Cf it divides by.
     - ``channel.cs_step_pf`` and ``channel.cf_pf`` beside
       ``channel.transfer_error_pct``
   * - R4
     - With EN 1 ns before a CLK rise the first release came 1.5 us after EN,
       before the bias and the OTA had settled, and forced a wrong first
       decision (-21.5 mV at slow_cold).
     - blocks dc_level in a phase not simulated
     - The first release is the second CLK fall after the synchronised EN, at
       least 2.5 us after EN at any phase.
     - ``calibration`` at both EN phases, worse of each figure
   * - R5
     - SEL taken at the rising edge joins the new pad, parked at 0 V, before
       the reset closes, pulls OUT down during a possible strobe and leaves
       about 2 mV at the release (8 % of the 0.2 pF difference).
     - blocks transfer in round-robin reads
     - A new SEL reaches the mux only while the reset is closed, is ignored
       until DONE, and is followed by one reset-only cycle with the plate low.
     - ``channel.transfer_error_pct`` from the first read after each change
   * - R6
     - With the reset open the operating point puts OUT at a rail, so .noise
       linearises an amplifier with no gain and reads low.
     - false pass of noise
     - The noise testbench sets all inputs from DC sources, closes the DC loop
       with a testbench-only 1e8 H inductor, and refuses an operating point
       with OUT more than 10 mV from V+ or a DC gain under 60 dB.
     - ``noise.op_error_mv``; ``noise.vout_noise_uv`` is withheld on an
       invalid point
   * - R7
     - The droop budget used 1.6 nA instead of 1.44 nA (Cf is 7.2 pF at
       fast_hot), left out the park device and took 0.33 V across the reset
       switch instead of 0.37 to 0.40 V.
     - blocks droop
     - The budget was redone at 7.2 pF with every device at the sum node.
     - ``leakage`` bench at fast_hot; ``channel.droop_mv``
   * - R8
     - A second, kind-analog configuration rerunning the channel testbenches
       after layout would add about 98 core-minutes and pass 30 minutes.
     - CI budget
     - The drawn charge amplifier gets its layout key in the models
       configuration, and the analog configuration holds one short row.
     - CI log (wall time). The charge amplifier is drawn and has its layout
       key in the models configuration, and its own analog configuration
       holds the overshoot row. The 30 minute target is still missed (open
       item ``runtime-longest``)
   * - R9
     - About 2 pF on vp behind 76 kOhm gives tau of at least 193 ns and 1.7 to
       2.2 mV of error at a strobe.
     - costs DC margin
     - About 1.1 pF on vp and a tree resistance under 40 kOhm at slow_cold,
       so tau is near 95 ns; the DAC noise line becomes 100 uV.
     - ``calibration.vp_settle_mv``; rows ``vp_settling`` and
       ``tree_resistance``
   * - R10
     - Smaller numbers of the plan were wrong (DAC step, range, tap mismatch,
       sum lift from an unshaped edge, tail current needed at every corner,
       supply current of the logic).
     - cosmetic to margin
     - Numbers corrected in the plan.
     - plan text; the supply record with the logic as kit cells
       (``make supply``), see R22
   * - R11
     - A read must sink VDD x Cs x (1 + CL/Cf), 3.8 pC at fast_hot; at 12 to
       15 uA of tail the transfer at 400 ns was -9.7 to -70 %. A plain beta
       multiplier spreads the tail from 12 to 26 uA.
     - blocks transfer at a weak corner
     - The transfer budget counts slew, and the bias holds the tail between
       16 and 24 uA at every corner.
     - ``channel.transfer_error_pct`` at every corner; ``startup.itail_ua``
   * - R12
     - A discharged 2 pF ADC capacitor connected 380 ns after the plate edge
       leaves OUT 15 to 25.5 mV low.
     - costs read accuracy
     - The ADC's acquisition starts in the reset phase and its capacitor stays
       on through the read.
     - ``channel`` testbench with a switched ADC capacitor
   * - R13
     - The last inverter's slew changes 2.9 times across corners, so the plate
       is at 99.76 % at 400 ns at slow_hot or rises above VDD at fast_hot.
     - costs transfer margin
     - The plate's last edge is set by a kit rppd resistor behind a strong
       driver.
     - ``channel.drv_settle_pct`` and ``channel.sum_peak_v``; rows
       ``plate_edge_rise`` and ``plate_edge_fall``
   * - R14
     - At slow_cold a small tree switch reaches 49 to 120 kOhm near 0.53 V,
       and comparator kickback moves the trip point by 2 to 5 mV.
     - wrong code near a range end
     - Tree switches are sized for both range ends at slow_cold, the tap is
       decoupled to match OUT, and kickback has a signed 3 mV line.
     - ``range`` testbench, the calibration with the balance moved near
       one end by an offset fixture and run once for each end (row
       ``range_ends`` at slow_cold, ``end_code``); ``comparator.kickback_mv``
   * - R15
     - With 10 pF on the tap, tap and vp were still 46 to 49 mV off at the
       first strobe.
     - costs the first decision
     - Tap and vp time constants stay under 250 ns.
     - ``calibration`` at both EN phases; row ``tap_settling``
   * - R16
     - SEL changing at a CLK rise and taken at the same edge is a hold race.
     - wrong channel for one read
     - SEL is registered at CLK fall with 50 ns setup and hold, and reaches the
       mux at the next reset phase.
     - ``channel`` testbench moves SEL at three points of the cycle; the
       ``logic`` testbench at eight points; the flow times SEL's setup and
       hold of 50 ns at the CLK fall (rows ``flow_setup``, ``flow_hold``)

3 Review of the first cut
=========================

The landed first cut was reviewed in the same way, by reading every block
netlist, testbench and document and by running variants of the testbenches.
Every locked row was met at the four corners, so the findings are margins,
coverage and faults that those rows did not see. They are listed in the
following table with the change made and the testbench or row that now covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The channel ended at code 32 or 33, 3.2 to 7.9 mV above 5/8 VDD
       (2.5 to 10.7 mV over the 20 samples), so the comparator in the loop
       tripped about 8 mV above the tap. During the 1 to 2 ns decision OUT
       presents about 0.4 pF (the sensor sits behind the mux), the tap about
       0.97 pF, so OUT dipped 35 mV and the tap 16 mV at the strobe.
     - costs half the DC window under mismatch
     - Each comparator input is isolated by 50 kOhm of rppd and 0.5 pF of
       cap_cmim, which moves the trip by under 0.015 mV. The comparator
       reference is taken half a string unit above the tap node, so the
       residue of the search is centred on 5/8 VDD.
     - ``calibration`` prints OUT minus tap at each strobe; rows
       ``dc_level_centred`` (within 5 mV at every corner) and
       ``dc_level_spread`` (within 12 mV over 20 samples at slow_cold);
       ``comparator.loop_kickback_mv`` with the channel's OUT and tap
       networks
   * - R18
     - Operating points at slow_cold and fast_hot left the folding sources
       5 to 11 mV above VDSAT, the PMOS booster's tail in triode, the NMOS
       cascode with 34 mV across it and the bottom mirror 4 to 19 mV above
       VDSAT.
     - fragile gain and booster bias
     - The amplifier was re-biased (shorter folding sources and cascodes at
       low VDSAT, replica cascode bias, long booster diodes, a plain diode
       bottom mirror whose booster holds b2 at a replica level). For the
       crossed corners XM8 is drawn in one finger, the boost amplifiers have
       longer pairs and diodes, XMB3 is a unit of the ibn mirror and the
       triode replica is wider.
     - ``headroom`` testbench, rows ``headroom_margin`` (at least 50 mV at
       every corner at 5/8 VDD), ``headroom_margin_low_supply`` (fast_hot at
       1.08 V) and ``headroom_read_end`` (end of a 3 pF read, open as out of
       reach); it reads the margins by device signature, so it runs on the
       extracted amplifier; the crossed-corner record (at least 55.1 mV at
       every crossing)
   * - R19
     - The tail came from an uncascoded mirror and fell to 15.98 uA at the
       bottom code at slow_cold; the folding sources carried 0.994 times the
       tail at the top code, and the ratio's mismatch sigma was about 4.5 %.
     - read settling and transfer at range ends and under mismatch
     - Longer tail mirror at 35:4 of ibn; the folding current is mirrored
       through a cascode whose gate is inp, so the ratio holds over the DAC
       range; larger mirror devices for matching. The bias takes three
       units of its PTAT current instead of two, which holds the tail at the
       fast and hot crossings.
     - rows ``tail_low`` and ``tail_high`` (16 to 24 uA at both range ends,
       every corner); row ``read_transfer_mismatch`` (20 samples at
       slow_cold); the crossed-corner record (16.3 to 23.1 uA)
   * - R20
     - The two gain-boost loops are feedback amplifiers whose stability was
       not shown, and the stability testbench left the ADC attached (2.78 %
       overshoot at slow_cold with it detached, 0.26 % printed).
     - hidden ringing or oscillation
     - A 37.5 fF cap_cmim on the NMOS booster output; the testbench now takes
       the worst of the loaded, unloaded, reset-open and read-sized cases.
     - ``boost`` testbench, row ``boost_phase_margin`` (at least 45 degrees);
       ``stability.overshoot_pct`` as the worst of every case; the drawn
       amplifier's own configuration holds the same overshoot row on the
       extracted netlist
   * - R21
     - The start-up testbench ramped the supply over 100 us and clipped a
       negative settling time to 0, so that half of the row could not fail.
     - row half that cannot fail
     - The supply is also ramped in 1 us, the settling time is printed
       unclipped, and the slow ramp stays as a second case.
     - ``startup.settle_us``, the worst of enable, fast ramp and slow ramp
   * - R22
     - The supply current leaves out the logic, which runs in d_cosim.
     - incomplete figure on the thinnest row
     - The synthesised SAR runs as 112 kit cells in the channel testbench
       with ``logic_cells = 1``, and prints the logic's own current. That
       run takes 935 to 1097 s of CPU, beyond the 300 s of a CI run, so it
       is a record at the four corners and the sign-off keeps d_cosim.
     - ``make supply`` record: 69.86 uA at tt with the logic (0.58 uA of
       it), 0.14 uA below the limit; ``channel.idd_ua`` in CI leaves the
       logic out (69.17 uA)
   * - R23
     - inp and vp were joined only in the testbenches, through a 0 V source
       or a 1 mOhm resistor, so the IP's top level left the amplifier input
       open.
     - incomplete IP netlist
     - ``channel`` joins inp to vp, and the rest of the top level is
       ``channel_core``. The range testbench's offset source sits in a
       testbench-only wrapper of ``channel_core``.
     - every channel testbench on the joined top level
   * - R24
     - Reads near the range ends were not checked, where the path
       resistance rises to about 35 kOhm at slow_cold and the tail is lowest.
     - transfer near the ends of the DAC range
     - The range testbench also reads with and without 0.2 pF at both ends.
     - row ``range_end_transfer`` at slow_cold at both ends (within 5 %)
   * - R25
     - EN times, read starts and the supply current window were typed twice,
       and ``cs_step_pf`` echoed a testbench constant.
     - silent errors after a stimulus change
     - Every time is measured from the waveforms, and the step is read from
       the testbench's own capacitors.
     - ``channel`` and ``calibration`` testbenches
   * - R26
     - The leakage testbench was cited as coverage but no row used it, and
       comments carried figures from runs they did not name.
     - coverage that claims more than was run
     - Row on the total sum-node leakage against the droop budget; stale
       figures dropped or given their runs.
     - row ``sum_leakage`` at fast_hot (within 1.44 nA)
   * - R27
     - The transfer differenced reads on two channels, so a gain difference
       d between channels showed as about 10 d, and every read was 0.5 to
       1.4 % larger than -VDD Cs/Cf.
     - fragile row; channel matching and read gain not shown
     - The transfer is also taken on one pad from two sensor values (a
       testbench switch adds 0.2 pF between reads), the gain difference
       between channels is a figure of its own, and the locked row takes the
       worse transfer. Most of the excess read gain came from the starting
       value taken on OUT's slope (R28); with a flat start the shares are
       0.999 to 1.005.
     - ``channel.transfer_error_pct`` (worse of both),
       ``channel.gain_difference_pct``
   * - R28
     - Each read's starting value was taken at the plate's 2 % crossing,
       where OUT already moves 20 to 30 mV/ns, so the time step decided 6 to
       12 % of the 0.2 pF step.
     - row decided by integration
     - The start is averaged over the 10 ns before the plate driver
       switches.
     - ``channel`` testbench; a test deck of two equal reads
       (``tests/cases/equal_reads.sp``), a recorded run
   * - R29
     - Trapezoidal integration stopped with 'timestep too small' at a crossed
       corner and on other mismatch seeds.
     - rows that fail on the simulator
     - Every channel, calibration, range and crosstalk deck uses gear with
       reltol 1e-3, the KLU solver, a 10 ns step limit and a 1 TOhm shunt
       from every node to ground.
     - a calibration at slow_cold with a second seed set (``--seed 2``, at
       commit f3489ce), in which the nominal run and all 20 samples
       finished; the crossed-corner runs of the calibration and channel
       testbenches (``make crossed`` at commit 2000e72), none of which
       stopped
   * - R30
     - After a channel change the new pad, parked at 0 V, joined the sum
       node at once and OUT fell to -0.34 V at fast_hot.
     - stress on the user's pin, substrate injection
     - The sum-side switches of a channel turn on over 146 to 241 ns, so the
       new pad is charged at a rate that the amplifier supplies.
     - row ``out_min`` (at least -0.1 V at every corner)
   * - R32
     - The ADC could sample at CLK fall + 400 ns, before the transfer's
       instant; EN at power-up was unstated.
     - failing reads
     - Sample from CLK fall + 450 ns; hold EN low while VDD rises.
     - ``channel`` testbench; logic reset test
