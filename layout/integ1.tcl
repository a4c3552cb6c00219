source [file join [file dirname [info script]] integ_common.tcl]

set ports {vin vrefp vrefn vgnd vcm sum inn out ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa}
set clock_nets {p2b p1eb rstb rst p2 p1e p2nb p2n p2pb p2p p1b p1}
set signal_nets {vssa vdda vin vrefp vrefn drive vcm out vgnd sum inn plate ib en}

# cs1 spread through ci1 about the array centre, bottom row first
set plan {
    {i i drive i i}
    {drive i i i i}
    {i i i i drive}
    {i i drive i i}
}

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

# magic exits with status 0 after a script error, so the error is caught and passed on
if {[catch {integrator integ1 $ports $clock_nets $signal_nets 11.03 $plan {out drive} $devices_n $devices_p} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
