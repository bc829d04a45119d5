comparator testbench
* ------------------------------------------------------------------------------
* comparator.sp : offset, kickback, decision time and current
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and device under test
* ==============================================================================
VSUP   vdd   0  {vdd}
VLOG   vlog  0  {vdd}

XCMP   inp inn clk q vdd 0  comparator

CQ     q  0  5f    $ logic input

* ==============================================================================
* Inputs
* ==============================================================================
* inp is OUT of the charge amplifier and inn the DAC tap, each with about 1 pF.
* VOFS moves inp by a static offset, VSTEP adds the overdrive steps from 0.75 us.
VREFP  refp  0     {0.625 * vdd}
VOFS   ofs   refp  dc 0
VSTEP  drv   ofs   pwl(0 0  0.75u 0  0.7501u -20m  1.75u -20m  1.7501u 1m  2.75u 1m  2.7501u 20m  3.75u 20m  3.7501u -1m)
RINP   drv   inp   5k
CINP   inp   0     1p

VREFN  refn  0     {0.625 * vdd}
RINN   refn  inn   70k
CINN   inn   0     1p

* OUT network of the channel at a strobe, switched in by the first pass. The
* amplifier output is a high impedance within a decision, so OUT carries its
* wire and ADC lead (0.26 pF) and Cf in series with the sum node, whose 2.4 pF
* of sensor and pad sits behind the 3 kOhm mux path (slow_cold). The tap keeps
* its string resistance and the 0.97 pF of the first cut, the larger imbalance.
CFB    inp   sumx  1f
CSUMX  sumx  0     0.12p
RMUX   sumx  padx  3k
CPADX  padx  0     2.4p
RSUMX  sumx  refp  1g
RPADX  padx  refp  1g

* ==============================================================================
* Clock
* ==============================================================================
* 1 MHz through a bench inverter, rising edges at 10 ns and every 1 us after
VCK    ckin  0  pulse({vdd} 0 10n 100p 100p 0.5u 1u)
XKN    clk   ckin  0     0     sg13_lv_nmos  w=1u  l=0.13u
XKP    clk   ckin  vlog  vlog  sg13_lv_pmos  w=2u  l=0.13u

.options method=gear reltol=1e-4

.control
let vhigh = 0
let span = 30m
let steps = 12

* a measure that fails keeps these markers, and its figure is left out
let tq_one = -1
let tq_zero = -1

* ==============================================================================
* Trip point by bisection, one strobe a run
* ==============================================================================
* The first pass has the channel's OUT and tap networks, the second the bench
* source impedances, and the third 10 Ohm sources. The third gives the offset
* and the differences the kickback shifts. Runs stop at 25 ns with a 25 ps
* step limit, because near the trip point the latch hangs metastable and
* longer steps stopped ngspice there.
save q vdd
alter rinp resistance = 1meg
alter cinp capacitance = 0.26p
alter cfb capacitance = 8p
alter cinn capacitance = 0.97p
let pass = 0
while pass < 3
  if pass = 1
    alter rinp resistance = 5k
    alter cinp capacitance = 1p
    alter cfb capacitance = 1f
    alter cinn capacitance = 1p
  end
  if pass = 2
    alter rinp resistance = 10
    alter rinn resistance = 10
  end
  let low = -span
  let high = span
  let count = 0
  while count < steps
    let middle = (low + high) / 2
    alter vofs dc = $&middle
    tran 0.1n 25n 0 25p
    let vhigh = v(vdd)[0]
    let qend = v(q)[length(v(q)) - 1]
    if qend > vhigh / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  if pass = 0
    let trip_loop = (low + high) / 2
  end
  if pass = 1
    let trip_real = (low + high) / 2
  end
  if pass = 2
    let trip_stiff = (low + high) / 2
  end
  let pass = pass + 1
end
alter rinp resistance = 5k
alter rinn resistance = 70k

* ==============================================================================
* Decisions at 1 mV overdrive, and current at 1 MHz
* ==============================================================================
* inp sits at the trip point with source impedances in place. The latch is
* first set the other way by 20 mV, then strobed at 1 mV (at 2.01 and 4.01 us).
alter vofs dc = $&trip_real
delete all
save q clk inp inn i(vsup)
tran 1n 4.2u 0 0.2n
let vmid = vhigh / 2
meas tran strobe_one  when v(clk)=vmid rise=3
meas tran strobe_zero when v(clk)=vmid rise=5
meas tran tq_one      when v(q)=vmid rise=1 from=2.0u to=2.5u
meas tran tq_zero     when v(q)=vmid fall=1 from=4.0u to=4.2u
meas tran q_low       find v(q) at=1.7u
meas tran q_high      find v(q) at=3.7u
meas tran i_cycle     avg i(vsup) from=1.0u to=4.0u
meas tran i_idle      avg i(vsup) from=3.6u to=3.7u
meas tran inp_rest    find v(inp) at=2.0u
meas tran inn_rest    find v(inn) at=2.0u
meas tran inp_dip     min v(inp) from=2.01u to=2.2u
meas tran inn_dip     min v(inn) from=2.01u to=2.2u

* ==============================================================================
* Figures
* ==============================================================================
let offset_mv   = 1000 * trip_stiff
let kickback_mv = 1000 * (trip_real - trip_stiff)
let loop_kickback_mv = 1000 * (trip_loop - trip_stiff)
let iavg_ua     = -1e6 * i_cycle
let idle_na     = -1e9 * i_idle
let one_ns      = 1e9 * (tq_one - strobe_one)
let zero_ns     = 1e9 * (tq_zero - strobe_zero)
let kick_inp_mv = 1000 * (inp_dip - inp_rest)
let kick_inn_mv = 1000 * (inn_dip - inn_rest)
let decision_ns = one_ns
if zero_ns > one_ns
  let decision_ns = zero_ns
end

* a trip point at the end of the search range was not found
if abs(trip_real) < 0.99 * span & abs(trip_stiff) < 0.99 * span
  echo "offset_mv = $&offset_mv"
  echo "kickback_mv = $&kickback_mv"
end
if abs(trip_loop) < 0.99 * span & abs(trip_stiff) < 0.99 * span
  echo "loop_kickback_mv = $&loop_kickback_mv"
end
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
if tq_one > 0 & tq_zero > 0 & q_low < vmid & q_high > vmid
  echo "decision_ns = $&decision_ns"
end
echo "iavg_ua = $&iavg_ua"
echo "idle_na = $&idle_na"
.endc

.end
