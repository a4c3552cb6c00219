set projroot [pwd]
set outdir [file join $projroot build layout]
file mkdir $outdir

# device geometry relative to the device cell's centre (um). This is what the kit's
# generators draw for the parameters below, read once from the generated cells; pass 1 stops
# if a device differs from it, since every stub and track is placed from this table.
# Geometry: S/D columns {x ybottom ytop}, gate contact pads
# {x1 y1 x2 y2} one per finger, left side of the guard ring (metal1) {x1 y1 x2 y2}
set G(PIN,cols) {{-11.45 -5.18 4.82} {-9.16 -5.18 4.82} {-6.87 -5.18 4.82} {-4.58 -5.18 4.82} {-2.29 -5.18 4.82} {0 -5.18 4.82} {2.29 -5.18 4.82} {4.58 -5.18 4.82} {6.87 -5.18 4.82} {9.16 -5.18 4.82} {11.45 -5.18 4.82}}
set G(PIN,gates) {{-11.285 5.025 -9.325 5.255} {-8.995 5.025 -7.035 5.255} {-6.705 5.025 -4.745 5.255} {-4.415 5.025 -2.455 5.255} {-2.125 5.025 -0.165 5.255} {0.165 5.025 2.125 5.255} {2.455 5.025 4.415 5.255} {4.745 5.025 6.705 5.255} {7.035 5.025 8.995 5.255} {9.325 5.025 11.285 5.255}}
set G(PIN,ringL) {-12.135 -5.63 -11.905 5.63}
set G(PB12,cols) {{-25.74 -4.18 3.82} {-21.45 -4.18 3.82} {-17.16 -4.18 3.82} {-12.87 -4.18 3.82} {-8.58 -4.18 3.82} {-4.29 -4.18 3.82} {0 -4.18 3.82} {4.29 -4.18 3.82} {8.58 -4.18 3.82} {12.87 -4.18 3.82} {17.16 -4.18 3.82} {21.45 -4.18 3.82} {25.74 -4.18 3.82}}
set G(PB12,gates) {{-25.575 4.025 -21.615 4.255} {-21.285 4.025 -17.325 4.255} {-16.995 4.025 -13.035 4.255} {-12.705 4.025 -8.745 4.255} {-8.415 4.025 -4.455 4.255} {-4.125 4.025 -0.165 4.255} {0.165 4.025 4.125 4.255} {4.455 4.025 8.415 4.255} {8.745 4.025 12.705 4.255} {13.035 4.025 16.995 4.255} {17.325 4.025 21.285 4.255} {21.615 4.025 25.575 4.255}}
set G(PB12,ringL) {-26.425 -4.63 -26.195 4.63}
set G(PB1,cols) {{-2.145 -4.18 3.82} {2.145 -4.18 3.82}}
set G(PB1,gates) {{-1.98 4.025 1.98 4.255}}
set G(PB1,ringL) {-2.83 -4.63 -2.6 4.63}
set G(NS,cols) {{-8.145 -4.155 3.845} {8.145 -4.155 3.845}}
set G(NS,gates) {{-7.98 4.005 7.98 4.235}}
set G(NS,ringL) {-8.83 -4.605 -8.6 4.605}
set G(ML2,cols) {{-14.29 -3.655 3.345} {0 -3.655 3.345} {14.29 -3.655 3.345}}
set G(ML2,gates) {{-14.125 3.505 -0.165 3.735} {0.165 3.505 14.125 3.735}}
set G(ML2,ringL) {-14.975 -4.105 -14.745 4.105}
# poly resistor: lower end as a column, upper end as a gate pad
set G(RZ,cols) {{0 -3.8 -1.695}}
set G(RZ,gates) {{-0.125 1.695 0.125 3.8}}
set G(RZ,ringL) {-0.855 -4.37 -0.625 4.37}
set G(XMN,cols) {{-0.64 -2.655 2.345} {0 -2.655 2.345} {0.64 -2.655 2.345}}
set G(XMN,gates) {{-0.475 2.505 -0.165 2.735} {0.165 2.505 0.475 2.735}}
set G(XMN,ringL) {-1.325 -3.105 -1.095 3.105}
set G(XMP,cols) {{-1.28 -2.68 2.32} {-0.64 -2.68 2.32} {0 -2.68 2.32} {0.64 -2.68 2.32} {1.28 -2.68 2.32}}
set G(XMP,gates) {{-1.115 2.525 -0.805 2.755} {-0.475 2.525 -0.165 2.755} {0.165 2.525 0.475 2.755} {0.805 2.525 1.115 2.755}}
set G(XMP,ringL) {-1.965 -3.13 -1.735 3.13}
set G(NREP,cols) {{-0.64 -1.155 0.845} {0 -1.155 0.845} {0.64 -1.155 0.845}}
set G(NREP,gates) {{-0.475 1.005 -0.165 1.235} {0.165 1.005 0.475 1.235}}
set G(NREP,ringL) {-1.325 -1.605 -1.095 1.605}
set G(XMFN,cols) {{-0.32 -0.655 0.345} {0.32 -0.655 0.345}}
set G(XMFN,gates) {{-0.155 0.505 0.155 0.735}}
set G(XMFN,ringL) {-1.005 -1.105 -0.775 1.105}
set G(PREP,cols) {{-0.32 -2.18 1.82} {0.32 -2.18 1.82}}
set G(PREP,gates) {{-0.155 2.025 0.155 2.255}}
set G(PREP,ringL) {-1.005 -2.63 -0.775 2.63}
set G(FP,cols) {{-0.32 -1.18 0.82} {0.32 -1.18 0.82}}
set G(FP,gates) {{-0.155 1.025 0.155 1.255}}
set G(FP,ringL) {-1.005 -1.63 -0.775 1.63}
set G(LP,cols) {{-0.22 -0.68 0.32} {0.22 -0.68 0.32}}
set G(LP,gates) {{-0.145 0.525 0.145 0.755}}
set G(LP,ringL) {-0.905 -1.13 -0.675 1.13}
set G(LN,cols) {{-0.22 -0.655 0.345} {0.22 -0.655 0.345}}
set G(LN,gates) {{-0.145 0.505 0.145 0.735}}
set G(LN,ringL) {-0.905 -1.105 -0.675 1.105}
set G(LN5,cols) {{-0.22 -0.405 0.095} {0.22 -0.405 0.095}}
set G(LN5,gates) {{-0.145 0.255 0.145 0.485}}
set G(LN5,ringL) {-0.905 -0.855 -0.675 0.855}
set G(HEAD,cols) {{-0.22 -5.18 4.82} {0.22 -5.18 4.82}}
set G(HEAD,gates) {{-0.145 5.025 0.145 5.255}}
set G(HEAD,ringL) {-0.905 -5.63 -0.675 5.63}

# generator and parameters of each device type (the sizes of cells/ota.spice)
array set GEN {
  PIN  {pfet_01v8_lvt {w 10 l 2 nf 10}}
  PB12 {pfet_01v8 {w 8 l 4 nf 12}}
  PB1  {pfet_01v8 {w 8 l 4 nf 1}}
  NS   {nfet_01v8_lvt {w 8 l 16 nf 1}}
  ML2  {nfet_01v8_lvt {w 7 l 14 nf 2}}
  RZ   {res_high_po_0p35 {l 3.5 guard 1 viagl 100}}
  XMN  {nfet_01v8_lvt {w 5 l 0.35 nf 2}}
  XMP  {pfet_01v8_lvt {w 5 l 0.35 nf 4}}
  NREP {nfet_01v8_lvt {w 2 l 0.35 nf 2}}
  XMFN {nfet_01v8_lvt {w 1 l 0.35 nf 1}}
  PREP {pfet_01v8_lvt {w 4 l 0.35 nf 1}}
  FP   {pfet_01v8_lvt {w 2 l 0.35 nf 1}}
  LP   {pfet_01v8 {w 1 l 0.15 nf 1}}
  LN   {nfet_01v8 {w 1 l 0.15 nf 1}}
  LN5  {nfet_01v8 {w 0.5 l 0.15 nf 1}}
  HEAD {pfet_01v8 {w 10 l 0.15 nf 1}}
}
# gate contacts on top only; guard ring with metal1 on its left side only
set COMMON {topc 1 botc 0 guard 1 viagl 100 viagr 0 viagt 0 viagb 0}

# rows, bottom to top: name, gap between devices, then per device:
#   instance type {net of each S/D column, left to right} {net of each gate finger} ring-net
# Multi-finger devices: a column shared by two fingers carries one schematic device
# (two half-width fingers); xm1*/xm2* are 2 fingers of w=10 each per device.
# xmhead is drawn as two single-finger halves, since the generator staggers the gate contacts
# of a multi-finger device at l = 0.15 and a bottom contact has no way out between the columns.
set ROWS {
  N1 1.4 {
    xmbot  NS {vssa gaten} {nbias} vssa
    xmnb   NS {vssa nbias} {nbias} vssa
    xmrefp NS {vssa vbp}   {nbias} vssa
  }
  N2 1.4 {
    xm34a ML2 {x1 vssa gaten} {x1 x1} vssa
    xm34b ML2 {gaten vssa x1} {x1 x1} vssa
  }
  N3 1.4 {
    xmnrep   NREP {vssa xn vbn} {xn vbn} vssa
    xmfn     XMFN {gaten gatep} {vbn} vssa
    xmn      XMN  {vssa out vssa} {gaten gaten} vssa
    xmeninvn LN5  {enb vssa} {en} vssa
    xmholdn1 LN   {hold holdn} {en} vssa
    xmholdn2 LN   {holdn vssa} {rstb} vssa
    xmrunn   LN5  {run vssa} {hold} vssa
    xmoffnb  LN   {nbias vssa} {enb} vssa
    xmoffn   LN   {gaten vssa} {hold} vssa
    xmoffvn  LN   {vbn vssa} {hold} vssa
    xmfcut   LN   {gaten fpd} {run} vssa
    xrz      RZ   {out} {cz} vssa
    xmeninvp LP   {enb vdda} {en} vdda
    xmholdp1 LP   {hold vdda} {en} vdda
    xmholdp2 LP   {hold vdda} {rstb} vdda
    xmrunp   LP   {run vdda} {hold} vdda
    xmoffb   LP   {ib vdda} {en} vdda
    xmoffp   LP   {gatep vdda} {run} vdda
    xmoffvp  LP   {vbp vdda} {run} vdda
  }
  P2a 1.5 {
    xpair_a PIN {tail tail x1 tail gaten tail gaten tail x1 tail tail}
                {tail inn inn inp inp inp inp inn inn tail} tail
    xmprep   PREP {vdda xp} {xp} vdda
    xmfprep  PREP {xp vbp} {vbp} xp
  }
  P2b 1.5 {
    xpair_b PIN {tail tail gaten tail x1 tail x1 tail gaten tail tail}
                {tail inp inp inn inn inn inn inp inp tail} tail
    xmfp     FP   {gatep fpd} {vbp} gatep
    xmp      XMP  {ps out ps out ps} {gatep gatep gatep gatep} vdda
    xmhead_a HEAD {ps vdda} {hold} vdda
    xmhead_b HEAD {vdda ps} {hold} vdda
  }
  P3 1.5 {
    xmbias PB12 {gatep vdda tail vdda tail vdda ib vdda tail vdda tail vdda vbn}
                {ib ib ib ib ib ib ib ib ib ib ib ib} vdda
    xmrefnb PB1 {nbias vdda} {ib} vdda
  }
}
# gap between two devices of the types below (no n-well); otherwise the row's gap
set NTYPES {NS ML2 NREP XMFN XMN LN LN5 RZ}
set NGAP 0.9
# pins on the left edge: net, channel, zone (G: gate tracks, SD: column tracks)
set PINS {inn 4 G  inp 5 G  ib 6 G  en 3 G  rstb 3 G  out 2 SD}
# nets with a trunk even if they reach one channel only
set FORCETRUNK {gaten out}
# the Miller capacitor: its bottom plate (cz) on the resistor's cz track (channel 3, gate side)
set CZCH 3
# trunk order, left to right (nets that need none are skipped)
set TRUNKORDER {inn inp tail x1 ib nbias vbn vbp xn xp enb en rstb hold run gatep gaten fpd out cz}

set PITCH 0.46       ;# track pitch in a channel (metal2 0.26 wide, 0.2 apart)
set MARGIN 0.45      ;# first/last track to the row edge
set X0 3.0           ;# left edge of the device rows
set RAILH 2.0        ;# height of the vdda/vssa rails
set TPITCH 0.46      ;# trunk pitch (metal1 0.26 wide, 0.2 apart)

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
  box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
  paint $layer
}
# via1 with metal1 longer vertically and metal2 longer horizontally (via.5a, met2.5)
proc V1 {x y} {
  R metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  R metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via2 (metal2 to metal3), metal2 longer horizontally, no taller than a track pad
proc V2 {x y} {
  R metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
  R metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# metal1 stub 0.23 wide from y1 to y2 at x
proc M1V {x y1 y2} {
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  R metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

cellname rename (UNNAMED) ota
units microns
snap internal
drc off

# pass 1: generate every device, far below, and read its size
set rowlist {}
set xgen 0
foreach {rname gap devs} $ROWS {
  lappend rowlist $rname
  set RGAP($rname) $gap
  set RDEV($rname) {}
  foreach {inst type cols gates ring} $devs {
    lassign $GEN($type) gen params
    box values $xgen -2000 $xgen -2000
    set xgen [expr {$xgen + 100}]
    if {$type eq "RZ"} {
      eval [list magic::gencell sky130::sky130_fd_pr__$gen $inst] $params
    } else {
      eval [list magic::gencell sky130::sky130_fd_pr__$gen $inst] $params $COMMON
    }
    select cell $inst
    lassign [select bbox] bx1 by1 bx2 by2
    set W($inst) [expr {$bx2 - $bx1}]
    set H($inst) [expr {$by2 - $by1}]
    set TYPE($inst) $type
    set COLS($inst) $cols
    set GATES($inst) $gates
    set RING($inst) $ring
    # the table above must describe what the generator drew: check the ring's place
    if {1} {
      set d [expr {abs($W($inst) / 2.0 + [lindex $G($type,ringL) 0])}]
      if {$d > 0.2} { error "$inst: the generator's $type differs from the geometry table ($d um)" }
    }
    if {[llength $cols] != [llength $G($type,cols)] || [llength $gates] != [llength $G($type,gates)]} {
      error "$inst: net lists do not fit the device's columns/fingers"
    }
    lappend RDEV($rname) $inst
  }
}
set nrows [llength $rowlist]

# channels: channel k lies below row k; channel nrows above the last row
proc uniq {l} { set o {}; foreach e $l { if {[lsearch -exact $o $e] < 0} { lappend o $e } }; return $o }
for {set k 0} {$k <= $nrows} {incr k} {
  set g {}; set sd {}
  if {$k > 0} {
    foreach inst $RDEV([lindex $rowlist [expr {$k-1}]]) { foreach n $GATES($inst) { lappend g $n } }
  }
  if {$k < $nrows} {
    foreach inst $RDEV([lindex $rowlist $k]) {
      foreach n $COLS($inst) { lappend sd $n }
      if {$RING($inst) ne "-"} { lappend sd $RING($inst) }
    }
  }
  set g [uniq $g]; set sd [uniq $sd]
  if {$k == 0} { set sd [lsearch -all -inline -not -exact $sd vssa] }
  set CH($k,G) $g
  set CH($k,SD) $sd
}

# vertical placement
set y $RAILH
for {set k 0} {$k <= $nrows} {incr k} {
  # one net on both sides of the channel may take a single track between the two zones:
  # the top gate track is then also the bottom column track
  set shared ""
  foreach n $CH($k,G) { if {$n in $CH($k,SD)} { set shared $n; break } }
  if {$shared ne ""} {
    set CH($k,G) [concat [lsearch -all -inline -not -exact $CH($k,G) $shared] [list $shared]]
    set CH($k,SD) [concat [list $shared] [lsearch -all -inline -not -exact $CH($k,SD) $shared]]
  }
  set i 0
  foreach z {G SD} {
    foreach n $CH($k,$z) {
      if {$z eq "SD" && $n eq $shared} { incr i -1 }
      set TY($k,$z,$n) [expr {$y + $MARGIN + $i * $PITCH}]
      set TX($k,$z,$n) {}
      incr i
    }
  }
  if {$i > 0} { set y [expr {$y + 2 * $MARGIN + ($i - 1) * $PITCH}] } else { set y [expr {$y + 1.0}] }
  if {$k < $nrows} {
    set rname [lindex $rowlist $k]
    set hmax 0
    foreach inst $RDEV($rname) { if {$H($inst) > $hmax} { set hmax $H($inst) } }
    set RY($rname) [r5 $y]
    set y [expr {$y + $hmax}]
  }
}
set YTOPRAIL [r5 $y]

# horizontal placement, move devices
set XRIGHT 0
foreach rname $rowlist {
  set x $X0
  set prev ""
  foreach inst $RDEV($rname) {
    if {$prev ne ""} {
      if {$TYPE($prev) in $NTYPES && $TYPE($inst) in $NTYPES} {
        set x [expr {$x + $NGAP}]
      } else {
        set x [expr {$x + $RGAP($rname)}]
      }
    }
    set prev $inst
    select cell $inst
    box values {*}[select bbox]
    move to [r5 $x] $RY($rname)
    lassign [select bbox] bx1 by1 bx2 by2
    set OX($inst) [expr {($bx1 + $bx2) / 2.0}]
    set OY($inst) [expr {($by1 + $by2) / 2.0}]
    set x [expr {$x + $W($inst)}]
  }
  set xe $x
  if {$xe > $XRIGHT} { set XRIGHT $xe }
}
select clear

# stubs from the devices to the channel tracks
proc track {k z n} {
  upvar #0 TY TY
  if {![info exists TY($k,$z,$n)]} { error "no track for $n in channel $k $z" }
  return $TY($k,$z,$n)
}
set k 0
foreach rname $rowlist {
  foreach inst $RDEV($rname) {
    set t $TYPE($inst)
    set ox $OX($inst); set oy $OY($inst)
    # source/drain columns, down
    foreach n $COLS($inst) c $G($t,cols) {
      lassign $c cx cyb cyt
      set x [expr {$ox + $cx}]
      set yb [expr {$oy + $cyb}]
      if {$k == 0 && $n eq "vssa"} {
        M1V $x 1.0 [expr {$yb + 0.1}]
        V1 $x 1.0
        continue
      }
      set ty [track $k SD $n]
      M1V $x [expr {$ty - 0.13}] [expr {$yb + 0.1}]
      V1 $x $ty
      lappend TX($k,SD,$n) $x
    }
    # guard ring (left side), down
    lassign $G($t,ringL) rx1 ry1 rx2 ry2
    set n $RING($inst)
    if {$n ne "-"} {
      set x [expr {$ox + ($rx1 + $rx2) / 2.0}]
      set yb [expr {$oy + $ry1}]
    }
    if {$n eq "-"} {
      # no metal on this ring (the resistor's p-tap ring, on the substrate)
    } elseif {$k == 0 && $n eq "vssa"} {
      M1V $x 1.0 [expr {$yb + 0.1}]
      V1 $x 1.0
    } else {
      set ty [track $k SD $n]
      M1V $x [expr {$ty - 0.13}] [expr {$yb + 0.1}]
      V1 $x $ty
      lappend TX($k,SD,$n) $x
    }
    # gates: strap each run of fingers on one net, one stub up from its middle
    set pads $G($t,gates)
    set nf [llength $pads]
    set i 0
    while {$i < $nf} {
      set n [lindex $GATES($inst) $i]
      set j $i
      while {$j + 1 < $nf && [lindex $GATES($inst) [expr {$j+1}]] eq $n} { incr j }
      lassign [lindex $pads $i] px1 py1 px2 py2
      lassign [lindex $pads $j] qx1 qy1 qx2 qy2
      R metal1 [expr {$ox + $px1}] [expr {$oy + $py1}] [expr {$ox + $qx2}] [expr {$oy + $py2}]
      set x [expr {$ox + ($px1 + $qx2) / 2.0}]
      set ty [track [expr {$k + 1}] G $n]
      M1V $x [expr {$oy + $py1}] [expr {$ty + 0.13}]
      V1 $x $ty
      lappend TX([expr {$k+1}],G,$n) $x
      set i [expr {$j + 1}]
    }
  }
  incr k
}

# trunks: nets in more than one channel slot
foreach key [array names TX] {
  lassign [split $key ,] k z n
  lappend SLOTS($n) [list $k $z]
}
set trunks {}
foreach n $TRUNKORDER {
  if {$n in {vdda vssa}} continue
  if {![info exists SLOTS($n)]} continue
  if {[llength $SLOTS($n)] > 1 || $n in $FORCETRUNK} { lappend trunks $n }
}
foreach n [array names SLOTS] {
  if {$n ni {vdda vssa} && [llength $SLOTS($n)] > 1 && $n ni $trunks} { error "net $n needs a trunk: add it to TRUNKORDER" }
}
set XT0 [expr {$XRIGHT + 1.2}]
set i 0
foreach n $trunks {
  set TRX($n) [r5 [expr {$XT0 + $i * $TPITCH}]]
  set TRY($n) {}
  incr i
}
set XTEND [expr {$XT0 + ($i - 1) * $TPITCH}]

# pins on the left edge
foreach {n k z} $PINS {
  lappend TX($k,$z,$n) 0.13
  set PINY($n) [track $k $z $n]
}

# Miller capacitor over the free area right of the input pair (rows P2a, P2b)
# xcc1: top plate (metal4) gaten, bottom plate (metal3) cz. Plate geometry of the kit's
# 30 x 30 cell about its centre: metal3 +-15.93 x +-15.2, capm -15.73..14.27 x +-15,
# metal4 of the top plate -15.535..14.075.
set ycz $TY($CZCH,G,cz)
set xfree 0
foreach rname {P2a P2b} {
  foreach inst $RDEV($rname) {
    set e [expr {$OX($inst) + $W($inst) / 2.0}]
    if {$e > $xfree} { set xfree $e }
  }
}
set XM [r5 [expr {$xfree + 3.0 + 15.93}]]
set YM [r5 [expr {$ycz + 1.0 + 15.2}]]
box values $XM $YM $XM $YM
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc1 w 30 l 30
select cell xcc1
box values {*}[select bbox]
lassign [select bbox] cx1 cy1 cx2 cy2
move to [r5 [expr {$XM - ($cx2 - $cx1) / 2.0}]] [r5 [expr {$YM - ($cy2 - $cy1) / 2.0}]]
lassign [select bbox] cx1 cy1 cx2 cy2
set XM [expr {($cx1 + $cx2) / 2.0}]
set YM [expr {($cy1 + $cy2) / 2.0}]
select clear
# cz: via2 on the cz track, metal3 tab up to the bottom plate
set xv [expr {$XM - 12.0}]
lappend TX($CZCH,G,cz) $xv
V2 $xv $ycz
R metal3 [expr {$xv - 0.4}] [expr {$ycz - 0.3}] [expr {$xv + 0.4}] [expr {$YM - 15.1}]
# gaten: a gaten track that passes left of the plate, within its height
set yg ""
foreach key [list 4,SD,gaten 3,SD,gaten 5,SD,gaten] {
  if {![info exists TY($key)]} continue
  set y $TY($key)
  set xs [lsort -real $TX($key)]
  if {$y > $YM - 13.0 && $y < $YM + 13.0 && [lindex $xs 0] < $XM - 19.0} { set yg $y; break }
}
if {$yg eq ""} { error "no gaten track reaches the capacitor" }
set xg [expr {$XM - 15.93 - 1.6}]
V2 $xg $yg
R metal3 [expr {$xg - 0.4}] [expr {$yg - 0.4}] [expr {$xg + 0.4}] [expr {$yg + 0.4}]
R via3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
R metal4 [expr {$xg - 0.4}] [expr {$yg - 0.4}] [expr {$XM - 15.3}] [expr {$yg + 0.4}]

# supply trunk at the left edge
set XSUP 1.3
# draw the tracks
foreach key [array names TX] {
  lassign [split $key ,] k z n
  set ty $TY($key)
  set xs $TX($key)
  if {$n in {vdda vssa}} {
    lappend xs $XSUP
    V1 $XSUP $ty
    lappend SUPY($n) $ty
  } elseif {[info exists TRX($n)]} {
    lappend xs $TRX($n)
    V1 $TRX($n) $ty
    lappend TRY($n) $ty
  }
  set xs [lsort -real $xs]
  R metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$ty - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$ty + 0.13}]
  set TXMAX($key) [lindex $xs end]
}

# trunks
foreach n $trunks {
  set ys [lsort -real $TRY($n)]
  R metal1 [expr {$TRX($n) - 0.13}] [expr {[lindex $ys 0] - 0.13}] [expr {$TRX($n) + 0.13}] [expr {[lindex $ys end] + 0.13}]
}

# rails and supply trunk
set XCELL [r5 [expr {$XTEND + 1.0}]]
if {$cx2 + 0.5 > $XCELL} { set XCELL [r5 [expr {$cx2 + 0.5}]] }
set YTOP [expr {$YTOPRAIL + $RAILH}]
set CELLTOP $YTOP
if {$cy2 + 0.5 > $CELLTOP} { error "MIM above the top rail" }
foreach {ya yb} [list 0 $RAILH $YTOPRAIL $YTOP] {
  R metal1 0 $ya $XCELL $yb
  R metal2 0 $ya $XCELL $yb
  R via1 0.2 [expr {$ya + 0.2}] [expr {$XCELL - 0.2}] [expr {$yb - 0.2}]
}
set vssmax [lindex [lsort -real $SUPY(vssa)] end]
set vddmin [lindex [lsort -real $SUPY(vdda)] 0]
R metal1 [expr {$XSUP - 0.9}] 0 [expr {$XSUP + 0.9}] [expr {$vssmax + 0.3}]
R metal1 [expr {$XSUP - 0.9}] [expr {$vddmin - 0.3}] [expr {$XSUP + 0.9}] $YTOP

# labels and ports
proc pin {name layer x1 y1 x2 y2} {
  box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
  label $name c $layer
}
foreach n {inn inp ib en rstb out} {
  set y $PINY($n)
  R metal2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
  pin $n metal2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
}
pin vssa metal2 0 0 $XCELL $RAILH
pin vdda metal2 0 $YTOPRAIL $XCELL $YTOP
set idx 1
foreach n {inp inn out ib en rstb vdda vssa} {
  select clear
  findlabel $n
  port make $idx
  incr idx
}
select clear
puts "ota: [r5 $XCELL] x [r5 $YTOP] um, trunks: $trunks"

cd $outdir
writeall force
quit -noprompt
