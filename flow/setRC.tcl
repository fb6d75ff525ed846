# Corner-RC pairs (LAYER_PARASITICS_FILE).  The platform ships one set of layer and wire RC
# values ($PLATFORM_DIR/setRC.tcl); each flow corner gets that set scaled by the factor of its
# RC set: ERAS_CORNER_RC maps corner -> RC set, ERAS_RC_SCALE maps RC set -> factor
# (spec/signoff.yaml `corners.<c>.rc` and `rc.<set>.scale`).  The platform file is read, not
# copied: every set_layer_rc / set_wire_rc line is re-issued per corner with R and C scaled.
proc eras_scaled_rc { cmd corner scale } {
  set out {}
  set i 0
  while { $i < [llength $cmd] } {
    set tok [lindex $cmd $i]
    lappend out $tok
    if { $tok in {-resistance -capacitance -h_resistance -h_capacitance -v_resistance -v_capacitance} } {
      incr i
      lappend out [expr { [lindex $cmd $i] * $scale }]
    }
    incr i
  }
  lappend out -corner $corner
  return $out
}

set eras_rc_lines {}
set f [open $::env(PLATFORM_DIR)/setRC.tcl r]
foreach line [split [read $f] "\n"] {
  set line [string trim $line]
  if { [regexp {^(set_layer_rc|set_wire_rc)\s} $line] } {
    lappend eras_rc_lines $line
  }
}
close $f
if { [llength $eras_rc_lines] == 0 } {
  error "eras setRC: no set_layer_rc / set_wire_rc in $::env(PLATFORM_DIR)/setRC.tcl"
}

set eras_rc_scale $::env(ERAS_RC_SCALE)
foreach {corner rcset} $::env(ERAS_CORNER_RC) {
  if { ![dict exists $eras_rc_scale $rcset] } {
    error "eras setRC: RC set '$rcset' of corner '$corner' has no scale in ERAS_RC_SCALE"
  }
  set scale [dict get $eras_rc_scale $rcset]
  foreach line $eras_rc_lines {
    {*}[eras_scaled_rc $line $corner $scale]
  }
  puts "eras setRC: corner $corner uses RC set $rcset (x$scale)"
}
