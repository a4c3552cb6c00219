source [file join [file dirname [info script]] integ_common.tcl]

set ports {y1 vcm vrefp vrefn vgnd sum inn out ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa}
set clock_nets {p1eb rstb rst p2 p1e p2nb p2n p2pb p2p p2b p1b p1}
set signal_nets {vssa vdda y1 vrefp vrefn sample dac vcm out vgnd sum inn plate ib en}

# cs2 at both ends of the middle row, cd2 beside the centre and a tied dummy in the last place
set plan {
    {i i i i}
    {sample dac d sample}
    {i i i i}
}

set devices_n {
    {sky130_fd_pr__nfet_01v8_lvt syn 2 0.15 y1 p1 sample}
    {sky130_fd_pr__nfet_01v8_lvt scn 2 0.15 vcm p2 sample}
    {sky130_fd_pr__nfet_01v8_lvt dcn 2 0.15 vcm p1 dac}
    {sky130_fd_pr__nfet_01v8_lvt drpn 2 0.15 vrefp p2p dac}
    {sky130_fd_pr__nfet_01v8_lvt drnn 2 0.15 vrefn p2n dac}
    {sky130_fd_pr__nfet_01v8 sgnd 2 0.15 plate p1e vgnd}
    {sky130_fd_pr__nfet_01v8 ssum 2 0.15 plate p2 sum}
    {sky130_fd_pr__nfet_01v8 rsum 2 0.15 sum rst vgnd}
    {sky130_fd_pr__nfet_01v8_lvt rcmn 2 0.15 out rst vcm}
}
set devices_p {
    {sky130_fd_pr__pfet_01v8_lvt syp 4 0.35 y1 p1b sample}
    {sky130_fd_pr__pfet_01v8_lvt scp 4 0.35 vcm p2b sample}
    {sky130_fd_pr__pfet_01v8_lvt dcp 4 0.35 vcm p1b dac}
    {sky130_fd_pr__pfet_01v8_lvt drpp 4 0.35 vrefp p2pb dac}
    {sky130_fd_pr__pfet_01v8_lvt drnp 4 0.35 vrefn p2nb dac}
    {sky130_fd_pr__pfet_01v8_lvt rcmp 4 0.35 out rstb vcm}
}

# magic exits with status 0 after a script error, so the error is caught and passed on
if {[catch {integrator integ2 $ports $clock_nets $signal_nets 7.76 $plan {out dac sample} $devices_n $devices_p} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
