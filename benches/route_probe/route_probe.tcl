# Routing probe: the project's cells in two rows (R0 and MX) among the kit's sg13g2_inv_1 and
# sg13g2_and2_1, every signal pin on a net, routed by global_route and detailed_route on Metal2-Metal5.
# Run by benches/route_probe/route_probe.py as
#   openroad -exit -no_init -threads N -log OUT/openroad.log benches/route_probe/route_probe.tcl
# Environment (set by the driver):
#   RP_CELLS        project cells, e.g. "TH22_1"
#   RP_LEFS         their LEFs, one a cell, same order
#   RP_LIB          project Liberty (read if the file exists; cells without it link from LEF)
#   RP_TRACKS       platform: source $FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl (as an ORFS block)
#                   lef:      make_tracks with no arguments (the tech LEF's PITCH and OFFSET)
#   RP_CORE_MARGIN  um from the die edge to the core before the snap to the site (ORFS CORE_MARGIN, 17.5)
#   RP_END_ITER     detailed_route -droute_end_iter (a count)
#   RP_OUT          output folder: probe.v, summary.txt, drt.rpt, grt_congestion.rpt, probe.def, probe.odb
# Writes OUT/summary.txt, one fact a line, last line "status complete"; any error exits 1.

proc fail {msg} {
  puts "route_probe: FAIL: $msg"
  exit 1
}

foreach v {RP_CELLS RP_LEFS RP_TRACKS RP_CORE_MARGIN RP_END_ITER RP_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment $v not set" }
}
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME not set" }
set P $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out $::env(RP_OUT)
set cells $::env(RP_CELLS)
set lefs $::env(RP_LEFS)
set tracks $::env(RP_TRACKS)
if {[llength $cells] != [llength $lefs] || [llength $cells] == 0} { fail "RP_CELLS and RP_LEFS differ in length" }
if {$tracks ni {platform lef}} { fail "RP_TRACKS must be platform or lef, not $tracks" }

set tech_lef $P/lef/sg13g2_tech.lef
set sc_lef $P/lef/sg13g2_stdcell.lef
set kit_lib $P/lib/sg13g2_stdcell_typ_1p20V_25C.lib
foreach f [list $tech_lef $sc_lef $kit_lib] {
  if {![file readable $f]} { fail "kit file missing: $f" }
}
foreach c $cells f $lefs {
  if {![file readable $f]} { fail "$c: LEF missing: $f" }
}

set sum [open $out/summary.txt w]
proc fact {args} { puts $::sum [join $args " "]; flush $::sum }

read_lef $tech_lef
read_lef $sc_lef
foreach c $cells f $lefs { read_lef $f }
read_liberty $kit_lib
if {[info exists ::env(RP_LIB)] && [file readable $::env(RP_LIB)]} { read_liberty $::env(RP_LIB) }

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
proc um {v} { return [format %.3f [expr {double($v) / $::dbu}]] }

# --- masters and their signal pins
set KIT_DRV {sg13g2_inv_1 sg13g2_and2_1}
set KIT_LOAD {sg13g2_and2_1 sg13g2_inv_1}
proc sigpins {m dir} {
  set r {}
  foreach mt [$m getMTerms] {
    if {[$mt getSigType] ne "SIGNAL"} continue
    set io [$mt getIoType]
    if {$dir eq "in" && $io eq "INPUT"} { lappend r [$mt getName] }
    if {$dir eq "out" && $io in {OUTPUT INOUT}} { lappend r [$mt getName] }
  }
  return $r
}
foreach k $KIT_DRV {
  if {[$db findMaster $k] eq "NULL"} { fail "kit cell $k not in $sc_lef" }
}
set site_w 0
set site_h 0
foreach c $cells f $lefs {
  set m [$db findMaster $c]
  if {$m eq "NULL"} { fail "$c: $f has no MACRO $c" }
  set s [$m getSite]
  if {$s eq "NULL" || [$s getName] ne "CoreSite"} { fail "$c: not on SITE CoreSite" }
  set site_w [$s getWidth]
  set site_h [$s getHeight]
  if {[$m getHeight] != $site_h} { fail "$c: height [um [$m getHeight]] is not the row's [um $site_h]" }
  if {[llength [sigpins $m in]] + [llength [sigpins $m out]] == 0} { fail "$c: no signal pin" }
  foreach mt [$m getMTerms] {
    if {[$mt getSigType] eq "SIGNAL" && [$mt getIoType] ni {INPUT OUTPUT INOUT}} {
      fail "$c: pin [$mt getName] has no DIRECTION"
    }
  }
}

# --- netlist: per row, per project cell: a kit driver on each input (inv_1, and2_1, ... in turn),
# a kit load on each output (and2_1, inv_1, ... in turn); kit inputs from ports, kit outputs to ports.
set insts {}      ;# {name master row project(0/1)} in placement order
set conns {}      ;# {inst pin net}
set inports {}
set outports {}
set groups {}
set np 0
for {set r 0} {$r < 2} {incr r} {
  foreach c $cells {
    set m [$db findMaster $c]
    set p "p_${c}_r$r"
    set grp {}
    set drv {}
    set load {}
    set j 0
    foreach pin [sigpins $m in] {
      set k [lindex $KIT_DRV [expr {$j % 2}]]
      set km [$db findMaster $k]
      set d "d_${c}_r${r}_$pin"
      set n "n_${c}_r${r}_$pin"
      lappend drv [list $d $k $r 0]
      foreach kp [sigpins $km in] {
        set port "pi[incr np]"
        lappend inports $port
        lappend conns [list $d $kp $port]
      }
      lappend conns [list $d [lindex [sigpins $km out] 0] $n]
      lappend conns [list $p $pin $n]
      incr j
    }
    set j 0
    foreach pin [sigpins $m out] {
      set k [lindex $KIT_LOAD [expr {$j % 2}]]
      set km [$db findMaster $k]
      set l "l_${c}_r${r}_$pin"
      set n "n_${c}_r${r}_$pin"
      lappend load [list $l $k $r 0]
      lappend conns [list $p $pin $n]
      set kins [sigpins $km in]
      lappend conns [list $l [lindex $kins 0] $n]
      foreach kp [lrange $kins 1 end] {
        set port "pi[incr np]"
        lappend inports $port
        lappend conns [list $l $kp $port]
      }
      set port "po[incr np]"
      lappend outports $port
      lappend conns [list $l [lindex [sigpins $km out] 0] $port]
      incr j
    }
    # order in the row: first driver, the project cell, the other drivers, the loads (abutted)
    set grp [concat [lrange $drv 0 0] [list [list $p $c $r 1]] [lrange $drv 1 end] $load]
    lappend groups $grp
    set insts [concat $insts $grp]
  }
}

set v [open $out/probe.v w]
puts $v "// Generated by benches/route_probe/route_probe.tcl for cells: $cells. Do not edit."
puts $v "module route_probe ([join [concat $inports $outports] {, }]);"
foreach p $inports { puts $v "  input $p;" }
foreach p $outports { puts $v "  output $p;" }
set nets {}
foreach cn $conns {
  set n [lindex $cn 2]
  if {[string match n_* $n] && $n ni $nets} { lappend nets $n }
}
foreach n $nets { puts $v "  wire $n;" }
foreach i $insts {
  lassign $i name master
  set pc {}
  foreach cn $conns {
    if {[lindex $cn 0] eq $name} { lappend pc ".[lindex $cn 1]([lindex $cn 2])" }
  }
  puts $v "  $master $name ([join $pc {, }]);"
}
puts $v "endmodule"
close $v

read_verilog $out/probe.v
link_design route_probe
set block [ord::get_db_block]

# --- floorplan: core lower-left snapped up to the site grid as initialize_floorplan does for an
# ORFS block (CORE_UTILIZATION with CORE_MARGIN); die origin 0 0; two rows.
set margin [expr {round($::env(RP_CORE_MARGIN) * $dbu)}]
set GAP 2   ;# sites between groups
set END 2   ;# sites at each row end
set row_w 0
foreach grp $groups {
  set r [lindex $grp 0 2]
  if {![info exists w($r)]} { set w($r) 0 }
  foreach i $grp { set w($r) [expr {$w($r) + [[$db findMaster [lindex $i 1]] getWidth]}] }
  set w($r) [expr {$w($r) + $GAP * $site_w}]
}
foreach r {0 1} { set row_w [expr {max($row_w, $w($r))}] }
set row_w [expr {$row_w - $GAP * $site_w + 2 * $END * $site_w}]
set cx [expr {int(ceil(double($margin) / $site_w)) * $site_w}]
set cy [expr {int(ceil(double($margin) / $site_h)) * $site_h}]
set cux [expr {$cx + $row_w}]
set cuy [expr {$cy + 2 * $site_h}]
set dux [expr {$cux + $margin}]
set duy [expr {$cuy + $margin}]
# mfg grid 0.005 um
set dux [expr {int(ceil($dux / 5.0)) * 5}]
set duy [expr {int(ceil($duy / 5.0)) * 5}]
initialize_floorplan -die_area [list 0 0 [um $dux] [um $duy]] \
  -core_area [list [um $cx] [um $cy] [um $cux] [um $cuy]] -site CoreSite
set rows [$block getRows]
if {[llength $rows] != 2} { fail "initialize_floorplan made [llength $rows] rows, not 2" }
fact die 0 0 [um $dux] [um $duy]
fact core [um $cx] [um $cy] [um $cux] [um $cuy]
fact core_offset_sites [expr {$cx / $site_w}] [expr {$cy / $site_h}] site [um $site_w] [um $site_h] margin [um $margin]
foreach row $rows {
  lassign [$row getOrigin] ox oy
  set rn [expr {($oy - $cy) / $site_h}]
  set orient($rn) [$row getOrient]
  set rowy($rn) $oy
  fact row $rn [$row getName] $orient($rn) [um $ox] [um $oy] [$row getSiteCount]
}

# --- tracks
if {$tracks eq "platform"} {
  source $P/make_tracks.tcl
} else {
  make_tracks
}
foreach tg [$block getTrackGrids] {
  set l [[$tg getTechLayer] getName]
  set gx [$tg getGridPatternX 0]
  set gy [$tg getGridPatternY 0]
  fact track $l x [um [lindex $gx 0]] [um [lindex $gx 2]] [lindex $gx 1] y [um [lindex $gy 0]] [um [lindex $gy 2]] [lindex $gy 1]
}
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $P/fastroute.tcl
fact routing_layers $::env(MIN_ROUTING_LAYER) $::env(MAX_ROUTING_LAYER)

# --- placement, abutted in each group, GAP sites between groups
foreach r {0 1} { set xcur($r) [expr {$cx + $END * $site_w}] }
foreach grp $groups {
  foreach i $grp {
    lassign $i name master r proj
    set inst [$block findInst $name]
    set m [$inst getMaster]
    $inst setOrient $orient($r)
    $inst setLocation $xcur($r) $rowy($r)
    $inst setPlacementStatus FIRM
    fact inst $name $master $r [$inst getOrient] [um $xcur($r)] [um $rowy($r)] [um [$m getWidth]] $proj
    set xcur($r) [expr {$xcur($r) + [$m getWidth]}]
  }
  set xcur($r) [expr {$xcur($r) + $GAP * $site_w}]
}

# --- supplies: Metal1 followpins on the cells' rails only, no straps, no rings
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name probe -voltage_domains CORE
add_pdn_stripe -grid probe -layer Metal1 -width 0.44 -followpins
pdngen
fact pdn Metal1 followpins 0.44 straps none

# --- I/O pins at the die edge, ORFS IO_PLACER_H Metal3 and IO_PLACER_V Metal2
place_pins -hor_layers Metal3 -ver_layers Metal2
if {[catch {check_placement -verbose} e]} { fail "check_placement: $e" }

# --- routing
pin_access
global_route -congestion_report_file $out/grt_congestion.rpt -congestion_iterations 50 -verbose
detailed_route -output_drc $out/drt.rpt -output_maze $out/maze.log \
  -droute_end_iter $::env(RP_END_ITER) -verbose 1
set routed [design_is_routed -verbose]
fact design_is_routed $routed

# --- nets: every signal net, its terminals and whether it has a wire
set nsig 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  incr nsig
  set nt [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  set hw [expr {[$net getWire] ne "NULL"}]
  fact net [$net getName] $nt $hw
}
fact signal_nets $nsig

# --- each pin of a project cell: its net, its preferred access points (DRT pin access), the Metal2
# tracks crossing its Metal1 shapes, the Via1 of its net landing on its Metal1 shapes, the first
# access point (x y from the instance's lower-left, 1 if its block x is on a Metal2 track)
set m2 [$tech findLayer Metal2]
set m2x {}
foreach tg [$block getTrackGrids] {
  if {[$tg getTechLayer] eq $m2} { set m2x [$tg getGridX] }
}
proc via1_points {net} {
  set pts {}
  set wire [$net getWire]
  if {$wire eq "NULL"} { return $pts }
  set dec [odb::dbWireDecoder]
  $dec begin $wire
  set x 0
  set y 0
  while {1} {
    set op [$dec next]
    if {$op == $::odb::dbWireDecoder_END_DECODE} break
    if {$op == $::odb::dbWireDecoder_POINT || $op == $::odb::dbWireDecoder_POINT_EXT} {
      set p [$dec getPoint]
      set x [lindex $p 0]
      set y [lindex $p 1]
    } elseif {$op == $::odb::dbWireDecoder_TECH_VIA} {
      set tv [$dec getTechVia]
      if {[[$tv getBottomLayer] getName] eq "Metal1"} { lappend pts [list $x $y] }
    } elseif {$op == $::odb::dbWireDecoder_VIA} {
      set bv [$dec getVia]
      if {[[$bv getBottomLayer] getName] eq "Metal1"} { lappend pts [list $x $y] }
    }
  }
  return $pts
}
# a master rectangle in the block: orient about the master origin, then the instance origin
proc xform {inst x0 y0 x1 y1} {
  lassign [$inst getOrigin] ox oy
  switch [$inst getOrient] {
    R0   { set a [list $x0 $y0 $x1 $y1] }
    MX   { set a [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] }
    MY   { set a [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] }
    R180 { set a [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
    default { fail "[$inst getName]: orientation [$inst getOrient] not handled" }
  }
  lassign $a x0 y0 x1 y1
  return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
}
foreach inst [$block getInsts] {
  if {![string match p_* [$inst getName]]} continue
  foreach it [$inst getITerms] {
    if {[$it getSigType] ne "SIGNAL"} continue
    set net [$it getNet]
    if {$net eq "NULL"} { fact pin [$inst getName] [[$it getMTerm] getName] - 0 0 0 - - - ; continue }
    set rects {}
    foreach mp [[$it getMTerm] getMPins] {
      foreach b [$mp getGeometry] {
        if {[[$b getTechLayer] getName] ne "Metal1"} continue
        lappend rects [xform $inst [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
      }
    }
    set ntr 0
    foreach gx $m2x {
      foreach rc $rects {
        if {$gx >= [lindex $rc 0] && $gx <= [lindex $rc 2]} { incr ntr; break }
      }
    }
    set hits 0
    foreach pt [via1_points $net] {
      lassign $pt x y
      foreach rc $rects {
        lassign $rc x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { incr hits; break }
      }
    }
    # preferred access point, relative to the instance's lower-left; on a Metal2 track (block x) or not
    set aps [$it getPrefAccessPoints]
    set apdesc "- - -"
    if {[llength $aps] > 0} {
      lassign [[lindex $aps 0] getPoint] ax ay
      lassign [$inst getLocation] lx ly
      set on [expr {[lsearch -exact -integer $m2x [expr {$lx + $ax}]] >= 0}]
      set apdesc "[um $ax] [um $ay] $on"
    }
    fact pin [$inst getName] [[$it getMTerm] getName] [$net getName] [llength $aps] $ntr $hits $apdesc
  }
}

write_def $out/probe.def
write_db $out/probe.odb
fact status complete
close $sum
