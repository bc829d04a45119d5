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
