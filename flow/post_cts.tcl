# sram_seq: clock buffers off the small clock nets, then timing repair (both corners, propagated clocks)
# CLK4 (the ring, the gate's inverter and the reset gate) and rclk (three flip-flops) have no more
# sinks than the Liberty fanout limit of 8: their pins drive them straight, and no buffer toggles
# with them; gclk's 22 capture flip-flops keep their leaf buffers (clusters of at most 8), driven
# by the gate without a root buffer, so that every input reaches its register through one buffer
set block [ord::get_db_block]
set unbuffered {}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp {^clkbuf_.*_(CLK4|rclk)$} $name] || $name eq "clkbuf_0_gclk"} {
    lappend unbuffered $name
  }
}
if {[llength $unbuffered] > 0} { remove_buffers {*}$unbuffered }
foreach net {CLK4 rclk} {
  set n [$block findNet $net]
  if {$n eq "NULL"} { error "post_cts.tcl: no net $net" }
  set sinks [expr {[llength [$n getITerms]] - ([llength [$n getBTerms]] > 0 ? 0 : 1)}]
  if {$sinks > 8} { error "post_cts.tcl: $net has $sinks sinks, over the fanout limit of 8" }
}
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
