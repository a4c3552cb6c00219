Output common mode at the first sample after reset
===================================================

The wake rows of the differential modulator read each integrator output against vcm at the
end of the first p1 after rst falls, with the inputs at 0.9 V. Both sides of each integrator
read the same, so the error is in the common mode. Four effects add up there. The first two
come from the wake itself, the third is present at the end of every p1, and the fourth is a
spike that the rows read at the p1 edge.

Cause
-----

nbias of op-amp 2 was slow. Its ib node settles about 0.7 us after en rises, and nbias then
charges five gates of W = 8 um, L = 16 um from one 1.25 uA unit. When rst fell it stood at
0.30 V of its 0.55 V at tt and of its 0.60 V at ss_cold, so the floating pairs' sinks took
less than their sources gave. The first-stage loads made up the difference through the CMFB,
and the error pair needed an input offset to do so. y2 read -8.5 mV at tt and -23.7 mV at
ss_cold in the first wake.

When rst falls, the sinks' drains step from vssa to about 0.58 V and kick nbias up by about
40 mV. nbias settles with a time constant of about 0.25 us, so it was still 6 mV high at the
end of the first p1 in op-amp 2, and the sinks then took about 9 % more than the sources.

The error pair's only gain is its transconductance into the cmfb diode, so any ratio error
between the first-stage tail and the CMFB's own chain of mirrors appears as an input offset of
the error pair. There were three. The error pair's reference unit was a W = 8 um device, which
the models put 3.5 % above half of a W = 16 um tail device at equal Vds. Its NMOS tail ran
0.3 V below its diode (2.5 to 5 % low). xme5's Vds followed vdda while xme4's stays at one Vsg
(2.5 to 4 % high at tt, more at 1.98 V). The common mode at the end of every p1 read between
-5 and +13 mV depending on corner.

When p1 falls, integrator 2's sampling switches put charge on y1. In common mode the summing
nodes of integrator 1 float, so little capacitance holds y1, and it jumps by 5.5 mV at tt and
11 mV at ff_hot for about 1 ns. The rows read y1 at the p1 crossing, inside that spike.
Integrator 2 takes its charge when p1e falls, 7 ns earlier, where y1 is within the steady
offset (4.5 mV at ff_hot in the first otafd). y2 has no such spike.

Fix
---

While rst is high, a source of about four units feeds nbias through two switches, one on rst
and one on a detector. The detector compares a long sink on nbias with a weak PMOS from ib,
and stops the boost near nbias's level. nbias is within 9 mV of its level when rst falls
at tt and ss_hot, and both wakes now read the same.

A 125 fF MIM unit from hold to nbias takes back the release kick, since hold falls at the same
time. nbias is within 2 mV of its level at the end of the first p1.

In the CMFB, the reference unit is a W = 16 um device (2 units, drawn as a tail device) into a
diode of two units, the NMOS tail and its diode are W = 4 um, L = 8 um, and xme5 sits below a
cascode (xmc5) whose gate is ib. xme5's Vds is then the ib diode's Vsg less xmc5's, which
follows xme4's Vsg and not vdda.

Results
-------

Wake rows, worse of the two wakes, in mV (at most 5). "Before" is commit 9b2e5a9, "after" is
commit c2c49c3, both from `signoff sim signoff/abbdsm_fd.toml fd_en_off_on` on the schematic.
The steady part is y1 read 5 ns before p1 falls, in a scratch copy of the deck with the inner
nets saved and the circuit of commit c2c49c3 less one 1 fF wire estimate. The rest of the y1
figure is the spike.

.. list-table::
   :header-rows: 1

   * - Corner
     - y1 before
     - y1 after
     - y1 steady part
     - y2 before
     - y2 after
   * - tt
     - 6.26
     - 2.43
     - -3.1
     - 8.52
     - 0.67
   * - ss_cold
     - 5.24
     - 6.87
     - -6.7
     - 23.93
     - 3.83
   * - ss_hot
     - 3.86
     - 1.64
     - -5.5
     - 12.77
     - 1.95
   * - ff_hot
     - 19.13
     - 13.10
     - +2.2
     - 12.97
     - 5.31

The other op-amp rows at commit c2c49c3 (schematic, tt and ff_hot): fd_pm_int1 96.4 and
94.2 degrees, fd_pm_int2 90.6 and 91.0, fd_pm_cmfb 79.1 and 76.0, fd_settle_int1 166.5 and
160.8 ns, fd_cm_ota1 4.3 and 1.4 mV, fd_cm_ota2 1.4 and 4.3 mV. At tt op-amp 1 takes 101.6 uA,
2.4 uA more than before, and op-amp 2 57.5 uA. fd_standby is unchanged (0.86 uA at
ff_hot).

Status
------

fd_wake_y1 is still missed at ss_cold (steady part) and ff_hot (spike), and fd_wake_y2 at
ff_hot by 0.3 mV. The steady offset still rises by about 8 mV from the ss corners to ff_hot, and
op-amp 1 reads 2.4 to 3.6 mV below op-amp 2 at every corner. Neither cause has been found. A CMFB with
more gain ahead of the loads would cut every ratio error, at a cost to the common-mode
margin. A 1 pF MIM load on each output cut the spike at ff_hot from 11 to 2.9 mV in a scratch
run, and would load both op-amps differentially as well. Reading the rows at the p1e fall
would read what integrator 2 samples.

Two changes were tried and dropped. A PMOS error pair had no headroom at 1.62 V (-116 mV at
ss_cold). A wider error pair (W = 16 um, L = 1 um) moved y2 at ff_hot only from 13 to 11 mV,
which was not analysed further.
