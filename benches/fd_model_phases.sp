fully differential phase widths and p1 lag for the model
.include ../cells/phasesfd.spice
.include ../cells/phases.spice

vdda vdda 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* clocked as in the modulator with the chopper running, loaded by both integrators' switch gates
* on both sides
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50
xph clk en hi lo p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda 0 phasesfd
cp1 p1 0 90f
cp1b p1b 0 150f
cp1e p1e 0 60f
cp1eb p1eb 0 40f
cp2 p2 0 80f
cp2b p2b 0 90f
cp2p p2p 0 60f
cp2pb p2pb 0 100f
cp2n p2n 0 60f
cp2nb p2nb 0 100f
cch ch 0 40f
cchb chb 0 40f
ccmr cmr 0 40f
ccmrb cmrb 0 40f
crst rst 0 70f
crstb rstb 0 100f
ccmprstb cmp_rstb 0 5f

.control
set num_threads=1

* p1 and p2 widths of the third period after the wake, and the lag of that p1 after its clk rise
tran 1n 5.2u 0 1n
meas tran supply find v(vdda) at=1u
let half = supply / 2
let p1_up = -1
let p1_down = -1
let p2_up = -1
let p2_down = -1
meas tran p1_up when v(p1)=$&half rise=2
meas tran p1_down when v(p1)=$&half fall=2
meas tran p2_up when v(p2)=$&half rise=2
meas tran p2_down when v(p2)=$&half fall=2
if p1_down < p1_up | p2_down < p2_up | p1_up < 2u
  echo "error: the phases did not run"
  quit 1
end
let clk_from = p1_up - 100n
let clk_up = -1
meas tran clk_up when v(clk)=$&half rise=1 from=$&clk_from
if clk_up < clk_from | clk_up > p1_up
  echo "error: no clk rise in the 100 ns before p1"
  quit 1
end
let p1_ns = 1e9 * (p1_down - p1_up)
let p2_ns = 1e9 * (p2_down - p2_up)
let p1_lag_ns = 1e9 * (p1_up - clk_up)
print p1_ns p2_ns p1_lag_ns
.endc
.end
