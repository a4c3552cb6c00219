Op-amp 1 flicker noise
======================

The first op-amp 1 gave 9.1 uV of input-referred noise from 92 Hz to 2 kHz at tt and 9.5 uV at
ff_hot, against a budget of 5 uV. The figures come from bench ota1_noise (.noise of integ1 frozen
in p2, out held at 0.9 V by a DC-only path, inn held for AC by 1 F, ib from the bias block), run
with `signoff sim` on the schematic.

Cause: flicker noise of the devices that feed the first-stage output. Each of the four NMOS
mirror devices (nfet_01v8, 10/5) gave 3.6 uV and each class-AB sink (xmnb, xmbot, 4/4 at 2.5 uA)
3.3 uV, against 0.8 uV for each input device. The kit gives nfet_01v8 a flicker coefficient
(noia) of 2.5e42 and nfet_01v8_lvt 9e41. In strong inversion a load device's input-referred
flicker power goes as 1/L^2 at a given current, whatever its width, so length is the lever and
width only sets the overdrive.

Fix: the mirror load, the sinks and the bias block are long-channel nfet_01v8_lvt, and the
input pair is wider for a higher gm1, which divides every load device's share. The steps, run at
the corners shown:

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ff_hot
     - Effect seen
   * - mirror nfet_01v8_lvt 10/10
     - 6.0 uV
     - 6.4 uV
     - sinks now the largest share
   * - sinks nfet_01v8_lvt 2/8
     - 4.5 uV
     - 4.8 uV
     - met, but little margin
   * - mirror 10/20, sinks 2/16
     - 3.7 uV
     - 4.5 uV
     - settle_int1 412.7 ns at ss_hot, against 186 ns before
   * - sinks 8/16 (lower overdrive, same noise)
     - 3.5 uV
     - 4.2 uV
     - mirror unchanged, settling not run again
   * - mirror 7/14, input devices 20/2
     - not run
     - 4.4 uV
     - settle_int1 282 ns at ss_hot
   * - bias block nfet_01v8_lvt 4/8
     - 3.4 uV
     - 3.6 uV
     - kept

The long mirror slowed settling because its gate capacitance sets the mirror pole, which fell
to about 2 MHz against a loop crossover near 4 MHz and left a slow pole-zero doublet. At a given
overdrive both the noise power and the pole frequency fall as 1/L^2, so the mirror length is a
trade between them. L = 14 um with W/L = 1 a side keeps 0.1 % settling under 290 ns at every
corner. After the mirror, the bias block's own mirror to op-amp 1 was the largest share
(1.5 uV a device at ff_hot), which the lvt long-channel units removed.

The final sizes give 3.36, 2.97, 3.51 and 3.61 uV at tt, ss_cold, ss_hot and ff_hot (commit
1a44535, schematic). The largest shares are now the mirror devices (about 1.2 uV each), the
PMOS units that feed the floating pair and the sink bias (about 1 uV each) and the input
devices (0.6 uV each). Settling (213 to 281 ns), both loops' phase margins (70 to 76 degrees,
p2 only), the drive ratios (sink 6.9 at ff_hot) and the stack headroom stay within their rows.
The 40-sample offset sigma at tt fell from 1.59 mV to 1.22 mV, and the open-loop gain rose from
64 dB to 65.6 dB at tt (see the note on op-amp gain).
