# DEVICE SIZES (um)
set L 0.15
set W_TAIL 4.0            ;# clock tail, four fingers
set W_WIN 4.0             ;# commit-window tail in series, two fingers
set W_INPUT 1.0           ;# LVT input pair
set W_CROSS_N 1.0
set W_CROSS_P 1.0
set W_PRECHARGE 0.42
set W_LATE 1.0            ;# latch tails that end the window
set W_DELAY_N 0.42        ;# window delay chain
set W_DELAY_P 0.84
set W_LINE_P 10.0         ;# four fingers
set W_LINE_N 5.0          ;# two fingers
set W_MB1_P 2.0
set W_MB1_N 1.0
set W_MB2_P 10.0          ;# four fingers
set W_MB2_N 5.0           ;# two fingers
set W_GATE_P 6.0          ;# transmission gates, two fingers
set W_GATE_N 3.0
set W_HOLD 0.42
set W_OUT_P 12.0          ;# four fingers
set W_OUT_N 6.0           ;# two fingers
set W_EVEN_P 16.0         ;# clock drivers, even numbers from 8 to 24
set W_EVEN_N 8.0
set W_ODD_P 10.0
set W_ODD_N 5.0

# Device of the series tail next to the input pair (clk or win), as in the schematic
set TAIL_UPPER win

# GRID (um)
set COLUMN 1.04           ;# device column pitch
set MARGIN 0.6            ;# slot edge to first column edge
set TRACK 0.46            ;# second-metal track pitch
set STRIP 0.22            ;# source and drain strip offset from the gate
set SPINE_OFFSET 2.0      ;# clock spines above and below the clock track
set CELL_DIR $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc col {i} { return [expr {$::MARGIN + $::COLUMN / 2.0 + $i * $::COLUMN}] }

# PAINT
proc rect {layer x1 y1 x2 y2} {
  set xa [grid [expr {min($x1, $x2)}]]; set xb [grid [expr {max($x1, $x2)}]]
  set ya [grid [expr {min($y1, $y2)}]]; set yb [grid [expr {max($y1, $y2)}]]
  box values ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}
proc via1 {x y} {
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  rect metal3 [expr {$x-0.17}] [expr {$y-0.185}] [expr {$x+0.17}] [expr {$y+0.185}]
}
proc via3 {x y} {
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect metal3 [expr {$x-0.17}] [expr {$y-0.19}] [expr {$x+0.17}] [expr {$y+0.19}]
  rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc vwire {layer x y1 y2 {half 0.17}} {
  rect $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}
proc hwire {layer y x1 x2 {half 0.14}} {
  rect $layer $x1 [expr {$y-$half}] $x2 [expr {$y+$half}]
}
proc tag {name layer x y {port 1}} {
  box values [grid [expr {$x-0.05}]]um [grid [expr {$y-0.05}]]um [grid [expr {$x+0.05}]]um [grid [expr {$y+0.05}]]um
  label $name c $layer
  if {$port} { port make }
}

# DEVICES
# One generated cell per model, width, gate side and strip metal; instances are placed by
# their origin, which the generator puts 0.155 um (nfet) or 0.18 um (pfet) off the diffusion
# centre. A thin device keeps local interconnect on its source and drain strips and first
# metal only over the contact at the far end, because full-length first-metal strips beside
# the rail strips made up much of the tap capacitance.
proc device {model w gate_up x yc {thin 0}} {
  set key $model/$w/$gate_up/$thin
  set shift [expr {[string match pfet* $model] ? 0.18 : 0.155}]
  if {$gate_up} { set shift [expr {-$shift}] }
  if {![info exists ::generated($key)]} {
    box 0 0 0 0
    set name scratch[incr ::scratch]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $::L nf 1 guard 0 \
      topc $gate_up botc [expr {!$gate_up}] full_metal 1
    set ::generated($key) [instance list celldef $name]
    select cell $name
    delete
    select clear
    if {$thin} {
      load $::generated($key)
      set lo [expr {$shift - $w / 2.0}]
      set hi [expr {$shift + $w / 2.0}]
      if {$gate_up} { set lo [expr {$lo + 0.39}] } else { set hi [expr {$hi - 0.39}] }
      box values -1um [grid $lo]um 1um [grid $hi]um
      erase metal1
      erase mcon
      load tdc_core
      # the generator reuses and redraws a cell of the same parameters, so the thin one is renamed
      cellname rename $::generated($key) $::generated($key)_thin
      set ::generated($key) $::generated($key)_thin
    }
  }
  getcell $::generated($key) child 0 0 parent [grid $x]um [grid [expr {$yc - $shift}]]um
}

# STACK GEOMETRY
# A stack is a slot of rows from the ground rail up: source/drain tracks (C3), NMOS row,
# gate tracks (C2), PMOS row, source/drain tracks (C1), supply rail.
proc geometry {n1 n2 n3 wn wp} {
  set y3 {}; for {set i 0} {$i < $n3} {incr i} { lappend y3 [expr {0.72 + $i*$::TRACK}] }
  set ntop [expr {[lindex $y3 end] + 0.48 + $wn}]
  set y2 {}; for {set i 0} {$i < $n2} {incr i} { lappend y2 [expr {$ntop + 0.59 + $i*$::TRACK}] }
  set pbot [expr {[lindex $y2 end] + 0.635}]
  set y1 {}; for {set i 0} {$i < $n1} {incr i} { lappend y1 [expr {$pbot + $wp + 0.48 + $i*$::TRACK}] }
  set h [expr {[lindex $y1 end] + 0.72}]
  return [dict create C1 $y1 C2 $y2 C3 $y3 ntop $ntop pbot $pbot height $h]
}

proc gx {x} { expr {$::stk(mx) ? $::stk(ox) + $::stk(w) - $x : $::stk(ox) + $x} }
proc gy {y} { expr {$::stk(my) ? $::stk(oy) + $::stk(h) - $y : $::stk(oy) + $y} }
proc lrect {layer x1 y1 x2 y2} { rect $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2] }
proc lvia1 {x y} { via1 [gx $x] [gy $y] }
proc lvia2 {x y} { via2 [gx $x] [gy $y] }

# Draws one stack and records the global height of each track as trackY(name,channel,net)
# and each riser as riserX(name,net).
proc stack {name ox oy w mx my geom devices tracks risers extras {ground_tap 1}} {
  array set ::stk [list ox $ox oy $oy w $w mx $mx my $my h [dict get $geom height]]
  set h [dict get $geom height]
  set ntop [dict get $geom ntop]
  set pbot [dict get $geom pbot]
  array unset points

  # rails, taps and well
  lrect metal1 0 -0.24 $w 0.24
  lrect metal1 0 [expr {$h-0.24}] $w [expr {$h+0.24}]
  if {$ground_tap} {
    lrect psd 0 -0.205 $w 0.205
    lrect psc 0.2 -0.085 [expr {$w-0.2}] 0.085
    lrect locali 0 -0.085 $w 0.085
    lrect mcon 0.2 -0.085 [expr {$w-0.2}] 0.085
  }
  lrect nsd 0 [expr {$h-0.205}] $w [expr {$h+0.205}]
  lrect nsc 0.2 [expr {$h-0.085}] [expr {$w-0.2}] [expr {$h+0.085}]
  lrect locali 0 [expr {$h-0.085}] $w [expr {$h+0.085}]
  lrect mcon 0.2 [expr {$h-0.085}] [expr {$w-0.2}] [expr {$h+0.085}]
  lrect nwell -0.2 [expr {$pbot-0.6}] [expr {$w+0.2}] [expr {$h+0.45}]

  # devices and their stubs
  foreach d $devices {
    lassign $d x row model dw gate left right thin
    if {$thin eq ""} { set thin 0 }
    if {$row eq "N"} {
      set dlo [expr {$ntop - $dw}]; set dhi $ntop
      set pad [expr {$ntop + 0.275}]; set ch C3; set rail VSS; set railY 0; set far $dlo
    } else {
      set dlo $pbot; set dhi [expr {$pbot + $dw}]
      set pad [expr {$pbot - 0.32}]; set ch C1; set rail VDD; set railY $h; set far $dhi
    }
    set up [expr {($row eq "N") != $my}]
    device $model $dw $up [gx $x] [gy [expr {($dlo + $dhi) / 2.0}]] $thin
    foreach sx [list [expr {$x - $::STRIP}] [expr {$x + $::STRIP}]] net [list $left $right] {
      if {$net eq $rail} {
        lrect metal1 [expr {$sx-0.115}] $far [expr {$sx+0.115}] $railY
        continue
      }
      set ty [lindex [dict get $geom $ch] [dict get $tracks $ch $net]]
      set end [expr {$row eq "N" ? $ty - 0.16 : $ty + 0.16}]
      lrect metal1 [expr {$sx-0.115}] $far [expr {$sx+0.115}] $end
      lvia1 $sx $ty
      lappend points($ch,$net) $sx
    }
    set ty [lindex [dict get $geom C2] [dict get $tracks C2 $gate]]
    set end [expr {$row eq "N" ? $ty + 0.16 : $ty - 0.16}]
    lrect metal1 [expr {$x-0.13}] $pad [expr {$x+0.13}] $end
    lvia1 $x $ty
    lappend points(C2,$gate) $x
  }
  # gate contacts of abutted fingers joined into one bar
  foreach d $devices {
    lassign $d x row model dw gate
    lappend fingerX($row,$gate) $x
  }
  foreach key [array names fingerX] {
    set yc [expr {[string index $key 0] eq "N" ? $ntop + 0.275 : $pbot - 0.32}]
    set xs [lsort -real $fingerX($key)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
      if {$b - $a > 0.5} continue
      lrect poly $a [expr {$yc - 0.165}] $b [expr {$yc + 0.165}]
      lrect locali $a [expr {$yc - 0.085}] $b [expr {$yc + 0.085}]
    }
  }
  foreach e $extras {
    lassign $e ch net x
    lappend points($ch,$net) $x
  }

  # risers join a net's tracks across channels
  foreach {net x} $risers {
    set ys {}
    foreach ch {C1 C2 C3} {
      if {[dict exists $tracks $ch $net]} {
        set ty [lindex [dict get $geom $ch] [dict get $tracks $ch $net]]
        lappend ys $ty
        lappend points($ch,$net) $x
        lvia2 $x $ty
      }
    }
    set ys [lsort -real $ys]
    lrect metal3 [expr {$x-0.17}] [expr {[lindex $ys 0]-0.185}] [expr {$x+0.17}] [expr {[lindex $ys end]+0.185}]
    set ::riserX($name,$net) [gx $x]
  }

  # tracks
  foreach ch {C1 C2 C3} {
    if {![dict exists $tracks $ch]} continue
    dict for {net index} [dict get $tracks $ch] {
      set ty [lindex [dict get $geom $ch] $index]
      set ::trackY($name,$ch,$net) [gy $ty]
      if {![info exists points($ch,$net)]} continue
      set xs [lsort -real $points($ch,$net)]
      lrect metal2 [expr {[lindex $xs 0]-0.2}] [expr {$ty-0.14}] [expr {[lindex $xs end]+0.2}] [expr {$ty+0.14}]
    }
  }
  set ::railY($name,VSS) [gy 0]
  set ::railY($name,VDD) [gy $h]
}

# STRONGARM SLICE
# The input devices sit at the slice edges, next to the taps. Inward from them the left
# half carries xp and s_b and the right half mirrors it; the window delay chain and the
# window tail sit in the middle.
set wt [expr {$W_TAIL / 4.0}]
set ww [expr {$W_WIN / 2.0}]
if {$TAIL_UPPER eq "clk"} {
  set t_hi [list clk tail mid]; set w_lo [list win mid VSS]
} else {
  set t_hi [list clk mid VSS]; set w_lo [list win tail mid]
}
lassign $t_hi tg ta tb
lassign $w_lo wg wa wb
set slice_devices [list \
  [list [col 0] N nfet_01v8_lvt $W_INPUT inp tail xp] \
  [list [col 1] P pfet_01v8 $W_PRECHARGE clk VDD xp] \
  [list [col 1] N nfet_01v8 $wt $tg $ta $tb] \
  [list [col 2] P pfet_01v8 $W_PRECHARGE clk VDD s_b] \
  [list [col 2] N nfet_01v8 $wt $tg $tb $ta] \
  [list [col 3] P pfet_01v8 $W_CROSS_P r_b VDD s_b] \
  [list [col 3] N nfet_01v8 $W_CROSS_N r_b xp s_b] \
  [list [col 4] N nfet_01v8 $W_LATE late xp VSS] \
  [list [col 5] P pfet_01v8 $W_DELAY_P clk VDD d1] \
  [list [col 5] N nfet_01v8 $W_DELAY_N clk VSS d1] \
  [list [col 6] P pfet_01v8 $W_DELAY_P d1 VDD d2] \
  [list [col 6] N nfet_01v8 $W_DELAY_N d1 VSS d2] \
  [list [col 7] N nfet_01v8 $ww $wg $wb $wa] \
  [list [col 8] N nfet_01v8 $ww $wg $wa $wb] \
  [list [col 9] P pfet_01v8 $W_DELAY_P d2 win VDD] \
  [list [col 9] N nfet_01v8 $W_DELAY_N d2 win VSS] \
  [list [col 10] P pfet_01v8 $W_DELAY_P win late VDD] \
  [list [col 10] N nfet_01v8 $W_DELAY_N win late VSS] \
  [list [col 11] N nfet_01v8 $W_LATE late VSS xn] \
  [list [col 12] P pfet_01v8 $W_CROSS_P s_b r_b VDD] \
  [list [col 12] N nfet_01v8 $W_CROSS_N s_b r_b xn] \
  [list [col 13] P pfet_01v8 $W_PRECHARGE clk r_b VDD] \
  [list [col 13] N nfet_01v8 $wt $tg $ta $tb] \
  [list [col 14] P pfet_01v8 $W_PRECHARGE clk xn VDD] \
  [list [col 14] N nfet_01v8 $wt $tg $tb $ta] \
  [list [col 15] N nfet_01v8_lvt $W_INPUT inn xn tail] \
]
# The clock track runs between r_b and s_b and the track beyond s_b stays empty, and the
# risers are placed mirror-wise about the centre, so s_b and r_b see the same neighbours.
set slice_tracks [dict create \
  C1 {xp 0 s_b 0 d1 0 d2 0 win 0 late 0 r_b 0 xn 0} \
  C2 {inp 0 inn 0 r_b 1 clk 2 s_b 3 d2 5 d1 6 win 6 late 7} \
  C3 {mid 0 tail 1 xp 2 d1 2 d2 2 win 2 late 2 xn 2 s_b 3 r_b 3} \
]
set slice_risers [list \
  xp [expr {[col 1]+$STRIP}] s_b [expr {[col 3]+$STRIP}] d1 [expr {[col 5]+$STRIP}] \
  d2 [expr {[col 6]+$STRIP}] win [expr {[col 9]-$STRIP}] late [expr {[col 10]-$STRIP}] \
  r_b [expr {[col 12]-$STRIP}] xn [expr {[col 14]-$STRIP}] \
]
set SLICE_W [expr {2*$MARGIN + 16*$COLUMN}]
set slice_extras [list [list C2 inp 0] [list C2 inn $SLICE_W]]
set SLICE [geometry 1 8 4 [expr {max($ww, $wt, $W_INPUT, $W_LATE, $W_CROSS_N, $W_DELAY_N)}] \
  [expr {max($W_CROSS_P, $W_PRECHARGE, $W_DELAY_P)}]]

# LINE STAGE
# Fingers no wider than a device row, on the 5 nm grid, so LVS merges them to the exact width.
proc fingers {w wmax} {
  for {set n [expr {int(ceil($w / $wmax - 1e-9))}]} {$n < 64} {incr n} {
    set f [expr {$w / $n * 200.0}]
    if {abs($f - round($f)) < 1e-6} { return $n }
  }
  error "no finger count for $w um"
}

# An inverter whose fingers abut at the strip pitch, so neighbouring fingers share a source
# or drain strip and their gate contacts are joined into one bar. The pull-downs sit under
# the last pull-ups, and the last finger is in column last.
set PITCH [expr {2*$STRIP}]
proc inverter {in out wp wn last wmax} {
  set np [fingers $wp $wmax]
  set nn [fingers $wn $wmax]
  set x0 [expr {[col $last] - ($np - 1) * $::PITCH}]
  set devices {}
  for {set i 0} {$i < $np} {incr i} {
    set pair [expr {$i % 2 ? [list $out VDD] : [list VDD $out]}]
    lappend devices [concat [list [expr {$x0 + $i * $::PITCH}] P pfet_01v8 [expr {$wp / $np}] $in] $pair 1]
  }
  for {set i [expr {$np - $nn}]} {$i < $np} {incr i} {
    set pair [expr {$i % 2 ? [list $out VSS] : [list VSS $out]}]
    lappend devices [concat [list [expr {$x0 + $i * $::PITCH}] N nfet_01v8_lvt [expr {$wn / $nn}] $in] $pair 1]
  }
  return $devices
}

# The mux and driver slots need seven gate tracks and the line slots one. The line slots put
# their spare tracks next to the supply rail, which brings their device rows 3.2 um closer to
# the sampling rows and shortens every tap riser; both plans have the same height.
set ROW_DEVICE 3.0
set LINE [geometry 2 7 2 $ROW_DEVICE $ROW_DEVICE]
set LINE_STAGE [geometry 9 1 1 $ROW_DEVICE $ROW_DEVICE]
set STAGE_LAST 15
set line_devices [inverter in out $W_LINE_P $W_LINE_N $STAGE_LAST $ROW_DEVICE]
set line_tracks [dict create C1 {out 0} C2 {in 0} C3 {out 0}]
set line_extras [list [list C1 out $SLICE_W] [list C3 out $SLICE_W] [list C2 in 0]]

# FLOORPLAN
# Row B, line row B, line row A and row A from the bottom. Line row A runs from the mux
# (slot 0) out to t4, line row B comes back to t8 beside the mux.
set HS [dict get $SLICE height]
set HL [dict get $LINE height]
set yB 0.0
set yLB $HS
set yLA [expr {$HS + $HL}]
set yA [expr {$HS + 2*$HL}]
set DRIVER_W 12.6

load tdc_core
addpath $CELL_DIR

# SAMPLING ROWS
# Row A holds dum0 and stages 0 to 3, row B holds stages 4 to 7 and dum8, t4 at the far end.
# dum8 draws no tap on its ground rail, because the kit cells of the mux stand on that rail
# and their tap cells serve it.
for {set p 0} {$p < 5} {incr p} {
  set stage [expr {$p - 1}]
  stack A$p [expr {$p*$SLICE_W}] $yA $SLICE_W [expr {($stage % 2) == 0}] 0 $SLICE \
    $slice_devices $slice_tracks $slice_risers $slice_extras
  set stageOf(A$p) $stage
  set stage [expr {8 - $p}]
  stack B$p [expr {$p*$SLICE_W}] $yB $SLICE_W [expr {($stage % 2) == 1}] 1 $SLICE \
    $slice_devices $slice_tracks $slice_risers $slice_extras [expr {$p > 0}]
  set stageOf(B$p) $stage
}

# LINE ROWS
for {set k 1} {$k < 5} {incr k} {
  stack LA$k [expr {$k*$SLICE_W}] $yLA $SLICE_W 0 1 $LINE_STAGE $line_devices $line_tracks {} $line_extras
  stack LB$k [expr {$k*$SLICE_W}] $yLB $SLICE_W 1 0 $LINE_STAGE $line_devices $line_tracks {} $line_extras
}

# MUX GATES
# Kit cells in line row B's first slot, on its ground rail. Their pins rise on second
# metal to third-metal tracks above the cells; nets for the mux devices go on up to the
# gate tracks of line row A.
set row_cells {tapvpwrvgnd_1 {} inv_1 x1 inv_1 x2 nor2_1 x3 nor2_1 x4 inv_1 x5 inv_1 x6 nand2_2 x7 inv_2 x8 tapvpwrvgnd_1 {}}
set width(tapvpwrvgnd_1) 0.46; set width(inv_1) 1.38; set width(inv_2) 1.38
set width(nor2_1) 1.38; set width(nand2_2) 2.3
set pins(inv_1) {A 0.445 Y 0.905}
set pins(inv_2) {A 0.23 Y 0.69}
set pins(nor2_1) {B 0.23 Y 0.69 A 1.15}
set pins(nand2_2) {B 0.695 A 1.615 Y 2.075}
set connect {
  x1 {A cal_en Y cal_b} x2 {A tdc_en Y en_b} x3 {A cal_en B en_b Y sel_div}
  x4 {A cal_b B en_b Y sel_ring} x5 {A sel_div Y sel_div_b} x6 {A sel_ring Y sel_ring_b}
  x7 {A t8 B cal_en Y ring_b} x8 {A ring_b Y ring_clk}
}
set x $MARGIN
foreach {type inst} $row_cells {
  getcell sky130_fd_sc_hd__$type child 0 0 parent [grid $x]um [grid $yLB]um
  if {$inst ne ""} {
    foreach {pin offset} $pins($type) {
      set net [dict get $connect $inst $pin]
      lappend pinsOf($net) [expr {$x + $offset}]
    }
  }
  set x [expr {$x + $width($type)}]
}
set cells_end $x
set pin_y [expr {$yLB + 1.19}]

# the cells' ground rail is line row B's, and their supply rail is strapped to the centre rail
set vpwr [expr {$yLB + 2.72}]
hwire metal1 $vpwr 0.15 $cells_end 0.24
rect metal1 0.15 $vpwr 0.45 [expr {$yLB + $HL}]

# third-metal tracks over the cells, one net per level
set level0 [expr {$yLB + 3.5}]
set levels {cal_en 0 cal_b 1 en_b 2 ring_b 2 sel_div 3 sel_ring 4}
set rise_y [expr {$level0 + 5*0.7 + 0.3}]
set rising {en_b sel_div sel_ring sel_div_b sel_ring_b t8}
foreach net [array names pinsOf] {
  set top [expr {$pin_y + 0.5}]
  if {[dict exists $levels $net]} {
    set ly [expr {$level0 + 0.7*[dict get $levels $net]}]
    set top [expr {$ly + 0.185}]
  }
  set first 1
  foreach px $pinsOf($net) {
    rect mcon [expr {$px-0.085}] [expr {$pin_y-0.085}] [expr {$px+0.085}] [expr {$pin_y+0.085}]
    via1 $px $pin_y
    set ptop $top
    if {$first && [lsearch $rising $net] >= 0} { set ptop [expr {$rise_y + 0.185}] }
    vwire metal2 $px $pin_y $ptop 0.13
    if {[dict exists $levels $net]} { via2 $px $ly }
    if {$first && [lsearch $rising $net] >= 0} {
      via2 $px $rise_y
      set riseX($net) $px
    }
    set first 0
  }
  if {[dict exists $levels $net]} {
    set xs [lsort -real $pinsOf($net)]
    hwire metal3 $ly [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}] 0.185
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
      if {$b - $a < 0.7} { rect metal2 $a [expr {$pin_y-0.13}] $b [expr {$ly+0.14}] }
    }
  }
}
tag cal_en metal3 [lindex [lsort -real $pinsOf(cal_en)] 0] [expr {$level0}]
tag tdc_en metal2 [lindex $pinsOf(tdc_en) 0] [expr {$pin_y + 0.4}]
tag ring_clk metal2 [lindex $pinsOf(ring_clk) 0] [expr {$pin_y + 0.4}]

# MUX DEVICES
# Line row A's first slot: input buffer, transmission gates, hold-down device and the
# output stage, which sits where every line stage sits.
set gp [expr {$W_GATE_P / 2.0}]
set bp [expr {$W_MB2_P / 4.0}]
set bn [expr {$W_MB2_N / 2.0}]
set mux_devices [list \
  [list [col 0] P pfet_01v8 $W_MB1_P div_clk VDD in_b] \
  [list [col 0] N nfet_01v8 $W_MB1_N div_clk VSS in_b] \
  [list [col 1] P pfet_01v8 $bp in_b VDD in_buf] \
  [list [col 1] N nfet_01v8 $bn in_b VSS in_buf] \
  [list [col 2] P pfet_01v8 $bp in_b in_buf VDD] \
  [list [col 2] N nfet_01v8 $bn in_b in_buf VSS] \
  [list [col 3] P pfet_01v8 $bp in_b VDD in_buf] \
  [list [col 4] P pfet_01v8 $bp in_b in_buf VDD] \
  [list [col 5] P pfet_01v8 $gp sel_div_b in_buf mx] \
  [list [col 6] P pfet_01v8 $gp sel_div_b mx in_buf] \
  [list [col 7] N nfet_01v8 $W_GATE_N sel_div in_buf mx] \
  [list [col 8] P pfet_01v8 $gp sel_ring_b t8 mx] \
  [list [col 9] P pfet_01v8 $gp sel_ring_b mx t8] \
  [list [col 10] N nfet_01v8 $W_GATE_N sel_ring t8 mx] \
  [list [col 11] N nfet_01v8 $W_HOLD en_b mx VSS] \
]
set mux_devices [concat $mux_devices [inverter mx out $W_OUT_P $W_OUT_N $STAGE_LAST $ROW_DEVICE]]
set mux_tracks [dict create \
  C1 {in_buf 0 t8 0 out 0 in_b 1 mx 1} \
  C2 {div_clk 0 mx 0 in_b 1 sel_div_b 2 sel_div 3 sel_ring_b 4 sel_ring 5 en_b 6} \
  C3 {in_b 0 in_buf 0 t8 0 out 0 mx 1} \
]
set mux_risers [list in_b [expr {[col 0]+$STRIP}] in_buf [expr {[col 1]+$STRIP}] \
  t8 $riseX(t8) mx [expr {[col 11]+$STRIP}]]
set mux_extras [list [list C1 out $SLICE_W] [list C3 out $SLICE_W] [list C2 div_clk 0]]
foreach net {en_b sel_div sel_ring sel_div_b sel_ring_b} {
  lappend mux_extras [list C2 $net $riseX($net)]
}
stack LA0 0 $yLA $SLICE_W 0 1 $LINE $mux_devices $mux_tracks $mux_risers $mux_extras
stack LB0 0 $yLB $SLICE_W 1 0 $LINE {} {} {} {} 0
tag div_clk metal2 0.0 $trackY(LA0,C2,div_clk)

foreach net {en_b sel_div sel_ring sel_div_b sel_ring_b} {
  vwire metal3 $riseX($net) [expr {$rise_y - 0.185}] [expr {$trackY(LA0,C2,$net) + 0.185}]
  via2 $riseX($net) $trackY(LA0,C2,$net)
}

# t8 returns from the boundary on line row B's output track to the ring gate and NAND
set t8_track $trackY(LB1,C1,out)
vwire metal3 $riseX(t8) [expr {$rise_y - 0.185}] $trackY(LA0,C1,t8)
via2 $riseX(t8) $t8_track
hwire metal2 $t8_track [expr {$riseX(t8) - 0.2}] $SLICE_W

# CLOCK DRIVERS
# Even driver in line row A, odd driver in line row B, outputs on third-metal trunks.
# Pull-ups in every column and pull-downs in the first ones. From 8 to 24 um the pull-up
# takes at most eight columns, which the driver slot holds.
proc driver {wp wn} {
  set np [fingers $wp $::ROW_DEVICE]
  set nn [fingers $wn $::ROW_DEVICE]
  if {$np > 8 || $nn > $np} { error "driver $wp/$wn um does not fit its slot" }
  set devices {}
  for {set i 0} {$i < $np} {incr i} {
    set pair [expr {$i % 2 ? {out VDD} : {VDD out}}]
    lappend devices [concat [list [col $i] P pfet_01v8 [expr {$wp / $np}] ck_in] $pair 1]
    if {$i < $nn} {
      lappend devices [concat [list [col $i] N nfet_01v8 [expr {$wn / $nn}] ck_in] [string map {VDD VSS} $pair] 1]
    }
  }
  return $devices
}
set even_devices [driver $W_EVEN_P $W_EVEN_N]
set odd_devices [driver $W_ODD_P $W_ODD_N]
set CK_X 9.6
set TRUNK_EVEN 10.6
set TRUNK_ODD 12.2
set driver_tracks [dict create C1 {out 0} C2 {ck_in 0} C3 {out 0}]
set xd [expr {5*$SLICE_W}]
stack LA5 $xd $yLA $DRIVER_W 0 1 $LINE $even_devices $driver_tracks {} \
  [list [list C1 out $TRUNK_EVEN] [list C3 out $TRUNK_EVEN] [list C2 ck_in $CK_X]]
stack LB5 $xd $yLB $DRIVER_W 0 0 $LINE $odd_devices $driver_tracks {} \
  [list [list C1 out $TRUNK_ODD] [list C3 out $TRUNK_ODD] [list C2 ck_in $CK_X]]
set ck [expr {$xd + $CK_X}]
vwire metal3 $ck [expr {$trackY(LB5,C2,ck_in) - 0.185}] [expr {$trackY(LA5,C2,ck_in) + 0.185}]
via2 $ck $trackY(LA5,C2,ck_in)
via2 $ck $trackY(LB5,C2,ck_in)
tag ck_in metal3 $ck [expr {$yLB + $HL}]

# CLOCK SPINES
# Each row carries both spines, one spine offset above and one below the clock track, so
# the two clocks see the same wire and five stages each.
set trunkX(clk_even) [expr {$xd + $TRUNK_EVEN}]
set trunkX(clk_odd) [expr {$xd + $TRUNK_ODD}]
set spine_start [expr {0.5*$SLICE_W - 0.2}]
set spine_end [expr {max($trunkX(clk_even), $trunkX(clk_odd)) + 0.2}]
foreach row {A B} {
  set yclk $trackY(${row}0,C2,clk)
  set sign [expr {$row eq "A" ? 1 : -1}]
  set spineY($row,clk_even) [expr {$yclk + $sign*$SPINE_OFFSET}]
  set spineY($row,clk_odd) [expr {$yclk - $sign*$SPINE_OFFSET}]
  foreach net {clk_even clk_odd} {
    hwire metal4 $spineY($row,$net) $spine_start $spine_end 0.2
    via3 $trunkX($net) $spineY($row,$net)
  }
  for {set p 0} {$p < 5} {incr p} {
    set net [expr {$stageOf($row$p) % 2 ? "clk_odd" : "clk_even"}]
    set x [expr {($p + 0.5)*$SLICE_W}]
    set y $trackY($row$p,C2,clk)
    via2 $x $y
    vwire metal3 $x $y $spineY($row,$net)
    via3 $x $spineY($row,$net)
  }
}
foreach net {clk_even clk_odd} row {LA5 LB5} {
  set x $trunkX($net)
  vwire metal3 $x $spineY(B,$net) $spineY(A,$net)
  via2 $x $trackY($row,C1,out)
  via2 $x $trackY($row,C3,out)
  tag $net metal3 $x [expr {$yLB + $HL}] 0
}

# TAPS
# Tap K sits on a slot boundary, and its riser joins the stage output tracks, the next
# stage's gate track and the sampling inputs of the row beside the line.
proc tap {name x points} {
  set ys [lsort -real $points]
  vwire metal3 $x [expr {[lindex $ys 0] - 0.185}] [expr {[lindex $ys end] + 0.185}]
  foreach y $points { via2 $x $y }
  tag $name metal3 $x [lindex $points 0] 0
}
for {set k 0} {$k < 4} {incr k} {
  set x [expr {($k+1)*$SLICE_W}]
  tap t$k $x [list $trackY(LA$k,C1,out) $trackY(LA$k,C3,out) \
    $trackY(LA[expr {$k+1}],C2,in) $trackY(A[expr {$k+1}],C2,inp)]
}
tap t4 [expr {5*$SLICE_W}] [list $trackY(LA4,C1,out) $trackY(LA4,C3,out) \
  $trackY(LB4,C2,in) $trackY(A4,C2,inp) $trackY(B4,C2,inp)]
for {set k 5} {$k < 9} {incr k} {
  set slot [expr {9 - $k}]
  set x [expr {$slot*$SLICE_W}]
  set points [list $trackY(LB$slot,C1,out) $trackY(LB$slot,C3,out) $trackY(B$slot,C2,inp)]
  if {$k < 8} { lappend points $trackY(LB[expr {$slot-1}],C2,in) }
  tap t$k $x $points
}

# DUMMY INPUTS
# dum0 and dum8 hold their outer input at VSS through a first-metal strap to the ground rail.
foreach row {A B} {
  set y $trackY(${row}0,C2,inp)
  via1 0.28 $y
  rect metal1 0.15 $y 0.41 $railY(${row}0,VSS)
  rect metal2 0.08 [expr {$y-0.13}] 0.6 [expr {$y+0.13}]
}

# SUPPLY STRAPS
# Third-metal straps at the left edge join the three supply rails and the two ground rails.
set rails_vdd [list $railY(A0,VDD) $railY(LA1,VDD) $railY(B0,VDD)]
set rails_vss [list $railY(A0,VSS) $railY(B0,VSS)]
foreach {net x ys} [list VDD -0.8 $rails_vdd VSS -1.8 $rails_vss] {
  set ys [lsort -real $ys]
  vwire metal3 $x [expr {[lindex $ys 0]-0.3}] [expr {[lindex $ys end]+0.3}]
  foreach y $ys {
    hwire metal1 $y [expr {$x-0.3}] 0 0.24
    via1 $x $y
    via2 $x $y
  }
  tag $net metal3 $x [lindex $ys 0]
}

# OUTPUTS
for {set p 0} {$p < 5} {incr p} {
  foreach row {A B} {
    set stage $stageOf($row$p)
    if {$stage < 0 || $stage > 7} continue
    foreach net {s_b r_b} {
      tag ${net}$stage metal3 $riserX($row$p,$net) $trackY($row$p,C2,$net)
    }
  }
}

# PORT ORDER
set order {div_clk cal_en tdc_en ck_in ring_clk}
for {set k 0} {$k < 8} {incr k} { lappend order s_b$k r_b$k }
lappend order VDD VSS
set index 1
foreach name $order {
  if {[catch {port $name index $index}]} { puts "no port $name" }
  incr index
}

select top cell
puts [format "tdc_core: %.2f x %.2f um" [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
file mkdir build/gds
gds write build/gds/tdc_core.gds
quit -noprompt
