# ironshunt_sense: the sense dvcc with its r_g and r array, drawn from the kit's generators.
# Every unit sits in a row with its gates down and its diffusion columns up. A metal1 riser
# takes each terminal into the channel beside the row, onto a metal2 track of its net, and the
# tracks of a net meet on its metal3 trunk in the corridor at the left.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/ironshunt_sense.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set top ironshunt_sense
set pitch 0.8
set track_w 0.3
snap internal

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}

proc square {layer x y size} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts with their directional metal enclosures
proc mcon_at {x y} {
  square locali $x $y 0.23
  rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
  square mcon $x $y 0.17
}
proc via1_at {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  square via1 $x $y 0.26
}
proc via2_at {x y} {
  rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
  square metal3 $x $y 0.5
  square via2 $x $y 0.28
}
proc via3_at {x y} {
  square metal3 $x $y 0.5
  square metal4 $x $y 0.5
  square via3 $x $y 0.32
}

# unit cells
# kinds: mos (gate strip below, diffusion columns at l + 0.29 apart), res, mim
set generator {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
  p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
  r sky130_fd_pr__res_high_po_5p73 rn sky130_fd_pr__res_high_po_0p35 c sky130_fd_pr__cap_mim_m3_1}

proc unit {key type w l {nf 1}} {
  global top generator unit_of
  set cell ${top}_$key
  cellname create $cell
  load $cell -silent
  box values 0 0 0 0
  set device [dict get $generator $type]
  set p [sky130::${device}_defaults]
  if {$type in {r rn}} {
    dict set p l $l
    dict set p guard 0
  } elseif {$type eq "c"} {
    dict set p w $w
    dict set p l $l
  } else {
    foreach {k v} [list w $w l $l nf $nf guard 0 topc 0 botc 1] { dict set p $k $v }
  }
  sky130::${device}_draw $p
  select top cell
  set bb {}
  foreach v [box values] { lappend bb [magic::i2u $v] }
  set unit_of($key) [list $type $w $l $nf $bb]
}

# groups: well, ring net, zone kept clear beside its rows for the ring, taps among the units
set groups {
  res {psub VSS 3.0 0} mim {none - 1.0 0} nmos {psub VSS 3.0 1}
  pair_y {dnw ty 7.5 1} pair_x {dnw tx 7.5 1} pmos {nwell VDD 3.5 1}
}

# placement: rows of units, each entry {key gate column_nets}
set placed {}
# a strip of taps goes in wherever a diffusion would lie more than 15 um from one (latch-up)
set tap_w 0.41
set taps {}
proc tap {group row x} {
  global taps tap_w
  lappend taps [list $row $group [expr {$x + 0.4 + $tap_w / 2.0}]]
  return [expr {$x + 0.8 + $tap_w}]
}
proc segment {group row x gap entries} {
  global unit_of placed groups
  set tapped [lindex [dict get $groups $group] 3]
  if {$tapped} {
    set x [tap $group $row $x]
    set last_tap $x
  }
  foreach entry $entries {
    lassign $entry key gate nets
    lassign $unit_of($key) type w l nf bb
    set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
    if {$tapped && $x > $last_tap && $x + $width - $last_tap > 27.0} {
      set x [tap $group $row [expr {$x - $gap}]]
      set last_tap $x
    }
    set ox [expr {$x - [lindex $bb 0]}]
    lappend placed [list $row $group $key $ox $gate $nets]
    set x [expr {$x + $width + $gap}]
  }
  if {$tapped} { set x [tap $group $row [expr {$x - $gap}]] }
  return $x
}

# device units: key, generator, finger width, length, fingers
foreach spec {
  {tail n 36 6 2} {tail_dummy n 36 6 1} {b0 n 4 4 5} {b0c n 12 1 1} {mirror12 n 12 4 1}
  {mirror6 n 6 4 1} {mirror14 n 13.5 4 1} {nb n 1.1 6 1}
  {tail_casc nl 30 1 2} {tail_casc_dummy nl 30 1 1} {mn nl 18 12 1} {mnc nl 15 2 1}
  {tb nl 1 2.4 1} {small_casc nl 2 1 1} {cn nl 4 2 1} {nr1 nl 3.27 12 1}
  {pair nl 23.75 5 2} {pair_dummy nl 23.75 5 1} {cy1 nl 24 1 4} {cy2 nl 24 2 4} {dy nl 1 6 1}
  {load pl 20 3.6 2} {load_dummy pl 20 3.6 1} {load_casc pl 20 1 4} {load_casc_dummy pl 20 1 1}
  {mp pl 44 4.55 2} {mp_dummy pl 44 4.55 1} {mpc pl 40 4 2} {mpc_dummy pl 40 4 1}
  {lb pl 20 2 4} {la pl 14 5 1} {cc pl 25 5 5} {p8 pl 8 4 1} {p4 pl 4 4 1} {cb pl 20 4 1}
  {cp pl 32 1 1} {pr1 pl 24 4.55 1} {bcasc pl 24 1 4} {bcasc_low pl 14 1 4} {qb pl 6 1 1}
  {bleed p 21 15 1} {bleed_low p 18 15 1} {bbd p 9 15 1}
  {bcl nl 7 8 1} {res r 5.73 42.86} {res_narrow rn 0.35 42.86} {mim c 30 30}
} {
  unit {*}$spec
}
cellname create $top
load $top -silent
select clear
box values 0 0 0 0

# rows, bottom up; a unit's column nets run left to right
set mims {{mim - {pg ng}} {mim - {pg ng}}}
set x [segment res 0 0 1.0 {
  {res VSS {VSS VSS}} {res - {r1 OUT}} {res - {XS REF}} {res - {r1 r2}}
  {res - {r3 r2}} {res - {XS REF}} {res - {r3 REF}} {res VSS {VSS VSS}}
  {res - {pgz0 pg}} {res - {pgz0 pgc}}
  {res_narrow VSS {VSS VSS}} {res_narrow - {pcs pv1}} {res_narrow - {pv2 pv1}} {res_narrow - {pcg VSS}}
  {res_narrow - {pcs VDD}} {res_narrow - {pv2 pv3}} {res_narrow - {pv4 pv3}} {res_narrow - {pv4 VSS}}
  {res_narrow - {VDD q1}} {res_narrow - {q2 q1}} {res_narrow - {q2 qa}} {res_narrow VSS {VSS VSS}}
}]
segment mim 0 [expr {$x + 14}] 4.0 $mims

# bias row: regular vt, then lvt
set x [segment nmos 1 0 1.0 {
  {b0 IBIAS {VSS b0 VSS b0 VSS b0}} {b0 IBIAS {VSS b0 VSS b0 VSS b0}} {b0 IBIAS {VSS b0 VSS b0 VSS b0}}
  {b0c vbnc {b0 IBIAS}} {mirror12 IBIAS {VSS pb}}
  {mirror12 IBIAS {VSS vbpc}} {mirror12 IBIAS {VSS vbb}} {mirror14 IBIAS {VSS vbc}} {mirror6 IBIAS {VSS sd}}
  {mirror6 IBIAS {VSS in}} {mirror6 IBIAS {VSS vbp}} {nb vbnc {VSS vbnc}}
}]
segment nmos 1 [expr {$x + 1.0}] 1.0 {
  {tb vbt {VSS vbt}} {bcl IBIAS {pcg pc}} {small_casc vbnc {sd d}} {small_casc vbnc {in ng}} {cn vbn {ng pg}}
  {cn vbn {nr1 vbn}} {nr1 nr1 {VSS nr1}}
}

# tail cascodes interdigitated, then the x and z+ sinks and their cascodes
set tyc {tail_casc vbt {ty1 ty ty1}}
set txc {tail_casc vbt {tx1 tx tx1}}
set dc {tail_casc_dummy VSS {VSS VSS}}
set x [segment nmos 2 0 0.5 [list $dc $tyc $txc $txc $tyc $tyc $txc $txc $tyc $dc]]
set mn {mn ng {VSS xn}}
set mnz {mn ng {VSS zn}}
set dn {mn VSS {VSS VSS}}
set x [segment nmos 2 [expr {$x + 2.0}] 0.5 [list $dn $mn $mnz $mnz $mn $dn]]
segment nmos 2 [expr {$x + 1.0}] 0.5 {
  {mnc vbnc {xn XS}} {mnc vbnc {zn OUT}} {mnc vbnc {zn OUT}} {mnc vbnc {xn XS}}
}

# tails, a checkerboard over two rows
set ty {tail IBIAS {VSS ty1 VSS}}
set tx {tail IBIAS {VSS tx1 VSS}}
set dt {tail_dummy VSS {VSS VSS}}
segment nmos 3 0 0.5 [list $dt $ty $tx $ty $tx $ty $tx $ty $dt]
segment nmos 4 0 0.5 [list $dt $tx $ty $tx $ty $tx $ty $tx $dt]

# input quads in isolated wells: cascodes, then ABBA over BAAB
set x [segment pair_y 5 0 1.0 {
  {cy1 vcy {dy1 pg dy1 pg dy1}} {cy2 vcy {dy2 d dy2 d dy2}} {dy vcy {ty vcy}}
}]
set y1 {pair INP {ty dy1 ty}}
set y2 {pair INN {ty dy2 ty}}
set yd {pair_dummy ty {ty ty}}
set quad_x [expr {[segment pair_y 6 0 0.5 [list $yd $y1 $y2 $y2 $y1 $yd]] + 14.0}]
segment pair_y 7 0 0.5 [list $yd $y2 $y1 $y1 $y2 $yd]
segment pair_x 5 $quad_x 1.0 {
  {cy1 vcx {dxf d dxf d dxf}} {cy2 vcx {dr pg dr pg dr}} {dy vcx {tx vcx}}
}
set xf {pair XFB {tx dxf tx}}
set xr {pair REF {tx dr tx}}
set xd {pair_dummy tx {tx tx}}
segment pair_x 6 $quad_x 0.5 [list $xd $xf $xr $xr $xf $xd]
segment pair_x 7 $quad_x 0.5 [list $xd $xr $xf $xf $xr $xd]

# pmos bias, with the other half of the mim array inside the n-well
set x [segment pmos 8 0 1.0 {
  {p8 pb {VDD pb}} {p8 pb {VDD vbt}} {p8 pb {VDD vbnc}} {p4 pb {VDD vcy}} {p4 pb {VDD vcx}}
  {p4 pb {VDD vbn}} {cb pc {pcs pc}} {cp vbp {pg ng}} {pr1 pr1 {VDD pr1}}
  {cp vbp {pr1 vbp}} {bbd vbb {VDD vbb}} {qb vbc {qa vbc}}
}]
segment mim 8 [expr {$x + 20}] 4.0 $mims
set x [segment pmos 9 0 1.0 {
  {lb vbpc {nla vbpc nla vbpc nla}} {lb vbpc {nla vbpc nla vbpc nla}} {lb vbpc {nla vbpc nla vbpc nla}}
  {la vbpc {VDD nla}}
}]
segment pmos 9 [expr {$x + 1.0}] 1.0 {{cc pgc {VDD VDD VDD VDD VDD VDD}} {cc pgc {VDD VDD VDD VDD VDD VDD}}}

# bleeds, ABBA and a checkerboard
set b2 {bleed_low vbb {VDD bl2}}
set b3 {bleed_low vbb {VDD bl3}}
segment pmos 10 0 0.5 [list $b2 $b3 $b3 $b2 $b2 $b3 $b3 $b2]
set by {bleed vbb {VDD bly}}
set bx {bleed vbb {VDD blx}}
set bd {bleed VDD {VDD VDD}}
segment pmos 11 0 0.5 [list $bd $by $bx $by $bx $by $bx $bd]
segment pmos 12 0 0.5 [list $bd $bx $by $bx $by $bx $by $bd]

# x and z+ sources and their cascodes, interdigitated, with the bleed cascodes beside them
set pc {mpc pc {xp XS xp}}
set pcz {mpc pc {zp OUT zp}}
set pcd {mpc_dummy VDD {VDD VDD}}
set x [segment pmos 13 0 0.5 [list $pcd $pc $pcz $pcz $pc $pc $pcz $pcz $pc $pc $pcz $pcd]]
segment pmos 13 [expr {$x + 1.0}] 1.0 {
  {bcasc vbc {bly dy1 bly dy1 bly}} {bcasc vbc {blx dxf blx dxf blx}}
  {bcasc_low vbc {bl2 dy2 bl2 dy2 bl2}} {bcasc_low vbc {bl3 dr bl3 dr bl3}}
}
set p {mp pg {VDD xp VDD}}
set pz {mp pg {VDD zp VDD}}
set pd {mp_dummy VDD {VDD VDD}}
segment pmos 14 0 0.5 [list $pd $p $pz $pz $p $p $pz $pd]

# mirror load and its cascodes
set l1 {load_casc vbpc {s1 d s1 d s1}}
set l2 {load_casc vbpc {s2 pg s2 pg s2}}
set lcd {load_casc_dummy VDD {VDD VDD}}
segment pmos 15 0 0.5 [list $lcd $l1 $l2 $l2 $l1 $l1 $l2 $l2 $l1 $l1 $l2 $l2 $l1 $l1 $l2 $l2 $l1 $l1 $l2 $l2 $l1 $lcd]
set m1 {load d {VDD s1 VDD}}
set m2 {load d {VDD s2 VDD}}
set md {load_dummy VDD {VDD VDD}}
segment pmos 16 0 0.5 [list $md $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 $m1 $m2 $md]

# terminals: row, direction, x, y from the row line, net, kind
set rows 0
set terms {}
foreach item $placed {
  lassign $item row group key ox gate nets
  lassign $unit_of($key) type w l nf bb
  set rows [expr {max($rows, $row + 1)}]
  if {$type in {r rn}} {
    lappend terms [list $row up $ox [expr {$l / 2.0 + 1.0}] [lindex $nets 0] plain]
    lappend terms [list $row down $ox [expr {-$l / 2.0 - 1.0}] [lindex $nets 1] plain]
  } elseif {$type eq "c"} {
    lappend terms [list $row down [expr {$ox - 17.93}] 0 [lindex $nets 0] plate]
    lappend terms [list $row down $ox [expr {-$w / 2.0 - 0.9}] [lindex $nets 1] bottom]
  } else {
    set step [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
      lappend terms [list $row up [expr {$ox + ($k - $nf / 2.0) * $step}] 0 [lindex $nets $k] plain]
    }
    for {set k 0} {$k < $nf} {incr k} {
      lappend terms [list $row down [expr {$ox + ($k + 0.5 - $nf / 2.0) * $step}] \
        [expr {-$w / 2.0 - 0.13}] $gate plain]
    }
  }
}

# row extents and group boxes, relative to the row line
for {set r 0} {$r < $rows} {incr r} {
  set row_top($r) 0
  set row_bottom($r) 0
}
foreach item $placed {
  lassign $item row group key ox
  set bb [lindex $unit_of($key) 4]
  set row_top($row) [expr {max($row_top($row), [lindex $bb 3])}]
  set row_bottom($row) [expr {min($row_bottom($row), [lindex $bb 1])}]
  if {![info exists first_row($group)]} {
    set first_row($group) $row
    set last_row($group) $row
    set gx1($group) [expr {$ox + [lindex $bb 0]}]
    set gx2($group) [expr {$ox + [lindex $bb 2]}]
  }
  set first_row($group) [expr {min($first_row($group), $row)}]
  set last_row($group) [expr {max($last_row($group), $row)}]
  set gx1($group) [expr {min($gx1($group), $ox + [lindex $bb 0])}]
  set gx2($group) [expr {max($gx2($group), $ox + [lindex $bb 2])}]
}

foreach item $placed {
  lassign $item row group key ox
  if {$group ne "mim"} continue
  set bb [lindex $unit_of($key) 4]
  foreach {well_group spec} $groups {
    if {$well_group eq "mim" || ![info exists first_row($well_group)]} continue
    if {$row >= $first_row($well_group) && $row <= $last_row($well_group)} {
      set gx2($well_group) [expr {max($gx2($well_group), $ox + [lindex $bb 2])}]
    }
  }
}

# channel c lies below row c: nets rising from row c - 1 take the lower band, nets
# dropping from row c the upper one, so that no riser crosses another
for {set c 0} {$c <= $rows} {incr c} {
  set lower($c) {}
  set upper($c) {}
  set zone_low($c) 1.0
  set zone_high($c) 1.0
}
foreach t $terms {
  lassign $t row dir x y net
  if {$dir eq "up"} {
    set c [expr {$row + 1}]
    if {[lsearch -exact $lower($c) $net] < 0} { lappend lower($c) $net }
  } else {
    if {[lsearch -exact $upper($row) $net] < 0} { lappend upper($row) $net }
  }
}
foreach {group spec} $groups {
  lassign $spec well net zone
  if {![info exists last_row($group)]} continue
  set c [expr {$last_row($group) + 1}]
  set zone_low($c) [expr {max($zone_low($c), $zone)}]
  set zone_high($first_row($group)) [expr {max($zone_high($first_row($group)), $zone)}]
  if {$net ne "-"} {
    if {$well eq "dnw"} { set ring_nets [list VDD $net] } else { set ring_nets [list $net] }
    foreach n $ring_nets {
      if {[lsearch -exact $lower($c) $n] < 0} { lappend lower($c) $n }
    }
  }
}

foreach t $taps {
  lassign $t row group
  set net [lindex [dict get $groups $group] 1]
  set c [expr {$row + 1}]
  if {[lsearch -exact $lower($c) $net] < 0} { lappend lower($c) $net }
}

# vertical positions
set y 0.0
for {set c 0} {$c <= $rows} {incr c} {
  set channel_bottom($c) $y
  set y [expr {$y + $zone_low($c)}]
  set i 0
  foreach net $lower($c) {
    dict set track_y($c) lower,$net [expr {$y + 0.5 + $i * $pitch}]
    incr i
  }
  set y [expr {$y + $i * $pitch}]
  set i 0
  foreach net $upper($c) {
    dict set track_y($c) upper,$net [expr {$y + 0.5 + $i * $pitch}]
    incr i
  }
  set y [expr {$y + $i * $pitch + 0.3 + $zone_high($c)}]
  set channel_top($c) $y
  if {$c < $rows} {
    set row_y($c) [expr {$y - $row_bottom($c)}]
    set y [expr {$row_y($c) + $row_top($c)}]
  }
}
set height $y

# units
foreach item $placed {
  lassign $item row group key ox
  box position [g $ox]um [g $row_y($row)]um
  getcell ${top}_$key child 0 0
}

# wells and rings around each group
proc tap_ring {x1 y1 x2 y2 diff contact well} {
  set p [dict merge $sky130::ruleset [dict create plus_diff_type $diff plus_contact_type $contact \
    sub_type $well full_metal 1]]
  set cx [g [expr {($x1 + $x2) / 2.0}]]
  set cy [g [expr {($y1 + $y2) / 2.0}]]
  box values ${cx}um ${cy}um ${cx}um ${cy}um
  sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $p
  property FIXED_BBOX {}
}
set ring_terms {}
foreach t $taps {
  lassign $t row group x
  set net [lindex [dict get $groups $group] 1]
  set diff [expr {[lindex [dict get $groups $group] 0] eq "nwell" ? "nsd" : "psd"}]
  set contact [expr {$diff eq "nsd" ? "nsc" : "psc"}]
  set y1 [expr {$row_y($row) + $row_bottom($row)}]
  set y2 [expr {$row_y($row) + $row_top($row)}]
  rect $diff [expr {$x - $tap_w / 2.0}] $y1 [expr {$x + $tap_w / 2.0}] $y2
  rect locali [expr {$x - 0.165}] [expr {$y1 + 0.1}] [expr {$x + 0.165}] [expr {$y2 - 0.1}]
  rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
  lappend ring_terms [list [expr {$row + 1}] $x [expr {$y2 - 0.3}] $net]
}
foreach {group spec} $groups {
  lassign $spec well net zone
  if {![info exists last_row($group)]} continue
  set x1 [expr {$gx1($group) - 1.2}]
  set x2 [expr {$gx2($group) + 1.2}]
  set y1 [expr {$row_y($first_row($group)) + $row_bottom($first_row($group)) - 1.2}]
  set y2 [expr {$row_y($last_row($group)) + $row_top($last_row($group)) + 1.2}]
  set c [expr {$last_row($group) + 1}]
  switch $well {
    psub {
      tap_ring $x1 $y1 $x2 $y2 psd psc psub
      lappend ring_terms [list $c [expr {$x1 + 0.6}] $y2 $net]
    }
    nwell {
      rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
      tap_ring $x1 $y1 $x2 $y2 nsd nsc nwell
      lappend ring_terms [list $c [expr {$x1 + 0.6}] $y2 $net]
    }
    dnw {
      tap_ring $x1 $y1 $x2 $y2 psd psc pwell
      lappend ring_terms [list $c [expr {$x1 + 0.6}] $y2 $net]
      box values [g [expr {$x1 - 2.3}]]um [g [expr {$y1 - 2.3}]]um [g [expr {$x2 + 2.3}]]um [g [expr {$y2 + 2.3}]]um
      sky130::deep_nwell_draw
      lappend ring_terms [list $c [expr {$x1 - 2.3 + 0.6}] [expr {$y2 + 2.3}] VDD]
    }
  }
}

# tracks: each net's extent in each channel
set nets {}
foreach t $terms {
  lassign $t row dir x y net kind
  if {$dir eq "up"} {
    set c [expr {$row + 1}]
    set ty [dict get $track_y($c) lower,$net]
  } else {
    set c $row
    set ty [dict get $track_y($c) upper,$net]
  }
  set y0 [expr {$row_y($row) + $y}]
  lappend wires [list $c $ty $x $y0 $net $kind]
}
foreach t $ring_terms {
  lassign $t c x y net
  lappend wires [list $c [dict get $track_y($c) lower,$net] $x $y $net ring]
}
foreach w $wires {
  lassign $w c ty x y0 net kind
  set key $c,$ty,$net
  if {![info exists span($key)]} {
    set span($key) [list $x $x]
    lappend channels_of($net) $key
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
  }
  lassign $span($key) a b
  set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
  switch $kind {
    ring { mcon_at $x $y0 }
    plate {
      rect metal4 [expr {$x - 0.2}] [expr {$y0 - 1.0}] [expr {$x + 2.4}] [expr {$y0 + 1.0}]
      via3_at $x $y0
      via2_at $x $y0
      via1_at $x $y0
    }
    bottom {
      rect metal3 [expr {$x - 0.25}] [expr {$y0 - 0.25}] [expr {$x + 0.25}] [expr {$y0 + 0.8}]
      via2_at $x $y0
      via1_at $x $y0
    }
  }
  rect metal1 [expr {$x - 0.13}] [expr {min($y0, $ty)}] [expr {$x + 0.13}] [expr {max($y0, $ty)}]
  via1_at $x $ty
}

# trunks in the corridor for nets on more than one track, and for the ports
set ports {VDD VSS INP INN REF OUT XS XFB IBIAS}
set trunk_x -3.0
foreach net [concat $ports $nets] {
  if {[info exists trunk($net)]} continue
  if {[llength $channels_of($net)] < 2 && [lsearch -exact $ports $net] < 0} continue
  set trunk($net) $trunk_x
  set trunk_x [expr {$trunk_x - 1.0}]
}
foreach net $nets {
  set ylo 1e9
  set yhi -1e9
  foreach key $channels_of($net) {
    lassign [split $key ,] c ty
    lassign $span($key) a b
    if {[info exists trunk($net)]} {
      set a $trunk($net)
      via2_at $a $ty
      set ylo [expr {min($ylo, $ty)}]
      set yhi [expr {max($yhi, $ty)}]
    }
    rect metal2 [expr {$a - 0.2}] [expr {$ty - $track_w / 2}] [expr {$b + 0.2}] [expr {$ty + $track_w / 2}]
  }
  if {[info exists trunk($net)]} {
    set tx $trunk($net)
    rect metal3 [expr {$tx - 0.2}] [expr {$ylo - 0.2}] [expr {$tx + 0.2}] [expr {$yhi + 0.2}]
  }
}

# ports on their trunks, at the top
set index 1
foreach net $ports {
  set tx $trunk($net)
  set yhi -1e9
  foreach key $channels_of($net) { set yhi [expr {max($yhi, [lindex [split $key ,] 1])}] }
  box values [g [expr {$tx - 0.2}]]um [g [expr {$yhi - 0.2}]]um [g [expr {$tx + 0.2}]]um [g [expr {$yhi + 0.2}]]um
  label $net c metal3
  port make $index
  incr index
}

select top cell
puts "ironshunt_sense: [llength $placed] units, [llength $nets] nets, [array size trunk] trunks, [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir $out
gds write $out/$top.gds
quit -noprompt
