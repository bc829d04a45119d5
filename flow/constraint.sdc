# ------------------------------------------------------------------------------
# constraint.sdc : SAR timing at 1 MHz, slow and fast corners
# ------------------------------------------------------------------------------

current_design laksense_sar

# ==============================================================================
# Clock and derates
# ==============================================================================
# The flow reads the synthesis target from the line 'set clk_period'.
set clk_period 1000.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drivers and loads
# ==============================================================================
# CLK, EN and SEL come from the channel's pin buffers (0.1 ns edges). cmp comes
# from the comparator's minimum-size NOR latch, whose edge is slower.
set_input_transition 0.1 [get_ports {clk en sel[*]}]
set_input_transition 0.5 [get_ports cmp]

# Every output drives one small input inverter of its block (about 2 fF) and
# a short wire. strobe also carries the channel's 20 fF strobe line.
set_load 0.005 [all_outputs]
set_load 0.022 [get_ports strobe]

# ==============================================================================
# Inputs
# ==============================================================================
# SEL is registered at CLK fall and may change only outside 50 ns either side
# of it, so the setup and hold slacks are the margins against that window.
set_input_delay -clock clk -clock_fall -max [expr {$clk_period - 50}] [get_ports {sel[*]}]
set_input_delay -clock clk -clock_fall -min 50 [get_ports {sel[*]}]

# The comparator's latch holds its decision within 20 ns of CLK rise and
# keeps it until the next strobe.
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 0  [get_ports cmp]

# EN has no clock. Its fall clears the synchroniser at once, and the cleared
# en_sync forces rst_req high and clears the other registers. The timer does
# not follow clear arcs, so that assertion is left untimed. It is monotonic
# and needs no clock. EN keeps a 20 ns bound to the synchroniser's clear
# pins. Its rise is resolved by the two flops, so it keeps no removal check.
set_max_delay 20 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ==============================================================================
# Outputs
# ==============================================================================
# No output is captured by a clock outside. Each must settle within a bound of
# the CLK edge, register or cmp change that starts it, and must not change
# before that edge. code and the registered outputs get 50 ns, a tenth of the
# CLK phase in which the DAC and the mux settle. The three requests, which
# carry CLK itself, get 10 ns.
set_output_delay -clock clk 0 [all_outputs]
set_max_delay 50 -to [get_ports {code[*] sel_req[*] done}]
set_max_delay 10 -to [get_ports {strobe rst_req drv_req}]

# ==============================================================================
# Request gates
# ==============================================================================
# strobe, rst_req and drv_req each come from one gate that merges CLK with
# register outputs. The timer infers no gating check where the gated clock
# clocks no register, so each gate gets data checks by hand. A register input
# may change only while the gate's CLK input holds the output, so it must be
# launched by the CLK edge that starts that phase and settle before the next
# one, which makes the request glitch-free.
proc driver_pin {net} {
  return [get_pins -quiet -of_objects $net -filter "direction==output"]
}

# inversions from the CLK port, or -1 where the pin is not on CLK
proc clock_inversions {pin} {
  set net [get_nets -of_objects $pin]
  set port [get_ports -quiet -of_objects $net -filter "direction==input"]
  if {[llength $port] > 0} {
    return [expr {[get_full_name $port] eq "clk" ? 0 : -1}]
  }
  set driver [driver_pin $net]
  if {$driver eq ""} { return -1 }
  set cell   [get_cells -of_objects $driver]
  set inputs [get_pins -of_objects $cell -filter "direction==input"]
  if {[llength $inputs] != 1} { return -1 }
  set upstream [clock_inversions $inputs]
  if {$upstream < 0} { return -1 }
  return [expr {($upstream + [regexp {^sg13g2_inv} [get_property $cell ref_name]]) % 2}]
}

proc request_gate {port} {
  set net [get_nets $port]
  while {1} {
    set driver [driver_pin $net]
    set cell   [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction==input"]
    if {[llength $inputs] != 1} { return $cell }
    set net [get_nets -of_objects $inputs]
  }
}

foreach request {strobe rst_req drv_req} {
  set cell [request_gate $request]
  set kind [get_property $cell ref_name]
  set clock_pins {}
  set enable_pins {}
  foreach pin [get_pins -of_objects $cell -filter "direction==input"] {
    set inversions [clock_inversions $pin]
    if {$inversions >= 0} {
      lappend clock_pins $pin
      set inverted $inversions
    } else {
      lappend enable_pins $pin
    }
  }
  if {[llength $clock_pins] != 1 || [llength $enable_pins] == 0} {
    error "request $request: gate [get_full_name $cell] ($kind) has no single CLK input"
  }
  set clock_pin [lindex $clock_pins 0]
  if {[regexp {^sg13g2_n?and} $kind]} {
    set pass_high 1
  } elseif {[regexp {^sg13g2_n?or} $kind]} {
    set pass_high 0
  } else {
    error "request $request: gate [get_full_name $cell] ($kind) is no AND or OR"
  }
  if {[string match *_N [get_property $clock_pin lib_pin_name]]} {
    set pass_high [expr {!$pass_high}]
  }
  set launch [expr {$pass_high != $inverted ? "-fall_from" : "-rise_from"}]

  foreach enable_pin $enable_pins {
    if {$pass_high} {
      set_data_check -rise_from $clock_pin -to $enable_pin -setup 0
      set_data_check -fall_from $clock_pin -to $enable_pin -hold 0
    } else {
      set_data_check -fall_from $clock_pin -to $enable_pin -setup 0
      set_data_check -rise_from $clock_pin -to $enable_pin -hold 0
    }
    # A data check defaults to zero cycles. For an input launched by the
    # right CLK edge these move setup to the next edge at the gate and hold
    # to the launching edge. An input launched by the other edge keeps the
    # default and fails setup. The timer warns that the pin is no endpoint,
    # yet applies both to the check.
    set_multicycle_path -setup 1 $launch [get_clocks clk] -to $enable_pin
    set_multicycle_path -hold -1 $launch [get_clocks clk] -to $enable_pin
  }
}
