source [file join [file dirname [info script]] integ_common.tcl]

drc off
file mkdir build/layout
cd build/layout
load integ1 -force

# channels: clock trunks under the switches, signal trunks between the switches and the array
set y 1.0
foreach net {p2b p1eb rstb rst p2 p1e p2nb p2n p2pb p2p p1b p1} {
    trunk $net $y
    set y [expr {$y + $trunk_pitch}]
}
set y 21.5
foreach net {vssa vdda vin vrefp vrefn drive vcm out vgnd sum inn plate ib en} {
    trunk $net $y
    set y [expr {$y + $trunk_pitch}]
}
set ysignal_top [expr {$y - $trunk_pitch}]

# op-amp 1
lassign [place_ota 1.0 [expr {$ysignal_top + 1.7}] 0 \
    {inp vgnd inn inn out out ib ib en en rstb rstb vdda vdda vssa vssa}] ota_right column

# cs1 spread through ci1 about the array centre
set plan {
    {i i drive i i}
    {drive i i i i}
    {i i i i drive}
    {i i drive i i}
}
set x0 [expr {max($ota_right, $column) + 3.0}]
set info [mim_array 11.03 11.03 $x0 [expr {$ysignal_top + 3.2}] $plan {out drive}]
foreach net {sum plate out drive} {
    drop3 $net {*}[dict get $info $net]
}
lassign [dict get $info ring_tie] x y
drop3 vssa $x [expr {$y + 0.5}]

# switches
set devices_n {
    {sky130_fd_pr__nfet_01v8_lvt sinn 2 0.15 vin p1 drive}
    {sky130_fd_pr__nfet_01v8_lvt srpn 2 0.15 vrefp p2p drive}
    {sky130_fd_pr__nfet_01v8_lvt srnn 2 0.15 vrefn p2n drive}
    {sky130_fd_pr__nfet_01v8 sgnd 2 0.15 plate p1e vgnd}
    {sky130_fd_pr__nfet_01v8 ssum 2 0.15 plate p2 sum}
    {sky130_fd_pr__nfet_01v8 rsum 2 0.15 sum rst vgnd}
    {sky130_fd_pr__nfet_01v8_lvt rcmn 2 0.15 out rst vcm}
}
set devices_p {
    {sky130_fd_pr__pfet_01v8_lvt sinp 4 0.35 vin p1b drive}
    {sky130_fd_pr__pfet_01v8_lvt srpp 4 0.35 vrefp p2pb drive}
    {sky130_fd_pr__pfet_01v8_lvt srnp 4 0.35 vrefn p2nb drive}
    {sky130_fd_pr__pfet_01v8_lvt rcmp 4 0.35 out rstb vcm}
}
set xn [expr {$x0 + 16.0}]
set xlast [switch_row nfet $xn 2.5 18.5 $devices_n vssa left]
set xlast [switch_row pfet [expr {$xlast + 5.0}] 2.8 17.5 $devices_p vdda right]

set xright [on_grid [expr {max([dict get $info right], $xlast + 4.0) + 1.0}]]
draw_trunks $xright
draw_pins {vin vrefp vrefn vgnd vcm sum inn out ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa} $xright

select top cell
puts "integ1 bbox [box values]"
writeall force
quit -noprompt
