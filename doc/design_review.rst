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
     - CI log (wall time); the layout step is pending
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
     - plan text; ``channel.idd_ua`` leaves out the logic until it runs as kit
       cells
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
       both ends by an offset fixture (row ``range_ends`` at slow_cold,
       ``code_low_end``, ``code_high_end``); ``comparator.kickback_mv``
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
     - ``channel`` testbench moves SEL at three points of the cycle
