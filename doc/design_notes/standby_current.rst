Standby current
===============

The standby_current row allows at most 1 uA from vdda while en is low. The en_off_on bench with
the deck and measurement of commit 035816a (the whole modulator, integ1 and integ2 extracted)
gives 0.189 uA at tt, 0.098 uA at ss_cold, 0.211 uA at ss_hot and 8.30 uA at ff_hot. The row is
missed at ff_hot and stands in the pending list.

With en low, each op-amp holds its output gates off: gatep at vdda through xmoffp and gaten at
vssa through xmoffn, while the reset switches hold out at vcm. The output PMOS (pfet_01v8_lvt,
20/0.35 um) then has Vgs = 0 and 1.08 V across it at ff_hot, and its subthreshold current flows
from vdda through out into the vcm pin. The floating PMOS (pfet_01v8_lvt, 2/0.35 um) has its
gate and source at vdda and 1.98 V across it, and leaks from gatep to gaten, where xmoffn takes
the current to vssa.

The shares below come from a scratch copy of the bench's ff_hot deck, run to 0.4 us with a 0 V
source in series with each block's vdda, averaged from 0.3 to 0.4 us, where clk is high and has
no edge. The device currents were listed by ngspice's ``show`` at 0.4 us. The total, 7.96 uA,
matches the bench's current between clock edges, and the clk fall inside the bench's window
adds the rest of its 8.30 uA.

.. list-table::
   :header-rows: 1

   * - Path, ff_hot
     - Current
   * - integ1, of which 2.65 uA through the output PMOS and 0.70 uA through the floating PMOS
     - 3.41 uA
   * - integ2, the same op-amp
     - 3.41 uA
   * - phases
     - 1.04 uA
   * - cmp
     - 0.10 uA
   * - bias
     - under 1 nA
   * - into the vcm pin, from both outputs
     - 5.30 uA

The repair lies in the op-amp's off state, and both integrators are drawn. A normal-Vt PMOS in
series with the output PMOS's source, cut while en is low, would stop the larger path at the
cost of output headroom. A normal-Vt or longer output PMOS would change the class-AB loop's
design. Neither has been tried.
