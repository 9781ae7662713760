# kit cells placed by hand in the RTL
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach pattern {clock_gate bias_enable_buffer p1_buffer int_rst_buffer bs_buffer swap_buffer
    sel_buffers* vsel_buffers*} {
    if { [string match $pattern [$inst getName]] } {
      $inst setDoNotTouch 1
      incr kept
    }
  }
}
if { $kept != 28 } {
  error "expected 28 kit cells from the RTL, found $kept"
}
